# es12t_clkbuf_x2

Clock buffer, 1 + 2 fingers.

**Function:** `X = A`

**Size:** 7 sites, 3.22 x 4.08 um, 13.138 um^2 (SITE es12t).

![layout](img/es12t_clkbuf_x2.png)

| pin | direction | use | capacitance (tt, fF) |
|---|---|---|---|
| A | input | signal | 3.25 |
| X | output | signal | - |
| VPWR | inout | power | - |
| VGND | inout | ground | - |
| VPB | inout | nwell | - |
| VNB | inout | substrate | - |

Characterised from the extracted R+C netlist (`lib/lib/`), at input slew 100 ps and load 10 fF; the kit's sky130_fd_sc_hd__clkbuf_2 from its own Liberty at the same point (its leakage is not a SPICE figure and is not comparable).

| corner | cell | rise delay ps | fall delay ps | rise tr ps | fall tr ps | input cap fF | leakage pW |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | es12t_clkbuf_x2 | 108.2 | 116.5 | 38.7 | 35.2 | 3.25 | 585.8 |
| tt_025C_1v80 | hd clkbuf_2 | 138.8 | 145.6 | 65.5 | 48.6 | 2.18 | 4.2 |
| ss_100C_1v60 | es12t_clkbuf_x2 | 166.9 | 176.3 | 60.1 | 56.9 | 3.26 | 398.8 |
| ss_100C_1v60 | hd clkbuf_2 | 226.4 | 230.0 | 104.4 | 87.5 | 2.18 | 5118.5 |
| ff_n40C_1v95 | es12t_clkbuf_x2 | 74.5 | 84.5 | 29.3 | 27.0 | 3.19 | 502.2 |
| ff_n40C_1v95 | hd clkbuf_2 | 96.2 | 108.5 | 50.2 | 34.8 | 2.22 | 9.5 |

![delay against load](img/es12t_clkbuf_x2_delay.png)

Verification: DRC in context (Magic drc(full), KLayout sky130A_mr.drc), LVS against `schematics/es12t_clkbuf_x2.cdl`; see `make` for the per-cell table.
