"""The cells: each is a plain function of its parameters returning a gdstk.Cell with a
deterministic name (es12t_<function>_x<drive>).  Circuits are in schematics/<cell>.cdl, written
by hand; LVS compares the two.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from typing import Callable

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


@dataclass(frozen=True)
class Spec:
    """What the rest of the package knows about a cell.  kind: logic (simulated against its
    function), tap, tie, fill, decap.  outputs: pin -> Verilog expression over the inputs
    (operators ~ & | ^ and parentheses; 1'b0 / 1'b1 constants)."""
    name: str
    build: Callable[[], gdstk.Cell]
    kind: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    doc: str = ""


def _specs(*specs):
    return {s.name: s for s in specs}


CELLS = _specs(
    Spec("es12t_inv_x1", lambda: inverter(1), "logic", ("A",), {"Y": "~A"}, "inverter, 1 finger"),
    Spec("es12t_inv_x2", lambda: inverter(2), "logic", ("A",), {"Y": "~A"}, "inverter, 2 fingers"),
    Spec("es12t_inv_x4", lambda: inverter(4), "logic", ("A",), {"Y": "~A"}, "inverter, 4 fingers"),
    Spec("es12t_tap", tapcell, "tap", doc="well and substrate ties (VPB to VPWR, VNB to VGND)"),
)


def evaluate(expr: str, values: dict[str, int]) -> int:
    """Value (0/1) of a Verilog output expression (~ & ^ |, parentheses, 1'b0/1'b1) for the inputs."""
    toks = re.findall(r"1'b[01]|[A-Za-z_][A-Za-z0-9_]*|[~&|^()]", expr)
    if "".join(toks) != re.sub(r"\s+", "", expr):
        raise ValueError(f"cannot parse output expression '{expr}'")
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def unary():
        t = take()
        if t == "~":
            return 1 - unary()
        if t == "(":
            v = level(0)
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in '{expr}'")
            return v
        if t.startswith("1'b"):
            return int(t[-1])
        if t not in values:
            raise ValueError(f"'{expr}' uses {t}, which is not an input")
        return int(values[t]) & 1

    ops = [("|", lambda x, y: x | y), ("^", lambda x, y: x ^ y), ("&", lambda x, y: x & y)]

    def level(i):
        if i == len(ops):
            return unary()
        v = level(i + 1)
        while peek() == ops[i][0]:
            take()
            v = ops[i][1](v, level(i + 1))
        return v

    v = level(0)
    if pos != len(toks):
        raise ValueError(f"trailing tokens in '{expr}'")
    return v


def build(name: str) -> gdstk.Cell:
    if name not in CELLS:
        raise KeyError(f"no cell named '{name}'; known cells: {', '.join(sorted(CELLS))}")
    return CELLS[name].build()
