"""Sequential cells from the column generator.  DRC, LVS and the clocked simulation of each cell run
in the verification loop (tests/test_loop.py) like every other cell; here: their damage tests, and
the generator refusing what it cannot route instead of drawing something wrong."""
import gdstk
import pytest

from edgeslice import cells, paths
from edgeslice.cells import library, seq as seqcells
from edgeslice.layout import colgen as cellgen
from edgeslice.layout.colgen import C, G, Cn
from edgeslice.spice.extract import extract
from edgeslice.verify import lvs, simulate

SCHEM = paths.ROOT / "schematics"
SEQ = {"es12t_latp_x1": dict(type="latch", clock="GATE", d="D", q="Q", active=1),
       "es12t_latn_x1": dict(type="latch", clock="GATE_N", d="D", q="Q", active=0),
       "es12t_tgff_x1": dict(type="ff", clock="CLK", d="D", q="Q")}


def test_d_and_clock_swapped_on_a_latch_is_caught(tmp_path):
    """The layout's D and GATE pins swapped (labels exchanged on a copy): LVS and the clocked
    simulation both fail."""
    c = seqcells.latch(1)
    for lab in c.labels:
        lab.text = {"D": "GATE", "GATE": "D"}.get(lab.text, lab.text)
    lib = gdstk.Library("x", unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(tmp_path / "sw.gds")
    ext = extract(tmp_path / "sw.gds", "es12t_latp_x1", tmp_path / "ext")
    assert not lvs.lvs(ext["lvs"], SCHEM / "es12t_latp_x1.cdl", "es12t_latp_x1", tmp_path / "lvs").match
    assert not simulate.simulate_sequential(ext["rcx"], "es12t_latp_x1", SEQ["es12t_latp_x1"], "tt", tmp_path / "sim").ok


def test_master_to_slave_cut_is_caught(tmp_path):
    """tgff with the master output m1b not reaching the slave transmission gate: the generator
    is given the netlist with the slave input renamed, and the clocked simulation fails."""
    from edgeslice.layout.primitives import R
    cols = [C("ckn"), G("CLK"), Cn("VGND", "VPWR"), G("D"), C("db"), G("ckn", "ckp"), C("m1"), G("m1b"),
            G("ckp", "ckn"), Cn("VGND", "VPWR"), G("ckn"), C("ckp"), cellgen.BREAK,
            C("sb"), G("s"), Cn("VGND", "VPWR"), G("m1"), C("m1b"), cellgen.BREAK, C("cut"), G("ckp", "ckn"), C("s"),
            G("sb"), G("ckn", "ckp"), Cn("VGND", "VPWR"), G("sb"), C("Q")]
    c = cellgen.draw("es12t_tgff_x1", cols, R.device.seq_nfet_w, R.device.seq_pfet_w,
                     {"D": "input", "CLK": "input", "Q": "output"})
    lib = gdstk.Library("x", unit=1e-6, precision=1e-9)
    lib.add(c)
    lib.write_gds(tmp_path / "cut.gds")
    ext = extract(tmp_path / "cut.gds", "es12t_tgff_x1", tmp_path / "ext")
    assert not lvs.lvs(ext["lvs"], SCHEM / "es12t_tgff_x1.cdl", "es12t_tgff_x1", tmp_path / "lvs").match
    assert not simulate.simulate_sequential(ext["rcx"], "es12t_tgff_x1", SEQ["es12t_tgff_x1"], "tt", tmp_path / "sim").ok


def test_unroutable_description_is_a_clear_error():
    """Two split gates side by side need the same pad rows: refused with the columns named."""
    with pytest.raises(cellgen.RouteError, match="gate columns"):
        cellgen.plan([C("a"), G("x", "y"), G("y", "x"), C("b")], 0.64, 1.2)
