"""The es12t row: 12 met1 tracks (4.08 um), site es12t 0.46 um, met1 rails 0.48 um on the cell
edges, nwell over the upper half, full-width nsdm/psdm bands, no taps in logic cells.

Vertical plan of a logic cell (y, um, from the table):
  0          VGND rail (met1 0.48 + li1 0.17, centred on the edge), rail mcons at site centres
  0.38       nfet diffusion bottom (ndiff_y0); nfet fingers of nfet_w_unit above it
  1.53       the gap track: gate straps (poly), poly contacts and one horizontal li1 track
  1.84       nwell edge; nsdm below, psdm above
  3.70       pfet diffusion top (row height - pdiff_top_margin)
  4.08       VPWR rail
Contact columns stand on site boundaries and gates on site centres, so a poly contact in the
gap lands on an li1 track (a site centre).
Mirrored rows (MX) share a rail; every value above is chosen so that the mirror abuts cleanly.
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from .primitives import R, snap, rect, pin, boundary, mcon

SITE = "es12t"
H = R.template.row_height
SW = R.template.site_width
TRACK = R.template.track_pitch
GAP_Y = R.template.gap_track_y
NW_Y0 = R.template.nwell_y0
NDIFF_Y0 = R.template.ndiff_y0


def _self_check():
    """The template's own arithmetic; a table edit that breaks it fails here, naming the rule."""
    f = R.entries
    problems = []
    if abs(H - 12 * TRACK) > 1e-9:
        problems.append(f"template.row_height {H} != 12 x template.track_pitch {TRACK}")
    if abs((GAP_Y - R.template.pin_y_offset) / TRACK - round((GAP_Y - R.template.pin_y_offset) / TRACK)) > 1e-6:
        problems.append(f"template.gap_track_y {GAP_Y} is not on a met1 track")
    ndiff_top = NDIFF_Y0 + R.device.nfet_w_unit
    pdiff_bot = H - R.template.pdiff_top_margin - R.device.pfet_w_unit
    if NW_Y0 - ndiff_top < R.nwell.ndiff_space - 1e-9:
        problems.append(f"nwell edge {NW_Y0} is {NW_Y0 - ndiff_top:.3f} from nfet diffusion < difftap.9 {R.nwell.ndiff_space}")
    if pdiff_bot - NW_Y0 < R.nwell.enc_pdiff - 1e-9:
        problems.append(f"nwell edge {NW_Y0} encloses pfet diffusion by {pdiff_bot - NW_Y0:.3f} < difftap.8 {R.nwell.enc_pdiff}")
    pc = R.licon.size / 2
    if GAP_Y - pc - ndiff_top < R.licon.polycont_diff_space - 1e-9:
        problems.append("gap track poly contact too close to nfet diffusion (licon.14)")
    if pdiff_bot - (GAP_Y + pc) < R.licon.polycont_pdiff_space - 1e-9:
        problems.append("gap track poly contact too close to pfet diffusion (licon.9+psd.5a)")
    if 2 * NDIFF_Y0 < R.diff.space - 1e-9:
        problems.append("ndiff_y0 too low for the mirrored row (difftap.3)")
    if problems:
        raise ValueError(f"{R.path}: template inconsistent: " + "; ".join(problems))


_self_check()


@dataclass
class Row:
    """Geometry of one cell on the template; drawing helpers for rails and straps."""
    cell: gdstk.Cell
    sites: int

    @property
    def w(self):
        return snap(self.sites * SW)

    # y of the device regions for the unit widths (cells may pass narrower W)
    ndiff_y0 = NDIFF_Y0

    @staticmethod
    def pdiff_y0(wp: float) -> float:
        return snap(H - R.template.pdiff_top_margin - wp)

    def site_centres(self):
        return [snap(SW / 2 + i * SW) for i in range(self.sites)]


def new_cell(name: str, sites: int, *, wells: bool = True, implants: bool = True,
             power_pins: bool = True, body_pins: bool = True) -> Row:
    """Start a cell on the template: outline, rails with pins, rail mcons, nwell and implant bands."""
    c = gdstk.Cell(name)
    row = Row(c, sites)
    w = row.w
    boundary(c, w, H)
    rw, lw = R.template.rail_w / 2, R.template.li_rail_w / 2
    for net, y in (("VGND", 0.0), ("VPWR", H)):
        rect(c, "li1", 0, y - lw, w, y + lw)
        if power_pins:
            pin(c, net, "met1", 0, y - rw, w, y + rw)
        else:
            rect(c, "met1", 0, y - rw, w, y + rw)
        for x in row.site_centres():
            mcon(c, x, y)
    if wells:
        nw = rect(c, "nwell", 0, NW_Y0, w, H + R.template.nwell_top_ext)
        if body_pins:
            # VPB / VNB ports as the kit's cells carry them (nwell pin; pwell pin + label)
            pin(c, "VPB", "nwell", 0, NW_Y0, w, H, draw=False)
            pin(c, "VNB", "pwell", 0, 0, w, NW_Y0, draw=False)
    if implants:
        e = R.template.implant_ext
        rect(c, "nsdm", 0, -e, w, NW_Y0)
        rect(c, "psdm", 0, NW_Y0, w, H + e)
    return row


def rail_y(net: str) -> float:
    return 0.0 if net == "VGND" else H
