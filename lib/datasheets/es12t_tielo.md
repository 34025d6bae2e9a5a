# es12t_tielo

Tie-low: LO driven by an nfet, no gate on a rail.

**Function:** `LO = 1'b0`

**Size:** 3 sites, 1.38 x 4.08 um, 5.630 um^2 (SITE es12t).

![layout](img/es12t_tielo.png)

| pin | direction | use | capacitance (tt, fF) |
|---|---|---|---|
| LO | output | signal | - |
| VPWR | inout | power | - |
| VGND | inout | ground | - |
| VPB | inout | nwell | - |
| VNB | inout | substrate | - |

Checked on the extracted R+C netlist by the verification loop:

- ss: LO=0.041 V at 20 uA (drop 41 mV, limit 100); unloaded -0.000 V
- tt: LO=0.024 V at 20 uA (drop 24 mV, limit 100); unloaded -0.000 V

Nearest sky130_fd_sc_hd cell: sky130_fd_sc_hd__conb_1 (different row height; not interchangeable).

Verification: DRC in context (Magic drc(full), KLayout sky130A_mr.drc), LVS against `schematics/es12t_tielo.cdl`; see `make` for the per-cell table.
