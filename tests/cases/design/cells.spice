* Two cells for the whole-netlist deck's own cases, their ports in another order than the Liberty's pins.
* Resistors stand in for the devices: the leakage of each is a hand calculation.
.subckt inv_r Y VGND A VPWR
R0 VPWR Y 1g
R1 Y VGND 3g
.ends
.subckt nand_r VPWR B A Y VGND
R0 VPWR Y 2g
R1 Y VGND 2g
.ends
