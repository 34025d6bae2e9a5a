# Changelog

## 0.1 (in progress)

- Rule table `rules/sky130.yaml`: every layout value with its kit rule, kit value, source and reason;
  the loader refuses off-grid, below-minimum and uncited values.
- gdstk primitives (fingered nfet_01v8 / pfet_01v8, contacts, poly contacts with npc, via stacks,
  taps, pins, outline) and the 12-track template: SITE es12t 0.46 x 4.08 um, 0.48 um met1 rails,
  nwell at 1.84 um, implant bands past the row edge, pins on li1 on the track grid.
- Cells: inverters x1/x2/x4, clock buffers x2/x4/x8, tiehi/tielo, tap, fill x1/x2/x4, decap x4/x8,
  TG latches (latp, latn) and the TG master-slave flip-flop (column generator `cellgen.py`).
- Verification loop per cell: Magic drc(full) and sky130A_mr.drc in context and on an abutment
  array (rows mirrored about x, cells about y, taps at the table's pitch), Magic extraction, netgen
  LVS against hand-written CDL, ngspice on the extracted R+C netlist at tt and ss, KLayout XOR
  against every sky130_fd_sc_hd cell; damage tests for each check.
- Views: CDL, Verilog with specify, LEF from Magic with a pin-shape check, site LEF, Liberty at
  tt/ss/ff from our own ngspice characterisation, datasheets, vs-kit report.
- OpenROAD platform derived from sky130hd and a routed block using every cell, DRC/LVS clean.
- Test scoreboard: each cell with each check (DRC, LVS, simulation, XOR, Liberty re-simulation,
  model against SPICE), the library-wide view and block checks, and each damage caught or missed.
- Characterisation benchmark figures in the README; decap datasheets say that gate leakage is not modelled.
