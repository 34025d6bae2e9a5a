* es12t_fill_x2: filler, 2 site(s); no devices, written by hand.
.subckt es12t_fill_x2 VGND VNB VPB VPWR
.ends es12t_fill_x2
