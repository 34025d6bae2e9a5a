"""Column cell generator: a cell described as a row of columns, laid out and routed on the
template.  Used for cells whose gates do not all share one net (latches, flip-flops).

A column is one of
  C(n, p)  a contact column: the nfet and pfet source/drain nets there (None: no contact, the
           diffusion runs on uncontacted, as inside a series stack);
  G(n, p)  a gate column: the nfet gate net and the pfet gate net (equal: one continuous poly
           gate; different: a split gate);
  BREAK    no diffusion (separates two diffusion islands, difftap.3).
Columns stand on site centres, 0.46 apart, from x = 0.69, so a contact is 0.46 from its gate
(licon.11 is 0.055) and every li1 strap or pad sits on an li1 track.  Because of that spacing a
contact column's li1 never comes near a gate column's, and li1 runs vertically in any column.

Geometry (y): nfet diffusion from ndiff_y0 with seq_nfet_w; pfet diffusion up to the row top
less pdiff_top_margin with seq_pfet_w; three poly-contact rows in the gap (seq_pad_rows L, M, H,
0.42 apart so gates in adjacent columns never have pads side by side).  A split gate puts its
nfet pad on L and its pfet pad on H; a continuous gate takes any row its neighbours leave free.

Routing: li1 vertical in columns; met1 horizontal on met1 tracks (0.17 + 0.34 j) inside the
cell; mcon where a net's li1 meets its met1 track.  Each net that spans more than one column
gets one track, chosen by a small backtracking search under the rules below; a failure names
the net that could not be routed.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from .primitives import R, snap, rect, pin, contact_positions
from .template import new_cell, SW, H, NDIFF_Y0

RAILS = {"VGND": 0.0, "VPWR": H}
X0 = 0.69                 # first column: site 1 centre (the diffusion keep-out needs > 0.28)
PITCH = SW


@dataclass(frozen=True)
class Col:
    kind: str             # "C", "G" or "."
    n: str | None = None
    p: str | None = None


def C(n, p=None):
    return Col("C", n, n if p is None else p)


def Cn(n, p):
    return Col("C", n, p)


def G(n, p=None):
    return Col("G", n, n if p is None else p)


BREAK = Col(".")


class RouteError(ValueError):
    pass


@dataclass
class Seg:
    net: str
    lo: float
    hi: float


@dataclass
class Layout:
    cols: list
    wn: float
    wp: float
    x: list = field(default_factory=list)
    segs: dict = field(default_factory=dict)          # col -> [Seg]
    pads: dict = field(default_factory=dict)          # col -> [(net, row_y)]
    lanes: dict = field(default_factory=dict)         # net -> track y
    mcons: list = field(default_factory=list)         # (col, y, net)


def _rows():
    t = R.template
    return {"L": t.seq_pad_row_l, "M": t.seq_pad_row_m, "H": t.seq_pad_row_h}


def tracks():
    t = R.template
    hi = H - R.template.rail_w / 2 - R.met1.space - (R.mcon.size / 2 + R.met1.enc_mcon)
    lo = R.template.rail_w / 2 + R.met1.space + (R.mcon.size / 2 + R.met1.enc_mcon)
    ys = [snap(t.pin_y_offset + j * t.track_pitch) for j in range(12)]
    return [y for y in ys if lo - 1e-9 <= y <= hi + 1e-9]


def _islands(cols):
    out, cur = [], []
    for i, c in enumerate(cols):
        if c.kind == ".":
            if cur:
                out.append(cur)
            cur = []
        else:
            cur.append(i)
    if cur:
        out.append(cur)
    for isl in out:
        if cols[isl[0]].kind != "C" or cols[isl[-1]].kind != "C":
            raise RouteError(f"a diffusion island must start and end with a contact column (columns {isl[0]}..{isl[-1]})")
    return out


def _assign_pad_rows(cols) -> dict:
    """col -> [(net, row)]: split gates L (n) and H (p); continuous gates a row not used by a pad
    in an adjacent column (pads 0.46 apart on one row are closer than poly.2)."""
    rows = _rows()
    pads = {}
    order = [i for i, c in enumerate(cols) if c.kind == "G"]
    for i in order:
        c = cols[i]
        if c.n != c.p:
            pads[i] = [(c.n, "L"), (c.p, "H")]
    for i in order:
        c = cols[i]
        if c.n == c.p:
            used = {r for j in (i - 1, i + 1) for _, r in pads.get(j, [])}
            free = [r for r in ("M", "L", "H") if r not in used]
            if not free:
                raise RouteError(f"gate column {i} ({c.n}) has no free pad row next to its neighbours")
            pads[i] = [(c.n, free[0])]
    for i in order:
        for j in (i - 1, i + 1):
            if j in pads and {r for _, r in pads[i]} & {r for _, r in pads[j]}:
                raise RouteError(f"gate columns {i} and {j} both need pad row {sorted({r for _, r in pads[i]} & {r for _, r in pads[j]})}")
    return {i: [(n, rows[r]) for n, r in v] for i, v in pads.items()}


def plan(cols: list[Col], wn: float, wp: float) -> Layout:
    """Place and route (no drawing): li1 segments per column, pad rows, met1 tracks per net."""
    lay = Layout(list(cols), wn, wp)
    lay.x = [snap(X0 + i * PITCH) for i in range(len(cols))]
    _islands(cols)
    ny0, ny1 = NDIFF_Y0, snap(NDIFF_Y0 + wn)
    py1 = snap(H - R.template.pdiff_top_margin)
    py0 = snap(py1 - wp)
    e, hp = R.li1.enc_licon_dir, R.licon.size / 2 + R.licon.poly_enc_dir
    ncut = contact_positions(ny0, ny1, R.licon.size, R.licon.space, R.licon.diff_enc)
    pcut = contact_positions(py0, py1, R.licon.size, R.licon.space, R.licon.diff_enc)
    nseg = (ncut[0] - R.licon.size / 2 - e, ncut[-1] + R.licon.size / 2 + e)
    pseg = (pcut[0] - R.licon.size / 2 - e, pcut[-1] + R.licon.size / 2 + e)
    lay.geom = dict(ny0=ny0, ny1=ny1, py0=py0, py1=py1, ncut=ncut, pcut=pcut)
    for i, c in enumerate(cols):
        segs = []
        if c.kind == "C":
            if c.n and c.n == c.p:
                segs.append(Seg(c.n, nseg[0], pseg[1]))
            else:
                if c.n:
                    segs.append(Seg(c.n, nseg[0], nseg[1]))
                if c.p:
                    segs.append(Seg(c.p, pseg[0], pseg[1]))
            for s in segs:
                if s.net == "VGND":
                    s.lo = -R.template.li_rail_w / 2
                if s.net == "VPWR":
                    s.hi = H + R.template.li_rail_w / 2
            if (c.n == "VPWR") or (c.p == "VGND"):
                raise RouteError(f"column {i}: VPWR on an nfet or VGND on a pfet contact")
        lay.segs[i] = segs
    lay.pads = _assign_pad_rows(cols)
    for i, pl in lay.pads.items():
        for net, y in pl:
            lay.segs[i].append(Seg(net, snap(y - hp), snap(y + hp)))
    _check_column(lay)
    _route(lay)
    return lay


def _check_column(lay, extra=None):
    sp = R.li1.space
    for i, segs in lay.segs.items():
        ss = sorted(segs + (extra or {}).get(i, []), key=lambda s: s.lo)
        for a in range(len(ss)):
            for b in range(a + 1, len(ss)):
                s, t = ss[a], ss[b]
                if s.net != t.net and not (t.lo - s.hi >= sp - 1e-9 or s.lo - t.hi >= sp - 1e-9):
                    raise RouteError(f"li1 in column {i}: {s.net} and {t.net} overlap")


def _terminals(lay) -> dict:
    """net -> {col: [Seg]} for signal nets (rails excluded)."""
    out = {}
    for i, segs in lay.segs.items():
        for s in segs:
            if s.net in RAILS:
                continue
            out.setdefault(s.net, {}).setdefault(i, []).append(s)
    return out


def _route(lay):
    """Give every multi-column net one met1 track, or two where the net has a trunk (a contact
    column whose li1 runs from the nfet to the pfet): each terminal then takes the track it can
    reach, and the trunk joins both.  Two split gates of opposite orientation (a transmission
    gate and a clocked inverter) need exactly that."""
    terms = _terminals(lay)
    need = {n: t for n, t in terms.items() if len(t) > 1}
    trk = tracks()
    nets = sorted(need, key=lambda n: -(max(need[n]) - min(need[n])))
    choice = {}       # net -> [(y, [cols])]

    def trunks(net):
        return [i for i, c in enumerate(lay.cols) if c.kind == "C" and c.n == net and c.p == net]

    def candidates(net):
        cols = sorted(need[net])
        single = sorted(trk, key=lambda t: _cost(need[net], t))
        out = [[(y, cols)] for y in single]
        tr = trunks(net)
        if tr:
            others = [c for c in cols if c not in tr]
            for i, y1 in enumerate(trk):
                for y2 in trk[i + 2:]:
                    lo = [c for c in others if (sum(s.lo + s.hi for s in need[net][c]) / (2 * len(need[net][c]))) < (y1 + y2) / 2]
                    hi = [c for c in others if c not in lo]
                    if lo and hi:
                        out.append([(y1, sorted(lo + tr)), (y2, sorted(hi + tr))])
        return out

    def ok(net, route):
        for y, cols in route:
            lo, hi = min(cols), max(cols)
            for m, mroute in choice.items():
                for ym, mcols in mroute:
                    if abs(ym - y) < 1e-9 and not (hi < min(mcols) or max(mcols) < lo):
                        return False
                    if abs(abs(ym - y) - R.template.track_pitch) < 1e-6 and set(mcols) & set(cols):
                        return False      # mcon landings at one column on adjacent tracks: met1.2
        ext = {}
        routed = dict(choice)
        routed[net] = route
        for m, mroute in routed.items():
            for col, segs in need[m].items():
                ys = [y for y, cols in mroute if col in cols]
                e = _extended(segs, m, ys[0])
                for y in ys[1:]:
                    e = _extended([e], m, y)
                ext.setdefault(col, []).append(e)
        segs_now = {i: [s for s in v if s.net not in routed] for i, v in lay.segs.items()}
        try:
            _check_column(Layout(lay.cols, lay.wn, lay.wp, segs=segs_now), ext)
        except RouteError:
            return False
        return True

    def solve(k):
        if k == len(nets):
            return True
        net = nets[k]
        for route in candidates(net):
            if ok(net, route):
                choice[net] = route
                if solve(k + 1):
                    return True
                del choice[net]
        return False

    if not solve(0):
        raise RouteError(f"no met1 track assignment for nets {', '.join(nets)}")
    lay.lanes = {}
    for net, route in choice.items():
        lay.lanes[net] = [y for y, _ in route]
        for col, segs in need[net].items():
            ys = [y for y, cols in route if col in cols]
            e = _extended(segs, net, ys[0])
            for y in ys[1:]:
                e = _extended([e], net, y)
            lay.segs[col] = [s for s in lay.segs[col] if s.net != net] + [e]
            for y in ys:
                lay.mcons.append((col, y, net))


def _extended(segs, net, y):
    """The column's li1 of `net`: its segments joined and stretched to cover track y (mcon)."""
    h = R.mcon.size / 2
    lo = min([s.lo for s in segs] + [y - h])
    hi = max([s.hi for s in segs] + [y + h])
    return Seg(net, snap(lo), snap(hi))


