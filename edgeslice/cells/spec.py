"""What the rest of the package knows about a cell (Spec), the timing arcs of sequential cells and
the evaluator of a cell's Boolean output expressions."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from typing import Callable

import gdstk

@dataclass(frozen=True)
class Spec:
    """What the rest of the package knows about a cell.  kind: logic (simulated against its
    function), tap, tie, fill, decap, latch, ff.  outputs: pin -> Verilog expression over the
    inputs (operators ~ & | ^ and parentheses; 1'b0 / 1'b1 constants); for latch and ff cells the
    expression is "IQ", the stored state, and `seq` says how it is stored:
      latch: {"type": "latch", "clock": enable pin, "active": 1 (transparent high) | 0, "d", "q"}
      ff:    {"type": "ff", "clock": clock pin, "edge": "rising", "d", "q"}
    Timing arcs of sequential cells come from seq_arcs(), one list for Liberty and Verilog."""
    name: str
    build: Callable[[], gdstk.Cell]
    kind: str
    inputs: tuple = ()
    outputs: dict = field(default_factory=dict)
    doc: str = ""
    seq: dict | None = None


SEQ_KINDS = ("latch", "ff")


def seq_arcs(spec: "Spec") -> list[dict]:
    """The timing arcs of a latch or flip-flop, shared by the Liberty writer and the Verilog
    specify blocks.  kind: edge (clock edge to Q), comb (D to Q while a latch is transparent),
    setup / hold (D against the capturing edge), min_pulse_width (clock level)."""
    s = spec.seq
    clk, d, q = s["clock"], s["d"], s["q"]
    if s["type"] == "ff":
        edge = s.get("edge", "rising")
        return [dict(kind="edge", related=clk, pin=q, edge=edge),
                dict(kind="setup", related=clk, pin=d, edge=edge),
                dict(kind="hold", related=clk, pin=d, edge=edge),
                dict(kind="min_pulse_width", pin=clk, level="high"),
                dict(kind="min_pulse_width", pin=clk, level="low")]
    opening = "rising" if s["active"] == 1 else "falling"
    closing = "falling" if s["active"] == 1 else "rising"
    return [dict(kind="edge", related=clk, pin=q, edge=opening),
            dict(kind="comb", related=d, pin=q, sense="positive_unate"),
            dict(kind="setup", related=clk, pin=d, edge=closing),
            dict(kind="hold", related=clk, pin=d, edge=closing),
            dict(kind="min_pulse_width", pin=clk, level="high" if s["active"] == 1 else "low")]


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
