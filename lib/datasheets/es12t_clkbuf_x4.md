# es12t_clkbuf_x4

Clock buffer, 1 + 4 fingers.

**Function:** `X = A`

**Size:** 9 sites, 4.14 x 4.08 um, 16.891 um^2 (SITE es12t).

![layout](img/es12t_clkbuf_x4.png)

| pin | direction | use | capacitance (tt, fF) |
|---|---|---|---|
| A | input | signal | 3.14 |
| X | output | signal | - |
| VPWR | inout | power | - |
| VGND | inout | ground | - |
| VPB | inout | nwell | - |
| VNB | inout | substrate | - |

Characterised from the extracted R+C netlist (`lib/lib/`), at input slew 100 ps and load 10 fF; the kit's sky130_fd_sc_hd__clkbuf_4 from its own Liberty at the same point (its leakage is not a SPICE figure and is not comparable).

| corner | cell | rise delay ps | fall delay ps | rise tr ps | fall tr ps | input cap fF | leakage pW |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | es12t_clkbuf_x4 | 126.2 | 137.7 | 33.6 | 31.8 | 3.14 | 976.5 |
| tt_025C_1v80 | hd clkbuf_4 | 152.6 | 167.0 | 48.5 | 39.2 | 2.11 | 4.6 |
| ss_100C_1v60 | es12t_clkbuf_x4 | 194.8 | 213.2 | 54.1 | 51.0 | 3.21 | 663.1 |
| ss_100C_1v60 | hd clkbuf_4 | 255.1 | 268.3 | 81.6 | 67.6 | 2.12 | 6464.4 |
| ff_n40C_1v95 | es12t_clkbuf_x4 | 89.6 | 99.2 | 25.4 | 24.2 | 3.10 | 837.0 |
| ff_n40C_1v95 | hd clkbuf_4 | 106.8 | 123.4 | 36.0 | 29.0 | 2.14 | 15.8 |

![delay against load](img/es12t_clkbuf_x4_delay.png)

Verification: DRC in context (Magic drc(full), KLayout sky130A_mr.drc), LVS against `schematics/es12t_clkbuf_x4.cdl`; see `make` for the per-cell table.
