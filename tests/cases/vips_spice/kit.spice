* two cells of the kit's form
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nor4b_1 A D_N VGND VNB
+ VPB VPWR Y
.ends
