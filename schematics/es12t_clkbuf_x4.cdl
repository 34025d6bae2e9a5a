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
