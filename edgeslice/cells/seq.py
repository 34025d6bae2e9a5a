"""Sequential cells drawn by the column generator (edgeslice/layout/colgen.py).

Work in progress towards release 0.1's sequential set (issue 5): the layouts pass DRC in context
and LVS against their hand-written schematics, and are simulated for their function; they join
cells.CELLS (and with it every view and the block) once their Verilog models, Liberty and bench
are in.  Each cell is a plain function of its parameters with a deterministic name.
"""
from __future__ import annotations

import gdstk

from ..layout.colgen import BREAK, C, Cn, G, draw
from ..layout.primitives import R

RAIL = Cn("VGND", "VPWR")


def _clock_and_input(clk: str):
    # ckn = ~clk and db = ~D share a rail column; ckp = ~ckn sits at the far end of the island
    return [C("ckn"), G(clk), RAIL, G("D"), C("db")]


def latch(polarity: int) -> gdstk.Cell:
    """es12t_latp_x1 (polarity 1, transparent while GATE is high) / es12t_latn_x1 (0, GATE_N low).
    One island: clock and input inverters, the transmission gate db -> m, the clocked feedback
    inverter mb -> m (stack: m | mb | clock | rail) and the second clock inverter; then the
    inverters m -> mb and m -> Q on a second island."""
    clk = "GATE" if polarity else "GATE_N"
    on, off = ("ckp", "ckn") if polarity else ("ckn", "ckp")      # nfet / pfet gate of the transmission gate
    cols = _clock_and_input(clk) + [G(on, off), C("m"), G("mb"), G(off, on), RAIL, G("ckn"), C("ckp"),
                                    BREAK, C("mb"), G("m"), RAIL, G("m"), C("Q")]
    name = "es12t_latp_x1" if polarity else "es12t_latn_x1"
    return draw(name, cols, R.device.seq_nfet_w, R.device.seq_pfet_w, {"D": "input", clk: "input", "Q": "output"})


def tgff() -> gdstk.Cell:
    """es12t_tgff_x1: master (transparent while CLK is low) on the first island with the clock
    and input inverters; slave, its output inverter and the master's m1 -> m1b inverter on the
    second."""
    cols = _clock_and_input("CLK") + [G("ckn", "ckp"), C("m1"), G("m1b"), G("ckp", "ckn"), RAIL, G("ckn"), C("ckp"),
                                      BREAK,
                                      C("sb"), G("s"), RAIL, G("m1"), C("m1b"), G("ckp", "ckn"), C("s"), G("sb"),
                                      G("ckn", "ckp"), RAIL, G("sb"), C("Q")]
    return draw("es12t_tgff_x1", cols, R.device.seq_nfet_w, R.device.seq_pfet_w,
                {"D": "input", "CLK": "input", "Q": "output"})


SEQ_CELLS = {
    "es12t_latp_x1": lambda: latch(1),
    "es12t_latn_x1": lambda: latch(0),
    "es12t_tgff_x1": tgff,
}
