* Test case for edgeslice.sequential (tests/test_liberty.py): a positive-edge master-slave
* D flip-flop of transmission gates and inverters, written by hand with the kit's devices
* (W, L in um as in our extracted netlists).  Not a library cell.
.subckt tgdff_inv A Y VPWR VGND
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
* transmission gate A <-> B, on when EN = 1 (ENB = 0)
.subckt tgdff_tg A B EN ENB VPWR VGND
XN A EN B VGND sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XP A ENB B VPWR sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
.subckt tg_dff VGND VPWR VPB VNB CLK D Q
Xc1 CLK CKB VPWR VGND tgdff_inv
Xc2 CKB CKI VPWR VGND tgdff_inv
* master: transparent while CLK = 0
Xm1 D M1 CKB CKI VPWR VGND tgdff_tg
Xm2 M1 M2 VPWR VGND tgdff_inv
Xm3 M2 MF VPWR VGND tgdff_inv
Xm4 MF M1 CKI CKB VPWR VGND tgdff_tg
* slave: transparent while CLK = 1
Xs1 M2 S1 CKI CKB VPWR VGND tgdff_tg
Xs2 S1 S2 VPWR VGND tgdff_inv
Xs3 S2 SF VPWR VGND tgdff_inv
Xs4 SF S1 CKB CKI VPWR VGND tgdff_tg
Xq S1 Q VPWR VGND tgdff_inv
.ends
