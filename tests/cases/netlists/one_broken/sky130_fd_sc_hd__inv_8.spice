* inv_8 ports with an nfet 0.01 um long, shorter than every bin of the kit's models: ngspice must fail on
* it ("could not find a valid modelname"), and char with it.
.subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=10000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
