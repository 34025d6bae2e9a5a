# es_block on the edgeslice12t platform (derived from ORFS sky130hd)

Written by `make block` (edgeslice/flow/block.py); the picture is `es_block.png`.

**Verdict: PASS**

| figure | value |
|---|---|
| die | 43.24 x 40.80 um (1764 um^2) |
| core | 34.96 x 32.64 um, 8 rows of 76 sites (es12t 0.46 x 4.08) |
| cell area (incl. taps, excl. fill) | 531.0 um^2 |
| utilisation (OpenROAD, before fill) | 47.0 % |
| taps | tapcell -distance 13.8: max tap-to-tap 27.6 um (latchup.tap_pitch 27.6), row end to tap 0.0 um |
| detailed-router violations | 0 |
| Magic DRC, drc(full), merged GDS | 0 |
| KLayout DRC, sky130A_mr.drc feol+beol+offgrid | 0 |
| LVS, netgen: Magic extraction vs OpenROAD write_cdl + edgeslice_12t.cdl | match |
| clock / CTS | clock clk, CTS with es12t_clkbuf_x2 es12t_clkbuf_x4 es12t_clkbuf_x8 |
| gate-level simulation (plain) | pass: 920 checks passed |
| gate-level simulation (power_pins) | pass: 920 checks passed |
| same netlist through ORFS's Makefile on the platform | 6_final.gds; Magic DRC 0, KLayout DRC 0; logic cells after ORFS's resizer: clkbuf_x2 30, inv_x1 8, inv_x2 4, inv_x4 4, latn_x1 1, latp_x1 1, tgff_x1 1, tiehi 1, tielo 1 |

Cells used:

| cell | count |
|---|---|
| es12t_clkbuf_x2 | 4 |
| es12t_clkbuf_x4 | 4 |
| es12t_clkbuf_x8 | 4 |
| es12t_decap_x4 | 15 |
| es12t_decap_x8 | 26 |
| es12t_fill_x1 | 17 |
| es12t_fill_x2 | 18 |
| es12t_fill_x4 | 1 |
| es12t_inv_x1 | 8 |
| es12t_inv_x2 | 4 |
| es12t_inv_x4 | 4 |
| es12t_latn_x1 | 1 |
| es12t_latp_x1 | 1 |
| es12t_tap | 26 |
| es12t_tgff_x1 | 1 |
| es12t_tiehi | 1 |
| es12t_tielo | 1 |

Timing (OpenSTA, extracted SPEF from OpenRCX, input slew 0.1 ns, output load 5 fF):

| corner | setup WNS ns | hold WNS ns |
|---|---|---|
| tt | 5.787 | 2.147 |
| ss | 5.653 | 2.241 |
| output | tt max / min ns | ss max / min ns |
|---|---|---|
| q_ff | 0.344 / 0.311 | 0.603 / 0.538 |
| q_lat_n | 0.284 / 0.249 | 0.495 / 0.426 |
| q_lat_p | 0.256 / 0.251 | 0.455 / 0.433 |
| y[0] | 2.091 / 2.075 | 2.123 / 2.108 |
| y[1] | 2.117 / 2.104 | 2.166 / 2.149 |
| y[2] | 2.212 / 2.196 | 2.344 / 2.317 |
| y[3] | 2.184 / 2.176 | 2.278 / 2.277 |
| y[4] | 2.081 / 2.068 | 2.109 / 2.097 |
| y[5] | 2.117 / 2.105 | 2.164 / 2.150 |
| y[6] | 2.213 / 2.197 | 2.347 / 2.319 |
| y[7] | 2.184 / 2.177 | 2.281 / 2.278 |
| y[8] | 2.078 / 2.065 | 2.103 / 2.093 |
| y[9] | 2.113 / 2.100 | 2.158 / 2.143 |
| y[10] | 2.210 / 2.194 | 2.342 / 2.315 |
| y[11] | 2.194 / 2.185 | 2.295 / 2.291 |
| y[12] | 2.080 / 2.067 | 2.106 / 2.095 |
| y[13] | 2.116 / 2.104 | 2.164 / 2.148 |
| y[14] | 2.210 / 2.194 | 2.342 / 2.315 |
| y[15] | 2.188 / 2.180 | 2.284 / 2.283 |