def _cost(cols, y):
    """Prefer tracks that need the shortest li1 extensions."""
    return sum(min(abs(y - (s.lo + s.hi) / 2) for s in segs) for segs in cols.values())


def draw(name: str, cols: list[Col], wn: float, wp: float, pins: dict) -> gdstk.Cell:
    """pins: net -> 'input' | 'output'.  Returns the finished cell."""
    lay = plan(cols, wn, wp)
    last = lay.x[-1]
    sites = int(round((last + X0) / SW))
    row = new_cell(name, sites)
    c = row.cell
    g = lay.geom
    l = R.device.gate_l
    s2 = R.licon.size / 2
    ex = R.licon.size / 2 + R.licon.diff_enc_dir
    for isl in _islands(cols):
        xa, xb = lay.x[isl[0]] - ex, lay.x[isl[-1]] + ex
        rect(c, "diff", xa, g["ny0"], xb, g["ny1"])
        rect(c, "diff", xa, g["py0"], xb, g["py1"])
    for i, col in enumerate(cols):
        x = lay.x[i]
        if col.kind == "C":
            for net, cuts in ((col.n, g["ncut"]), (col.p, g["pcut"])):
                if net:
                    for y in cuts:
                        rect(c, "licon1", x - s2, y - s2, x + s2, y + s2)
        elif col.kind == "G":
            pl = dict((n, y) for n, y in lay.pads[i])
            lo, hi = g["ny0"] - R.poly.endcap, g["py1"] + R.poly.endcap
            if col.n == col.p:
                rect(c, "poly", x - l / 2, lo, x + l / 2, hi)
            else:
                rect(c, "poly", x - l / 2, lo, x + l / 2, pl[col.n])
                rect(c, "poly", x - l / 2, pl[col.p], x + l / 2, hi)
            for net, y in lay.pads[i]:
                rect(c, "licon1", x - s2, y - s2, x + s2, y + s2)
                rect(c, "poly", x - s2 - R.licon.poly_enc, y - s2 - R.licon.poly_enc_dir,
                     x + s2 + R.licon.poly_enc, y + s2 + R.licon.poly_enc_dir)
    padys = [y for v in lay.pads.values() for _, y in v]
    padxs = [lay.x[i] for i in lay.pads]
    if padys:
        m = R.licon.npc_enc + s2
        rect(c, "npc", min(padxs) - m, min(padys) - m, max(padxs) + m, max(padys) + m)
    hw = R.li1.width / 2
    for i, segs in lay.segs.items():
        for s in segs:
            rect(c, "li1", lay.x[i] - hw, s.lo, lay.x[i] + hw, s.hi)
    mh = R.mcon.size / 2
    lx, ly = mh + R.met1.enc_mcon_dir, mh + R.met1.enc_mcon
    for col, y, net in lay.mcons:
        x = lay.x[col]
        rect(c, "mcon", x - mh, y - mh, x + mh, y + mh)
        rect(c, "met1", x - lx, y - ly, x + lx, y + ly)
    for net, ys in lay.lanes.items():
        for y in ys:
            xs = [lay.x[col] for col, yy, n in lay.mcons if n == net and abs(yy - y) < 1e-9]
            w = R.met1.width / 2
            rect(c, "met1", min(xs) - lx, y - w, max(xs) + lx, y + w)
    _pins(c, lay, pins)
    return c


