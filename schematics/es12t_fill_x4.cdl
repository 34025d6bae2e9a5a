* es12t_fill_x4: filler, 4 site(s); no devices, written by hand.
.subckt es12t_fill_x4 VGND VNB VPB VPWR
.ends es12t_fill_x4
