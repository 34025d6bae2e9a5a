"""Verilog views of every cell, written from the cell Specs (edgeslice.cells.CELLS).

lib/verilog/edgeslice_12t.v     functional + timing model of each cell
lib/verilog/edgeslice_12t_bb.v  (* blackbox *) modules with the same ports

Conventions, after the kit's sky130_fd_sc_hd Verilog (read as a reference only):
- port order: outputs, inputs, then VPWR VGND (VPB VNB); the power ports exist only with
  `define USE_POWER_PINS; without it they are supply1 / supply0 nets inside the module.
- with USE_POWER_PINS an output is x unless VPWR is 1 and VGND is 0 (the kit's pwrgood UDP).
- `specify` holds one path per (input, output) arc the function depends on, with the sense of
  the arc: `+=>` positive unate, `-=>` negative unate, `=>` non-unate; zero delays (SDF annotates
  real ones).  As in the kit it is left out when FUNCTIONAL is defined.
- physical-only cells (tap, fill, decap) are empty modules with their power ports.
- the power-port declarations sit between `verilator lint_off/lint_on UNUSEDSIGNAL`: a functional
  model never reads VPB/VNB (nor any supply of a physical-only cell), by design.
"""
from __future__ import annotations

import itertools
from pathlib import Path

from . import cells as _cells
from .library import ROOT, LIBNAME

LIB = ROOT / "lib" / "verilog"
KINDS = ("logic", "tap", "tie", "fill", "decap")
SENSE = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}


def check_spec(spec) -> None:
    if spec.kind not in KINDS:
        raise ValueError(f"edgeslice/cells.py: cell {spec.name} has kind '{spec.kind}'; "
                         f"known kinds: {', '.join(KINDS)}")
    if spec.kind in ("tap", "fill", "decap") and (spec.inputs or spec.outputs):
        raise ValueError(f"edgeslice/cells.py: {spec.kind} cell {spec.name} must have no signal pins")
    for o, e in spec.outputs.items():
        _cells.evaluate(e, {i: 0 for i in spec.inputs})      # parses, names only inputs


def power_ports(spec) -> list[str]:
    """VPWR VGND, and VPB VNB for every cell but the tap (its taps are the wells' ties)."""
    return ["VPWR", "VGND"] if spec.kind == "tap" else ["VPWR", "VGND", "VPB", "VNB"]


def ports(spec) -> list[str]:
    return [*spec.outputs, *spec.inputs, *power_ports(spec)]


def states(spec):
    """Every input state as a dict, inputs in Spec order, first input the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(spec.inputs)):
        yield dict(zip(spec.inputs, bits))


def arcs(spec) -> list[tuple[str, str, str]]:
    """(input, output, timing sense) for every input an output depends on; Liberty's
    timing_sense names (positive_unate, negative_unate, non_unate)."""
    check_spec(spec)
    out = []
    for o, e in spec.outputs.items():
        for i in spec.inputs:
            rises = falls = False
            for s in states(spec):
                if s[i]:
                    continue
                f0 = _cells.evaluate(e, s)
                f1 = _cells.evaluate(e, {**s, i: 1})
                rises |= f1 > f0
                falls |= f1 < f0
            if rises or falls:
                sense = "non_unate" if rises and falls else "positive_unate" if rises else "negative_unate"
                out.append((i, o, sense))
    return out


def _supply(p: str) -> str:
    return "supply1" if p in ("VPWR", "VPB") else "supply0"


def _module(spec, blackbox: bool) -> str:
    check_spec(spec)
    sig = [*spec.outputs, *spec.inputs]
    pwr = power_ports(spec)
    w = max(len(p) for p in ports(spec))
    L = [f"// {spec.name}: {spec.doc or spec.kind}"]
    L.append("(* blackbox *)" if blackbox else "`celldefine")
    L.append(f"module {spec.name} (")
    if sig:
        L.append(",\n".join(f"    {p}" for p in sig))
        L.append("`ifdef USE_POWER_PINS")
        L.append("    ,")
    else:
        L.append("`ifdef USE_POWER_PINS")
    L.append(",\n".join(f"    {p}" for p in pwr))
    L.append("`endif")
    L.append(");")
    for o in spec.outputs:
        L.append(f"    output {o.ljust(w)};")
    for i in spec.inputs:
        L.append(f"    input  {i.ljust(w)};")
    # power ports are not used by the function (VPB/VNB never, physical-only cells none):
    # exempt just these declarations from Verilator's unused-signal lint
    if not blackbox:
        L.append("    /* verilator lint_off UNUSEDSIGNAL */")
    L.append("`ifdef USE_POWER_PINS")
    for p in pwr:
        L.append(f"    input  {p.ljust(w)};")
    L.append("`else")
    for p in pwr:
        L.append(f"    {_supply(p)} {p.ljust(w)};")
    L.append("`endif")
    if not blackbox:
        L.append("    /* verilator lint_on UNUSEDSIGNAL */")
    if blackbox:
        pass
    elif not spec.outputs:
        L.append("    // no function: a physical-only cell")
    else:
        L.append("`ifdef USE_POWER_PINS")
        L.append("    // outputs are x unless the cell is powered (VPWR = 1, VGND = 0)")
        L.append("    wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);")
        for o, e in spec.outputs.items():
            L.append(f"    assign {o} = pwrgood ? ({e}) : 1'bx;")
        L.append("`else")
        for o, e in spec.outputs.items():
            L.append(f"    assign {o} = {e};")
        L.append("`endif")
        a = arcs(spec)
        if a:
            L.append("`ifndef FUNCTIONAL")
            L.append("    specify")
            for i, o, s in a:
                L.append(f"        ({i} {SENSE[s]} {o}) = (0:0:0, 0:0:0);  // {s}; rise, fall")
            L.append("    endspecify")
            L.append("`endif")
    L.append("endmodule")
    if not blackbox:
        L.append("`endcelldefine")
    return "\n".join(L) + "\n"


def verilog_text(blackbox: bool = False, names=None) -> str:
    names = names or list(_cells.CELLS)
    what = "blackbox (port-only) modules" if blackbox else "functional and timing models"
    head = [
        f"// {LIBNAME}: {what} of every cell.",
        "// Written by `make views` (edgeslice/verilog.py) from edgeslice/cells.py; do not edit.",
        "// `define USE_POWER_PINS for the VPWR/VGND/VPB/VNB ports"
        + ("." if blackbox else "; `define FUNCTIONAL to leave out the specify blocks."),
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "",
    ]
    body = "\n".join(_module(_cells.CELLS[n], blackbox) for n in names)
    return "\n".join(head) + body + "\n`default_nettype wire\n"


def write_verilog(out_dir: Path | None = None) -> list[Path]:
    out_dir = out_dir or LIB
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for bb, suffix in ((False, ""), (True, "_bb")):
        p = out_dir / f"{LIBNAME}{suffix}.v"
        p.write_text(verilog_text(bb))
        paths.append(p)
    return paths
