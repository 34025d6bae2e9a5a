# es_block on the edgeslice12t platform (derived from ORFS sky130hd)

Written by `make block` (edgeslice/flow.py); the picture is `es_block.png`.

**Verdict: PASS**

| figure | value |
|---|---|
| die | 38.18 x 40.80 um (1558 um^2) |
| core | 29.90 x 32.64 um, 8 rows of 65 sites (es12t 0.46 x 4.08) |
| cell area (incl. taps, excl. fill) | 405.0 um^2 |
| utilisation (OpenROAD, before fill) | 42.0 % |
| taps | tapcell -distance 13.8: max tap-to-tap 27.6 um (latchup.tap_pitch 27.6), row end to tap 0.0 um |
| detailed-router violations | 0 |
| Magic DRC, drc(full), merged GDS | 0 |
| KLayout DRC, sky130A_mr.drc feol+beol+offgrid | 0 |
| LVS, netgen: Magic extraction vs OpenROAD write_cdl + edgeslice_12t.cdl | match |
| clock / CTS | no clock (no sequential cell yet): CTS skipped |
| gate-level simulation (plain) | pass: 864 checks passed |
| gate-level simulation (power_pins) | pass: 864 checks passed |
| same netlist through ORFS's Makefile on the platform | 6_final.gds in 29.2 s; Magic DRC 0, KLayout DRC 0; logic cells after ORFS's resizer: clkbuf_x2 24, inv_x1 8, inv_x2 4, inv_x4 4, tiehi 1, tielo 1 |

Cells used:

| cell | count |
|---|---|
| es12t_clkbuf_x2 | 4 |
| es12t_clkbuf_x4 | 4 |
| es12t_clkbuf_x8 | 4 |
| es12t_decap_x4 | 13 |
| es12t_decap_x8 | 24 |
| es12t_fill_x1 | 24 |
| es12t_fill_x2 | 16 |
| es12t_fill_x4 | 1 |
| es12t_inv_x1 | 8 |
| es12t_inv_x2 | 4 |
| es12t_inv_x4 | 4 |
| es12t_tap | 26 |
| es12t_tiehi | 1 |
| es12t_tielo | 1 |

Timing (OpenSTA, extracted SPEF from OpenRCX, input slew 0.1 ns, output load 5 fF):

No sequential cell yet: setup and hold apply once flip-flops or latches exist; the
combinational input-to-output delays (max / min over the edges):

| output | tt max / min ns | ss max / min ns |
|---|---|---|
| y[0] | 0.090 / 0.075 | 0.122 / 0.108 |
| y[1] | 0.113 / 0.101 | 0.158 / 0.145 |
| y[2] | 0.208 / 0.192 | 0.339 / 0.312 |
| y[3] | 0.185 / 0.177 | 0.280 / 0.280 |
| y[4] | 0.084 / 0.070 | 0.112 / 0.100 |
| y[5] | 0.114 / 0.101 | 0.159 / 0.145 |
| y[6] | 0.206 / 0.190 | 0.335 / 0.308 |
| y[7] | 0.181 / 0.174 | 0.275 / 0.273 |
| y[8] | 0.083 / 0.069 | 0.111 / 0.099 |
| y[9] | 0.113 / 0.100 | 0.158 / 0.143 |
| y[10] | 0.203 / 0.187 | 0.331 / 0.304 |
| y[11] | 0.191 / 0.182 | 0.289 / 0.287 |
| y[12] | 0.082 / 0.068 | 0.109 / 0.097 |
| y[13] | 0.114 / 0.101 | 0.159 / 0.145 |
| y[14] | 0.209 / 0.193 | 0.340 / 0.313 |
| y[15] | 0.191 / 0.182 | 0.290 / 0.287 |

Run time (s): platform 0.0, openroad 5.9, merge 1.7, magic_drc 1.1, klayout_drc 3.2, lvs 0.5, sta 0.0, sim 0.0, orfs 33.2, png 1.6, total 47.4
