* Written for the tests: three small cells whose pin capacitance depends on the side state. Each load is
* the gate of a 1 um x 1 um FET whose source and drain sit on another input. The gate adds its channel's
* capacitance only while the channel can invert: for an nfet with that input low, for a pfet with it high.
* w and l in um: the sky130 models set .option scale=1e-6.

* Z three-state (three_state EN_B), disabled at A low and at A high; the larger with A low
.subckt tri_gate_n A EN_B VGND VNB VPB VPWR Z
X1 A Z A VNB sky130_fd_pr__nfet_01v8 w=1 l=1
C1 A VGND 1f
C2 EN_B VGND 1f
C3 Z VGND 1f
.ends

* as tri_gate_n, the larger with A high
.subckt tri_gate_p A EN_B VGND VNB VPB VPWR Z
X1 A Z A VPB sky130_fd_pr__pfet_01v8 w=1 l=1
C1 A VGND 1f
C2 EN_B VGND 1f
C3 Z VGND 1f
.ends

* Y = A^B: each input moves Y in both states of the other. A's load is larger with B low, B's with A high.
* The resistor gives the unloaded output a DC path.
.subckt xor_gate_loads A B VGND VNB VPB VPWR Y
X1 B A B VNB sky130_fd_pr__nfet_01v8 w=1 l=1
X2 A B A VPB sky130_fd_pr__pfet_01v8 w=1 l=1
R1 A Y 1e6
.ends
