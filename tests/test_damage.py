"""Damaged copies, made at test time (sources are never edited): each check must catch its fault."""
import gdstk
import pytest

from edgeslice import cells, paths, tools
from edgeslice.cells import PAD_X, library
from edgeslice.layout.primitives import R, rect
from edgeslice.layout.template import GAP_Y
from edgeslice.spice.extract import extract
from edgeslice.verify import drc, lvs, simulate, xor

SCHEM = paths.ROOT / "schematics"


def _write(cell, path):
    lib = gdstk.Library("dmg", unit=1e-6, precision=1e-9)
    lib.add(cell)
    lib.write_gds(path)
    return path


def test_spacing_cut_below_rule_is_caught_by_both_drcs(tmp_path):
    """Stretch inv_x1's A pad on li1 towards the Y strap, leaving 0.10 um (li.3 needs 0.17)."""
    c = cells.build("es12t_inv_x1")
    y_left = 2 * 0.46 - R.li1.width / 2                 # Y drain strap left edge
    gap = 0.10
    assert gap < R.li1.space
    rect(c, "li1", PAD_X, GAP_Y - 0.165, y_left - gap, GAP_Y + 0.165)
    gds = tmp_path / "ctx.gds"
    library.write_context(c, cells.build("es12t_tap"), gds)
    m = drc.magic_drc(gds, "es12t_inv_x1__ctx", tmp_path)
    k = drc.klayout_drc(gds, "es12t_inv_x1__ctx", tmp_path)
    assert any("li.3" in r for r in m.rules), m.rules
    assert k.rules.get("li.3", 0) > 0, k.rules


def _without_a_contact():
    """inv_x1 with the only contact of node A (the poly licon at the pad) removed."""
    c = cells.build("es12t_inv_x1")
    cuts = [p for p in c.polygons if (p.layer, p.datatype) == (66, 44)]
    hit = [p for p in cuts if abs(p.bounding_box()[0][0] + 0.085 - PAD_X) < 1e-6
           and abs(p.bounding_box()[0][1] + 0.085 - GAP_Y) < 1e-6]
    assert len(hit) == 1
    c.remove(hit[0])
    return c


def test_only_contact_removed_is_caught_by_lvs_and_simulation(tmp_path):
    gds = _write(_without_a_contact(), tmp_path / "broken.gds")
    ext = extract(gds, "es12t_inv_x1", tmp_path / "ext")
    r = lvs.lvs(ext["lvs"], SCHEM / "es12t_inv_x1.cdl", "es12t_inv_x1", tmp_path / "lvs")
    assert not r.match, "LVS passed a cell whose input has no contact"
    s = simulate.simulate_function(ext["rcx"], cells.CELLS["es12t_inv_x1"], "tt", tmp_path / "sim")
    assert not s.ok, s.detail


def test_lvs_catches_a_wrong_device_width(tmp_path):
    """netgen says 'match uniquely' even with property errors: the verdict must not."""
    gds = _write(cells.build("es12t_inv_x2"), tmp_path / "ok.gds")
    ext = extract(gds, "es12t_inv_x2", tmp_path / "ext")
    bad = tmp_path / "bad.cdl"
    bad.write_text((SCHEM / "es12t_inv_x2.cdl").read_text().replace("w=1.68", "w=1.26", 1))
    assert lvs.lvs(ext["lvs"], SCHEM / "es12t_inv_x2.cdl", "es12t_inv_x2", tmp_path / "good").match
    r = lvs.lvs(ext["lvs"], bad, "es12t_inv_x2", tmp_path / "bad")
    assert not r.match


def test_xor_finds_a_kit_copy(tmp_path):
    """The XOR check itself: a copy of a kit cell (made at test time, never kept) reads as equal."""
    kit = tools.pdk() / "libs.ref" / "sky130_fd_sc_hd" / "gds" / "sky130_fd_sc_hd.gds"
    lib = gdstk.read_gds(kit)
    inv = next(c for c in lib.cells if c.name == "sky130_fd_sc_hd__inv_2")
    out = gdstk.Library("copy", unit=1e-6, precision=1e-9)
    out.add(inv.copy("kitcopy", translation=(3.0, 5.0), x_reflection=True))
    gds = tmp_path / "copy.gds"
    out.write_gds(gds)
    x = xor.xor_kit(gds, "kitcopy", tmp_path)
    assert x.closest == "sky130_fd_sc_hd__inv_2" and x.area_frac < 1e-6 and x.shapes == 0


def test_clock_buffer_inner_node_cut_is_caught(tmp_path):
    """es12t_clkbuf_x2 with the contact from the inner node n1 to the second stage's gates removed
    (stage 2 then floats): LVS and the extracted simulation against X = A must both fail."""
    c = cells.build("es12t_clkbuf_x2")
    pad2 = 3 * 0.46          # stage 1 ends at 0.92; the stage-2 input pad is one site on
    hit = [p for p in c.polygons if (p.layer, p.datatype) == (66, 44)
           and abs(p.bounding_box()[0][0] + 0.085 - pad2) < 1e-6 and abs(p.bounding_box()[0][1] + 0.085 - GAP_Y) < 1e-6]
    assert len(hit) == 1
    c.remove(hit[0])
    gds = _write(c, tmp_path / "cut.gds")
    ext = extract(gds, "es12t_clkbuf_x2", tmp_path / "ext")
    r = lvs.lvs(ext["lvs"], SCHEM / "es12t_clkbuf_x2.cdl", "es12t_clkbuf_x2", tmp_path / "lvs")
    assert not r.match
    s = simulate.simulate_function(ext["rcx"], cells.CELLS["es12t_clkbuf_x2"], "tt", tmp_path / "sim")
    assert not s.ok, s.detail


def test_tie_without_its_diode_is_caught(tmp_path):
    """es12t_tiehi with the li1 link from the diode-connected nfet's drain to the gate pad cut
    (n1 floats): the loaded-output DC test or LVS must fail."""
    c = cells.build("es12t_tiehi")
    bars = [p for p in c.polygons if (p.layer, p.datatype) == (67, 20)
            and abs(p.bounding_box()[0][1] - (GAP_Y - 0.085)) < 1e-6 and p.bounding_box()[1][0] - p.bounding_box()[0][0] > 0.5]
    assert len(bars) == 1
    c.remove(bars[0])
    gds = _write(c, tmp_path / "cut.gds")
    ext = extract(gds, "es12t_tiehi", tmp_path / "ext")
    r = lvs.lvs(ext["lvs"], SCHEM / "es12t_tiehi.cdl", "es12t_tiehi", tmp_path / "lvs")
    assert not r.match
