* es12t_tap: well and substrate tie cell, written by hand. No devices: the p-tap ties the
* substrate (VNB) to VGND and the n-tap ties the nwell (VPB) to VPWR.
.subckt es12t_tap VGND VPWR
.ends es12t_tap
