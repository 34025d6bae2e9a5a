"""Combinational and support cells drawn stage by stage: inverters, clock buffers, ties, fillers,
decaps and the tap.  Each is a plain function of its parameters returning a gdstk.Cell with a
deterministic name (es12t_<function>_x<drive>); circuits are in schematics/<cell>.cdl.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import gdstk

from ..layout.primitives import R, snap, rect, pin, fet, poly_contact, li_strap, tap
from ..layout.template import new_cell, SW, H, GAP_Y, NDIFF_Y0, NW_Y0, rail_y, Row

PAD_X = R.template.edge_pad_x    # input poly contact in site 0 (see _edge_pad)
PIN_X = snap(R.template.pin_x_offset)


def _edge_pad_extras(c, y: float):
    """Complete the poly contact at PAD_X: li1 widened left over the li1 track (the pin grid) and
    npc run out to the cell edge, so a Y-mirrored neighbour's npc merges with it (npc.2).
    Returns the li1 box of the pad."""
    h, e, hw = R.licon.size / 2, R.li1.enc_licon_dir, R.li1.width / 2
    rect(c, "npc", 0, y - h - R.licon.npc_enc, PAD_X, y + h + R.licon.npc_enc)
    return rect(c, "li1", min(PIN_X - hw, PAD_X - h), y - h - e, PAD_X + h, y + h + e)


def _sites_for(last_x: float) -> int:
    """Sites needed so diffusion ending at last_x + cut/2 + licon.5c keeps the edge keep-out."""
    right = last_x + R.licon.size / 2 + R.licon.diff_enc_dir + R.diff.edge_keepout
    return math.ceil(right / SW - 1e-9)


@dataclass
class Stage:
    """One static CMOS inverting stage: nf fingers of (wn, wp), drawn from contact column x0."""
    nf: int
    wn: float
    wp: float
    x0: float = 0.0
    drains: list = field(default_factory=list)
    n: object = None
    p: object = None

    @property
    def x_end(self):
        return snap(self.x0 + self.nf * SW)


def _draw_stage(c, st: Stage, pad_x: float):
    """Fets, gate poly through the gap, a poly strap from the input pad at pad_x to the last
    gate, the input poly contact, sources strapped to the rails and drains to the gap track.
    Returns the li1 box of the input pad."""
    st.n = fet(c, "n", st.wn, st.nf, st.x0, NDIFF_Y0, SW)
    st.p = fet(c, "p", st.wp, st.nf, st.x0, Row.pdiff_y0(st.wp), SW)
    l = R.device.gate_l
    for x in st.n.gates:
        rect(c, "poly", x - l / 2, st.n.y1, x + l / 2, st.p.y0)
    sw = R.poly.strap_w
    rect(c, "poly", min(pad_x, st.n.gates[0]), GAP_Y - sw / 2, max(pad_x, st.n.gates[-1] + l / 2), GAP_Y + sw / 2)
    pad = poly_contact(c, pad_x, GAP_Y)
    for i, x in enumerate(st.n.contacts):
        if i % 2 == 0:
            li_strap(c, x, *st.n.cut_span, net_y=rail_y("VGND"))
            li_strap(c, x, *st.p.cut_span, net_y=rail_y("VPWR"))
        else:
            st.drains.append(x)
    return pad


def _stage_output(c, st: Stage, reach_x: float | None = None):
    """Join a stage's drains on the gap track.  With reach_x the bar runs on to an li1 pad there
    (the next stage's input); otherwise to the next li1 track, for the output pin.
    Returns the bar box, or None for a single drain whose widened strap is the pin."""
    hw = R.li1.width / 2
    if reach_x is None and len(st.drains) == 1 and st.drains[0] == st.n.contacts[-1]:
        # one drain in the last column: widen its strap over the next li1 track (free of
        # sources there) so the output sits on the pin grid
        x = st.drains[0]
        box = (x + SW / 2 - hw, st.n.cut_span[0] - R.li1.enc_licon_dir, x + SW / 2 + hw, st.p.cut_span[1] + R.li1.enc_licon_dir)
        rect(c, "li1", x - hw, box[1], box[2], box[3])
        return box
    for x in st.drains:
        li_strap(c, x, *st.n.cut_span, net_y=GAP_Y)
        li_strap(c, x, *st.p.cut_span, net_y=GAP_Y)
    right = reach_x if reach_x is not None else st.drains[-1] + SW / 2
    return rect(c, "li1", st.drains[0] - hw, GAP_Y - hw, right + hw, GAP_Y + hw)


def inverter_chain(name: str, stages: list[Stage], inp: str, out: str) -> gdstk.Cell:
    """Inverting stages in a row: the input pad on site 0, stage 1 from x = 0.46; each further
    stage's input pad sits one site past the previous stage and its diffusion one more site on
    (difftap.3 between stages), and the previous output bar runs on to that pad."""
    x = SW
    pads = []
    for i, st in enumerate(stages):
        if i == 0:
            pads.append(PAD_X)
            st.x0 = x
        else:
            prev = stages[i - 1]
            pads.append(snap(prev.x_end + SW))
            st.x0 = snap(prev.x_end + 2 * SW)
    sites = _sites_for(stages[-1].x_end)
    row = new_cell(name, sites)
    c = row.cell
    for i, st in enumerate(stages):
        pad = _draw_stage(c, st, pads[i])
        if i == 0:
            pin(c, inp, "li1", *_edge_pad_extras(c, GAP_Y))
        if i > 0:
            _stage_output(c, stages[i - 1], reach_x=pads[i])
    box = _stage_output(c, stages[-1])
    pin(c, out, "li1", *box, draw=False)
    return c


def inverter(drive: int = 1) -> gdstk.Cell:
    """es12t_inv_x<drive>: `drive` parallel fingers of nfet_w_unit / pfet_w_unit.
    Columns: S D S D ... on site boundaries from x = 0.46, gates on the site centres between;
    input A on a poly contact at site 0, all gates strapped in poly along the gap track;
    output Y: drain straps joined by li1 on the gap track."""
    u = R.device
    return inverter_chain(f"es12t_inv_x{drive}", [Stage(drive, u.nfet_w_unit, u.pfet_w_unit)], "A", "Y")


def clkbuf(drive: int) -> gdstk.Cell:
    """es12t_clkbuf_x<drive>: two inverting stages, X = A.  Both stages use clk_nfet_w against
    pfet_w_unit for balanced edges; the first stage has a quarter of the second's fingers
    (at least one), so each stage drives a fan-out of about four."""
    u = R.device
    first = max(1, drive // 4)
    return inverter_chain(f"es12t_clkbuf_x{drive}", [Stage(first, u.clk_nfet_w, u.pfet_w_unit),
                                                    Stage(drive, u.clk_nfet_w, u.pfet_w_unit)], "A", "X")


def tie(level: int) -> gdstk.Cell:
    """es12t_tiehi (HI) / es12t_tielo (LO): the output is a drain, never a gate or a rail.
    tiehi: the nfet is diode-connected (gate = drain = n1, source VGND) and holds n1 low; n1 gates
    the pfet that drives HI from VPWR.  tielo is the mirror: a diode-connected pfet holds n1 high
    and n1 gates the nfet that drives LO to VGND.  No signal gate is tied straight to a rail."""
    u = R.device
    name, out = ("es12t_tiehi", "HI") if level else ("es12t_tielo", "LO")
    st = Stage(1, u.nfet_w_unit, u.pfet_w_unit, x0=SW)
    row = new_cell(name, _sites_for(st.x_end))
    c = row.cell
    _draw_stage(c, st, PAD_X)
    _edge_pad_extras(c, GAP_Y)
    x = st.drains[0]
    hw, e = R.li1.width / 2, R.li1.enc_licon_dir
    diode, drive = (st.n, st.p) if level else (st.p, st.n)
    # diode-connected device: its drain strap runs to the gap track and along it to the gate pad
    li_strap(c, x, *diode.cut_span, net_y=GAP_Y)
    rect(c, "li1", PAD_X - hw, GAP_Y - hw, x + hw, GAP_Y + hw)
    # driving device: its drain strap, widened over the next li1 track, is the output pin
    box = (x - hw, drive.cut_span[0] - e, x + SW / 2 + hw, drive.cut_span[1] + e)
    rect(c, "li1", *box)
    pin(c, out, "li1", x + SW / 2 - hw, box[1], box[2], box[3], draw=False)
    return c


def fill(sites: int) -> gdstk.Cell:
    """es12t_fill_x<sites>: rails, wells and implant bands only, so rows stay continuous."""
    return new_cell(f"es12t_fill_x{sites}", sites).cell


def decap(nf: int) -> gdstk.Cell:
    """es12t_decap_x<sites>: cross-coupled decoupling capacitor, nf long-gate fingers per type.
    nfet gates are node n_hi, held high by the pfets (drain n_hi, source VPWR); pfet gates are
    n_lo, held low by the nfets (drain n_lo, source VGND): no gate sits on a rail, and each gate
    reaches its rail through an on device, which limits the current through a gate-oxide defect.
    Columns at a 2-site pitch: nfet S/D alternate VGND / n_lo, pfet S/D alternate n_hi / VPWR.
    The nfet gates share a poly strap on the gap track and the pfet gates one just below the
    pfets; each drain column's li1 strap lands on a poly contact on the other type's strap."""
    u, t = R.device, R.template
    pitch = 2 * SW
    l, wn, wp = u.decap_l, u.nfet_w_unit, u.decap_pfet_w
    x0 = SW
    sites = _sites_for(x0 + nf * pitch)
    row = new_cell(f"es12t_decap_x{sites}", sites)
    c = row.cell
    n = fet(c, "n", wn, nf, x0, NDIFF_Y0, pitch, l=l)
    p = fet(c, "p", wp, nf, x0, Row.pdiff_y0(wp), pitch, l=l)
    h = R.licon.size / 2
    y_n = GAP_Y
    y_p = snap(p.y0 - R.licon.polycont_pdiff_space - h)        # pfet gate contacts, clear of the pfet (licon.9)
    # straps as tall as a poly-contact pad, so pad, strap and the wide gates merge without notches
    sw = R.licon.size + 2 * R.licon.poly_enc_dir
    if (y_p - sw / 2) - (y_n + sw / 2) < R.poly.space - 1e-9:
        raise ValueError("decap: the two gate-contact rows do not fit in the gap (poly.2)")
    xs = n.contacts
    for x in n.gates:
        rect(c, "poly", x - l / 2, n.y1, x + l / 2, y_n + sw / 2)      # nfet gates up to their strap
        rect(c, "poly", x - l / 2, y_p - sw / 2, x + l / 2, p.y0)      # pfet gates down to theirs
    rect(c, "poly", xs[0] - h - R.licon.poly_enc, y_n - sw / 2, n.gates[-1], y_n + sw / 2)
    rect(c, "poly", n.gates[0], y_p - sw / 2, xs[-1] + h + R.licon.poly_enc, y_p + sw / 2)
    e = R.li1.enc_licon_dir
    for i, x in enumerate(xs):
        if i % 2 == 0:      # nfet source to VGND; pfet drain (n_hi) down to the nfet-gate strap
            li_strap(c, x, *n.cut_span, net_y=rail_y("VGND"))
            _poly_cut(c, x, y_n)
            rect(c, "li1", x - h, y_n - h - e, x + h, p.cut_span[1] + e)
        else:               # pfet source to VPWR; nfet drain (n_lo) up to the pfet-gate strap
            li_strap(c, x, *p.cut_span, net_y=rail_y("VPWR"))
            _poly_cut(c, x, y_p)
            rect(c, "li1", x - h, n.cut_span[0] - e, x + h, y_p + h + e)
    # one npc box over both rows of poly contacts (two boxes would be closer than npc.2)
    m = R.licon.npc_enc
    rect(c, "npc", xs[0] - h - m, y_n - h - m, xs[-1] + h + m, y_p + h + m)
    return c


def _poly_cut(c, x, y):
    """licon1 on a poly pad (licon.8 / licon.8a); the caller draws li1 and npc."""
    h = R.licon.size / 2
    rect(c, "licon1", x - h, y - h, x + h, y + h)
    rect(c, "poly", x - h - R.licon.poly_enc, y - h - R.licon.poly_enc_dir,
         x + h + R.licon.poly_enc, y + h + R.licon.poly_enc_dir)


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
    # tap implants run past the row edge like the logic cells' bands (template.implant_ext)
    e, x = R.implant.enc_diff, t.implant_ext
    rect(c, "psdm", 0, -x, SW, t.ptap_y0 + t.tap_h + e)
    rect(c, "nsdm", 0, y1 - t.tap_h - e, SW, H + x)
    # nwell reaches past the outline in x so the lone n-tap keeps difftap.10 enclosure
    ext = R.nwell.enc_ntap - x0
    if ext > 0:
        rect(c, "nwell", -ext, NW_Y0, SW + ext, H + t.nwell_top_ext)
    return c
