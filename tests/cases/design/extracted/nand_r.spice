.subckt nand_r VPWR B A Y VGND
R0 VPWR Y 2g
R1 Y VGND 2g
.ends
