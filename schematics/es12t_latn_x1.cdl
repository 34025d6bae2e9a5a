* es12t_latn_x1: transmission-gate D latch, transparent while GATE_N is low; written by hand.
* Contention-free: the storage loop is closed by a clocked inverter that is off whenever the
* transmission gate is on, so no node is ever fought over and there is no ratioed keeper.
* Local clock: ckn = ~GATE_N, ckp = ~ckn.  D is buffered (db = ~D) so the input is a gate, not a
* diffusion; Q = ~m is buffered so a load on Q never disturbs the stored node.
* Sizes (W um, L 0.15): nfet 0.64 (1.5x minimum, for Vt mismatch), pfet 1.20 (P/N 1.9).
.subckt es12t_latn_x1 D GATE_N Q VGND VNB VPB VPWR
XMN0 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 db D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN1 ckn GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 ckn GATE_N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN2 ckp ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP2 ckp ckn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
* transmission gate db -> m, on while GATE_N is low
XMN3 m ckn db VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP3 m ckp db VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN4 mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP4 mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
* clocked feedback inverter mb -> m, on while GATE_N is high
XMN5 m mb sn VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN6 sn ckp VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP5 m mb sp VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMP6 sp ckn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
XMN7 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP7 Q m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.2 l=0.15
.ends es12t_latn_x1