def _pins(c, lay, pins):
    """Each pin on the li1 of one of its columns, stretched (if it must be) to hold an mcon on a
    met1 track; the column is the first one whose li1 can take it without a conflict."""
    trk = tracks()
    h = R.mcon.size / 2
    hw = R.li1.width / 2
    for net, direction in pins.items():
        done = False
        cands = [(i, s) for i, segs in lay.segs.items() for s in segs if s.net == net]
        if not cands:
            raise RouteError(f"pin {net} is on no column")
        for i, s in cands:
            inside = [y for y in trk if s.lo <= y - h + 1e-9 and y + h <= s.hi + 1e-9]
            if inside:
                pin(c, net, "li1", lay.x[i] - hw, s.lo, lay.x[i] + hw, s.hi, draw=False)
                done = True
                break
            for y in sorted(trk, key=lambda t: min(abs(t - s.lo), abs(t - s.hi))):
                e = _extended([s], net, y)
                try:
                    _check_column(lay, {i: [e]})
                except RouteError:
                    continue
                rect(c, "li1", lay.x[i] - hw, e.lo, lay.x[i] + hw, e.hi)
                pin(c, net, "li1", lay.x[i] - hw, e.lo, lay.x[i] + hw, e.hi, draw=False)
                s.lo, s.hi = e.lo, e.hi
                done = True
                break
            if done:
                break
        if not done:
            raise RouteError(f"pin {net}: no li1 column can reach a met1 track")
