* es12t_tiehi: tie-high, written by hand from the circuit.  HI is a pfet drain; the pfet's gate n1
* is held low by a diode-connected nfet, so no signal gate is tied straight to a rail.
* W 0.84 / 1.68 (unit widths): HI sources tens of uA with under 0.1 V drop.
.subckt es12t_tiehi HI VGND VNB VPB VPWR
XMN0 n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_tiehi
