* es12t_inv_x2: static CMOS inverter, drive x2, written by hand from the circuit.
* 2 finger(s) in parallel: nfet W=0.84 (2x the 0.42 minimum, for Vt mismatch) and
* pfet W=1.68 (P/N 2.0 puts the switching point near VDD/2 with svt devices), L=0.15.
.subckt es12t_inv_x2 A Y VGND VNB VPB VPWR
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_inv_x2
