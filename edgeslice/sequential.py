"""Sequential characterisation: the parts flip-flops, latches and clock gates will use.

Definitions (also in every Liberty header):
  clock-to-Q   clock 50 % to Q 50 %, with the data edge far (REF_OFFSET) from the clock edge.
  setup        the smallest data-before-clock time at which the data is still captured and
               clock-to-Q is at most 10 % longer than the reference (10 % push-out).
  hold         the smallest time the old data must stay after the clock edge for the same
               condition (the new data must not be captured, clock-to-Q pushed out <= 10 %).
  min pulse    (to come) the shortest clock pulse with the same condition.
Both constraints are "find the boundary of a monotonic pass/fail function of an offset x, with
pass at large x": `pushout_search` does that with a few ngspice runs, each run evaluating a
whole row of offsets (a .control script rerunning the transient per offset), so a setup or hold
point costs about 4 runs, not 15 bisection steps.

Drop-in plan for the library (not done yet; no sequential cell exists): a Spec kind "ff" /
"latch" / "icg" with the pin roles of SeqPins; characterisation.py then adds, per corner,
  ff ("IQ", "IQN") { next_state; clocked_on }   latch (...) { data_in; enable }
  clock_gating_integrated_cell : "latch_posedge" with clock_gate_* pin attributes (icg),
  timing_type rising_edge tables (clock slew x load, as the combinational arcs, with the data
  settled), setup_rising / hold_rising constraint tables (clock slew x data slew, 3 x 3, from
  pushout_search), min_pulse_width_high/low from the same search over the pulse width.
The Liberty writer (liberty.Group / liberty.table) already writes any such group.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import spice
from .tools import ToolError

PUSHOUT = 0.10          # 10 % clock-to-Q push-out
T_CLK = 8.0             # ns: the measured clock edge
REF_OFFSET = 3.0        # ns: a data edge this far from the clock edge does not disturb it
TSTOP = 12.0            # ns


@dataclass(frozen=True)
class SeqPins:
    """Pin roles of a flip-flop or latch (names as in its .subckt)."""
    clock: str
    data: str
    q: str
    edge: str = "rising"            # rising | falling (latch: the closing edge)


@dataclass
class PushOut:
    offset: float                   # ns, the smallest passing offset found (upper bound of the boundary)
    ref: float                      # ns, reference clock-to-Q
    ctq: float                      # ns, clock-to-Q at `offset`
    lo: float                       # ns, the largest failing offset found
    runs: int


def pushout_search(measure: Callable[[list[float]], list[float | None]], lo: float, hi: float,
                   ref_offset: float, pct: float = PUSHOUT, per_round: int = 8, tol: float = 0.001) -> PushOut:
    """Boundary of pass(x) = (clock-to-Q(x) captured and <= (1 + pct) * clock-to-Q(ref_offset)),
    with pass at large x.  measure(xs) -> clock-to-Q per x (None: not captured), one simulator run
    per call.  Each round measures per_round points spread over [lo, hi] and keeps the interval
    between the largest failing and the next passing point: the interval shrinks by per_round - 1
    per run until it is below tol (ns).  The result is conservative (a passing offset)."""
    if not lo < hi:
        raise ValueError(f"push-out search: empty interval [{lo}, {hi}]")
    xs = [lo + (hi - lo) * k / (per_round - 1) for k in range(per_round)]
    r = measure(xs + [ref_offset])
    runs = 1
    ref = r[-1]
    if ref is None:
        raise ToolError(f"push-out search: no capture at the reference offset {ref_offset} ns")
    limit = (1 + pct) * ref

    def ok(v):
        return v is not None and v <= limit

    vals = list(zip(xs, r[:-1]))
    while True:
        if not ok(vals[-1][1]):
            raise ToolError(f"push-out search: offset {vals[-1][0]:.4f} ns still fails "
                            f"(clock-to-Q {vals[-1][1]}, limit {limit:.4f} ns); widen the interval")
        if ok(vals[0][1]):
            raise ToolError(f"push-out search: offset {vals[0][0]:.4f} ns already passes; widen the interval")
        f = max(k for k, (_, v) in enumerate(vals) if not ok(v))
        lo, hi = vals[f][0], vals[f + 1][0]
        hit = vals[f + 1][1]
        if hi - lo <= tol:
            return PushOut(hi, ref, hit, lo, runs)
        xs = [lo + (hi - lo) * k / (per_round - 1) for k in range(1, per_round - 1)]
        r = measure(xs)
        runs += 1
        vals = [(lo, vals[f][1])] + list(zip(xs, r)) + [(hi, hit)]


def ctq_deck(netlist: Path, cell: str, pins: SeqPins, corner: str, models: Path, pulses: list[tuple],
             data_rises: bool, deck: Path, slew: float = 0.05, load: float = 0.005) -> Path:
    """One run: active clock edges at 2 ns (captures the old data value) and T_CLK (measured); per
    entry of `pulses` (t_on, t_off) a transient whose data is the new value from t_on to t_off (ns),
    the old value otherwise; echoes `CQ <k> <clock-to-Q> <final Q>`.  Supplies by name
    (VPWR/VPB high, VGND/VNB low)."""
    _, temp, vdd = spice.CORNERS[corner]
    ports = spice.subckt_ports(netlist, cell)
    conn = {"VPWR": "vd", "VPB": "vd", "VGND": "0", "VNB": "0", pins.clock: "ck", pins.data: "dd", pins.q: "q"}
    if any(p not in conn for p in ports):
        raise ToolError(f"{netlist}: .subckt {cell} port(s) {[p for p in ports if p not in conn]} have no role")
    r = slew / 0.6
    half = vdd / 2
    old, new = (0, vdd) if data_rises else (vdd, 0)
    ck_on, ck_off = (vdd, 0) if pins.edge == "rising" else (0, vdd)
    period = T_CLK - 2
    L = [f"* {cell} clock-to-Q vs data timing at {corner}", f'.include "{models.resolve()}"',
         f'.include "{netlist.resolve()}"', f".temp {temp}", ".option method=gear trtol=1 reltol=1e-5",
         f"Vd vd 0 {vdd}",
         f"Vck ck 0 PULSE({ck_off} {ck_on} 2n {r:.6f}n {r:.6f}n {period / 2 - r:.6f}n {period}n)",
         f"Vdd dd 0 PULSE({old} {new} {TSTOP}n {r:.6f}n {r:.6f}n 1n {4 * TSTOP}n)",
         "X1 " + " ".join(conn[p] for p in ports) + f" {cell}", f"Cq q 0 {load}p", ".control"]
    cdir = "RISE" if pins.edge == "rising" else "FALL"
    qdir = "RISE" if data_rises else "FALL"
    for k, (t_on, t_off) in enumerate(pulses):
        w = max(t_off - t_on - r, 0.001)
        L += [f"alter @vdd[pulse] = [ {old} {new} {t_on:.6f}n {r:.6f}n {r:.6f}n {w:.6f}n {4 * TSTOP}n ]",
              f"tran 1p {TSTOP}n 0 0.05n",
              f"meas tran cq TRIG v(ck) VAL={half} TD={T_CLK - 1:.3f}n {cdir}=1 "
              f"TARG v(q) VAL={half} TD={T_CLK - 1:.3f}n {qdir}=1",
              f"meas tran qe FIND v(q) AT={TSTOP - 0.01}n",
              f'echo "CQ {k} $&cq $&qe"', "destroy all"]
    L += ["echo CQ_DONE", ".endc", ".end"]
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(L) + "\n")
    return deck


def read_ctq(deck: Path, n: int, data_rises: bool, vdd: float) -> list[float | None]:
    """Clock-to-Q (ns) per entry, None where Q did not reach and keep the new value."""
    out = deck.with_suffix(".log").read_text()
    if "CQ_DONE" not in out:
        raise ToolError(f"ngspice {deck}: the control script did not finish")
    res: list[float | None] = [None] * n
    for m in re.finditer(r"^CQ (\d+) (\S*) ?(\S*)$", out, re.M):
        try:
            cq, qe = float(m.group(2)), float(m.group(3))
        except ValueError:
            continue
        if abs(qe - (vdd if data_rises else 0)) < 0.1 * vdd and cq > 0:
            res[int(m.group(1))] = cq * 1e9
    return res


def constraint(netlist: Path, cell: str, pins: SeqPins, corner: str, models: Path, workdir: Path,
               which: str = "setup", data_rises: bool = True, lo: float = -0.5, hi: float = 1.0,
               tol: float = 0.001, per_round: int = 8) -> PushOut:
    """Setup: the new data arrives at T_CLK - x and stays.  Hold: the new data arrives early and
    leaves at T_CLK + x.  Both: x at which the new value is captured with <= 10 % push-out."""
    vdd = spice.CORNERS[corner][2]
    calls = [0]

    def measure(xs):
        calls[0] += 1
        deck = workdir / f"{cell}_{corner}_{which}_{'r' if data_rises else 'f'}_{calls[0]}.sp"
        if which == "setup":
            pulses = [(T_CLK - x, 4 * TSTOP) for x in xs]
        elif which == "hold":
            pulses = [(5.0, T_CLK + x) for x in xs]
        else:
            raise ValueError(f"constraint: which = setup | hold, not {which}")
        ctq_deck(netlist, cell, pins, corner, models, pulses, data_rises, deck)
        spice.run_deck(deck)
        return read_ctq(deck, len(xs), data_rises, vdd)

    return pushout_search(measure, lo, hi, REF_OFFSET, per_round=per_round, tol=tol)
