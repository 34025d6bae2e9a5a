* es12t_tielo: tie-low, written by hand from the circuit.  LO is an nfet drain; the nfet's gate n1
* is held high by a diode-connected pfet, so no signal gate is tied straight to a rail.
.subckt es12t_tielo LO VGND VNB VPB VPWR
XMN0 LO n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP0 n1 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends es12t_tielo
