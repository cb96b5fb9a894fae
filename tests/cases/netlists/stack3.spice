* Written for the tests: a three-high nfet stack and a three-high pfet stack that meet at the inner net m,
* which an nfet and a pfet share, and an inverter from m to Y.
* w and l in um: the sky130 models set .option scale=1e-6.
.subckt sileak_stack3 A B C VGND VNB VPB VPWR Y
XN1 m A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 n1 B n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 m A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP2 p1 B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XP3 p2 C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XN4 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP4 Y m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
