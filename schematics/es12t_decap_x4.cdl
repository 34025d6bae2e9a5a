* es12t_decap_x4: cross-coupled decoupling capacitor, 1 finger pair(s), written by hand from the circuit.
* nfet gates are n_hi, held high by the pfets; pfet gates are n_lo, held low by the nfets:
* no gate on a rail, and a gate-oxide defect draws current only through an on device.
* L=0.61 fills the 2-site contact pitch; pfet W=1.26 leaves room for two gate-contact rows.
.subckt es12t_decap_x4 VGND VNB VPB VPWR
XMN0 n_lo n_hi VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.61
XMP0 n_hi n_lo VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.61
.ends es12t_decap_x4
