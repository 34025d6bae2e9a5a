* edgeslice_12t: hand-written schematics of every cell, concatenated from schematics/ by `make`.
* Devices are the kit's sky130_fd_pr__nfet_01v8 / pfet_01v8, W and L in um.

* es12t_inv_x1: static CMOS inverter, drive x1, written by hand from the circuit.
* 1 finger(s) in parallel: nfet W=0.84 (2x the 0.42 minimum, for Vt mismatch) and
* pfet W=1.68 (P/N 2.0 puts the switching point near VDD/2 with svt devices), L=0.15.
.subckt es12t_inv_x1 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_inv_x1

* es12t_inv_x2: static CMOS inverter, drive x2, written by hand from the circuit.
* 2 finger(s) in parallel: nfet W=0.84 (2x the 0.42 minimum, for Vt mismatch) and
* pfet W=1.68 (P/N 2.0 puts the switching point near VDD/2 with svt devices), L=0.15.
.subckt es12t_inv_x2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_inv_x2

* es12t_inv_x4: static CMOS inverter, drive x4, written by hand from the circuit.
* 4 finger(s) in parallel: nfet W=0.84 (2x the 0.42 minimum, for Vt mismatch) and
* pfet W=1.68 (P/N 2.0 puts the switching point near VDD/2 with svt devices), L=0.15.
.subckt es12t_inv_x4 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_inv_x4

* es12t_clkbuf_x2: clock buffer X = A, two inverting stages, written by hand from the circuit.
* Stage 1: 1 finger(s), stage 2: 2 fingers (fan-out about 4 per stage).
* nfet W=0.64, pfet W=1.68 per finger, L=0.15: P/N 2.6 balances rise and fall at tt and ss.
.subckt es12t_clkbuf_x2 A X VGND VNB VPB VPWR
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_clkbuf_x2

* es12t_clkbuf_x4: clock buffer X = A, two inverting stages, written by hand from the circuit.
* Stage 1: 1 finger(s), stage 2: 4 fingers (fan-out about 4 per stage).
* nfet W=0.64, pfet W=1.68 per finger, L=0.15: P/N 2.6 balances rise and fall at tt and ss.
.subckt es12t_clkbuf_x4 A X VGND VNB VPB VPWR
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_clkbuf_x4

* es12t_clkbuf_x8: clock buffer X = A, two inverting stages, written by hand from the circuit.
* Stage 1: 2 finger(s), stage 2: 8 fingers (fan-out about 4 per stage).
* nfet W=0.64, pfet W=1.68 per finger, L=0.15: P/N 2.6 balances rise and fall at tt and ss.
.subckt es12t_clkbuf_x8 A X VGND VNB VPB VPWR
XMN1_0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1_0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN1_1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1_1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_0 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_0 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_6 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN2_7 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2_7 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_clkbuf_x8

* es12t_tiehi: tie-high, written by hand from the circuit.  HI is a pfet drain; the pfet's gate n1
* is held low by a diode-connected nfet, so no signal gate is tied straight to a rail.
* W 0.84 / 1.68 (unit widths): HI sources tens of uA with under 0.1 V drop.
.subckt es12t_tiehi HI VGND VNB VPB VPWR
XMN0 n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_tiehi

* es12t_tielo: tie-low, written by hand from the circuit.  LO is an nfet drain; the nfet's gate n1
* is held high by a diode-connected pfet, so no signal gate is tied straight to a rail.
.subckt es12t_tielo LO VGND VNB VPB VPWR
XMN0 LO n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 n1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_tielo

* es12t_tap: well and substrate tie cell, written by hand. No devices: the p-tap ties the
* substrate (VNB) to VGND and the n-tap ties the nwell (VPB) to VPWR.
.subckt es12t_tap VGND VPWR
.ends es12t_tap

* es12t_fill_x1: filler, 1 site(s); no devices, written by hand.
.subckt es12t_fill_x1 VGND VNB VPB VPWR
.ends es12t_fill_x1

* es12t_fill_x2: filler, 2 site(s); no devices, written by hand.
.subckt es12t_fill_x2 VGND VNB VPB VPWR
.ends es12t_fill_x2

* es12t_fill_x4: filler, 4 site(s); no devices, written by hand.
.subckt es12t_fill_x4 VGND VNB VPB VPWR
.ends es12t_fill_x4

* es12t_decap_x4: cross-coupled decoupling capacitor, 1 finger pair(s), written by hand from the circuit.
* nfet gates are n_hi, held high by the pfets; pfet gates are n_lo, held low by the nfets:
* no gate on a rail, and a gate-oxide defect draws current only through an on device.
* L=0.61 fills the 2-site contact pitch; pfet W=1.26 leaves room for two gate-contact rows.
.subckt es12t_decap_x4 VGND VNB VPB VPWR
XMN0 n_lo n_hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.61
XMP0 n_hi n_lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.61
.ends es12t_decap_x4

* es12t_decap_x8: cross-coupled decoupling capacitor, 3 finger pair(s), written by hand from the circuit.
* nfet gates are n_hi, held high by the pfets; pfet gates are n_lo, held low by the nfets:
* no gate on a rail, and a gate-oxide defect draws current only through an on device.
* L=0.61 fills the 2-site contact pitch; pfet W=1.26 leaves room for two gate-contact rows.
.subckt es12t_decap_x8 VGND VNB VPB VPWR
XMN0 n_lo n_hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.61
XMP0 n_hi n_lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.61
XMN1 n_lo n_hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.61
XMP1 n_hi n_lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.61
XMN2 n_lo n_hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.61
XMP2 n_hi n_lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.61
.ends es12t_decap_x8
