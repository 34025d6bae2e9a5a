"""The cells: each is a plain function of its parameters returning a gdstk.Cell with a
deterministic name (es12t_<function>_x<drive>).  Circuits are in schematics/<cell>.cdl, written
by hand; LVS compares the two.
"""
from __future__ import annotations

import math

import gdstk

from .primitives import R, snap, rect, pin, fet, poly_contact, li_strap, tap
from .template import new_cell, SW, H, GAP_Y, NDIFF_Y0, NW_Y0, rail_y, Row

PAD_X = snap(SW / 2)          # input poly contact on the first li1 track (site 0 centre)


def _sites_for(last_x: float) -> int:
    """Sites needed so diffusion ending at last_x + cut/2 + licon.5c keeps the edge keep-out."""
    right = last_x + R.licon.size / 2 + R.licon.diff_enc_dir + R.diff.edge_keepout
    return math.ceil(right / SW - 1e-9)


def inverter(drive: int = 1, wn: float | None = None, wp: float | None = None) -> gdstk.Cell:
    """es12t_inv_x<drive>: `drive` parallel fingers of nfet_w_unit / pfet_w_unit.
    Columns: S D S D ... on site boundaries from x = 0.46, gates on the site centres between;
    input A on a poly contact at site 0, all gates strapped in poly along the gap track;
    output Y: drain straps joined by li1 on the gap track."""
    wn = R.device.nfet_w_unit if wn is None else wn
    wp = R.device.pfet_w_unit if wp is None else wp
    nf = drive
    x0 = SW
    sites = _sites_for(x0 + nf * SW)
    row = new_cell(f"es12t_inv_x{drive}", sites)
    c = row.cell
    n = fet(c, "n", wn, nf, x0, NDIFF_Y0, SW)
    p = fet(c, "p", wp, nf, x0, Row.pdiff_y0(wp), SW)
    # gates: run each finger's poly from the nfet to the pfet through the gap, strap them
    l = R.device.gate_l
    for x in n.gates:
        rect(c, "poly", x - l / 2, n.y1, x + l / 2, p.y0)
    sw = R.poly.strap_w
    rect(c, "poly", PAD_X, GAP_Y - sw / 2, n.gates[-1] + l / 2, GAP_Y + sw / 2)
    a = poly_contact(c, PAD_X, GAP_Y)
    pin(c, "A", "li1", *a)
    # sources to the rails, drains to the gap track
    for i, x in enumerate(n.contacts):
        if i % 2 == 0:
            li_strap(c, x, *n.cut_span, net_y=rail_y("VGND"))
            li_strap(c, x, *p.cut_span, net_y=rail_y("VPWR"))
    drains = [x for i, x in enumerate(n.contacts) if i % 2 == 1]
    hw = R.li1.width / 2
    if nf == 1:
        # one drain: widen its strap over the next li1 track so Y sits on the pin grid
        x = drains[0]
        ylo = n.cut_span[0] - R.li1.enc_licon_dir
        yhi = p.cut_span[1] + R.li1.enc_licon_dir
        rect(c, "li1", x - hw, ylo, x + SW / 2 + hw, yhi)
        pin(c, "Y", "li1", x + SW / 2 - hw, ylo, x + SW / 2 + hw, yhi, draw=False)
    else:
        for x in drains:
            li_strap(c, x, *n.cut_span, net_y=GAP_Y)
            li_strap(c, x, *p.cut_span, net_y=GAP_Y)
        bar = (drains[0] - hw, GAP_Y - hw, drains[-1] + SW / 2 + hw, GAP_Y + hw)
        rect(c, "li1", *bar)
        pin(c, "Y", "li1", *bar, draw=False)
    return c


def tapcell() -> gdstk.Cell:
    """es12t_tap: one site; p-tap under VGND to the substrate, n-tap under VPWR to the nwell.
    No VPB/VNB ports: the taps tie them to VPWR/VGND."""
    row = new_cell("es12t_tap", 1, implants=False, body_pins=False)
    c = row.cell
    t = R.template
    x0, x1 = t.tap_x0, SW - t.tap_x0
    xc = SW / 2
    lo, hi = tap(c, "p", x0, t.ptap_y0, x1, t.ptap_y0 + t.tap_h)
    li_strap(c, xc, lo, hi, net_y=rail_y("VGND"))
    y1 = H - t.ptap_y0
    lo, hi = tap(c, "n", x0, y1 - t.tap_h, x1, y1)
    li_strap(c, xc, lo, hi, net_y=rail_y("VPWR"))
    # implants run to the rail line so the mirrored row's tap implant merges with them
    e = R.implant.enc_diff
    rect(c, "psdm", 0, 0, SW, t.ptap_y0 + t.tap_h + e)
    rect(c, "nsdm", 0, y1 - t.tap_h - e, SW, H)
    # nwell reaches past the outline in x so the lone n-tap keeps difftap.10 enclosure
    ext = R.nwell.enc_ntap - x0
    if ext > 0:
        rect(c, "nwell", -ext, NW_Y0, SW + ext, H + t.nwell_top_ext)
    return c


# name -> (builder, kind). kind: 'logic' cells are simulated for function, 'tap' get a DC test.
CELLS = {
    "es12t_inv_x1": (lambda: inverter(1), "logic"),
    "es12t_inv_x2": (lambda: inverter(2), "logic"),
    "es12t_inv_x4": (lambda: inverter(4), "logic"),
    "es12t_tap": (tapcell, "tap"),
}

# Boolean function of each logic cell, used by the simulation check
FUNCTIONS = {
    "es12t_inv_x1": {"inputs": ["A"], "outputs": {"Y": lambda A: 1 - A}},
    "es12t_inv_x2": {"inputs": ["A"], "outputs": {"Y": lambda A: 1 - A}},
    "es12t_inv_x4": {"inputs": ["A"], "outputs": {"Y": lambda A: 1 - A}},
}


def build(name: str) -> gdstk.Cell:
    if name not in CELLS:
        raise KeyError(f"no cell named '{name}'; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name][0]()
