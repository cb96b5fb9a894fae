.subckt inv_r Y VGND A VPWR
R0 VPWR Y 1g
R1 Y VGND 3g
.ends
