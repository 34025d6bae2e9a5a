* es12t_fill_x1: filler, 1 site(s); no devices, written by hand.
.subckt es12t_fill_x1 VGND VNB VPB VPWR
.ends es12t_fill_x1
