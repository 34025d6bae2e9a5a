# es12t_clkbuf_x8

Clock buffer, 2 + 8 fingers.

**Function:** `X = A`

**Size:** 14 sites, 6.44 x 4.08 um, 26.275 um^2 (SITE es12t).

![layout](img/es12t_clkbuf_x8.png)

| pin | direction | use | capacitance (tt, fF) |
|---|---|---|---|
| A | input | signal | 6.11 |
| X | output | signal | - |
| VPWR | inout | power | - |
| VGND | inout | ground | - |
| VPB | inout | nwell | - |
| VNB | inout | substrate | - |

Characterised from the extracted R+C netlist (`lib/lib/`), at input slew 100 ps and load 10 fF; the kit's sky130_fd_sc_hd__clkbuf_8 from its own Liberty at the same point (its leakage is not a SPICE figure and is not comparable).

| corner | cell | rise delay ps | fall delay ps | rise tr ps | fall tr ps | input cap fF | leakage pW |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | es12t_clkbuf_x8 | 120.7 | 134.9 | 30.4 | 29.2 | 6.11 | 1952.9 |
| tt_025C_1v80 | hd clkbuf_8 | 137.4 | 158.8 | 37.5 | 31.5 | 3.92 | 7.2 |
| ss_100C_1v60 | es12t_clkbuf_x8 | 182.7 | 205.4 | 47.8 | 45.8 | 6.24 | 1321.6 |
| ss_100C_1v60 | hd clkbuf_8 | 226.6 | 252.8 | 62.8 | 53.1 | 3.94 | 10754.7 |
| ff_n40C_1v95 | es12t_clkbuf_x8 | 87.0 | 98.5 | 23.1 | 22.5 | 5.99 | 1674.0 |
| ff_n40C_1v95 | hd clkbuf_8 | 96.5 | 118.1 | 28.3 | 23.8 | 3.96 | 31.8 |

![delay against load](img/es12t_clkbuf_x8_delay.png)

Verification: DRC in context (Magic drc(full), KLayout sky130A_mr.drc), LVS against `schematics/es12t_clkbuf_x8.cdl`; see `make` for the per-cell table.
