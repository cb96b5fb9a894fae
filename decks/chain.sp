* sileak chain deck: {{cell}} driven by {{driver}}, {{counts}}, {{cells}} cells,
* from {{netlist_kind}} netlists, which are included as they are.
* The reference paper's chain (II.C, Figure 3): one driver G1 per input of the DUT, fed by ideal sources
* ({{driver_states}}), drives the DUT and k-1 further copies of it, each in the DUT's state; each output
* of the DUT drives m copies of it by their first input, their outputs left open. The DUT has its own pg
* sources (vdut_*) and its leakage is the power they deliver; drivers and loads share the voth_* sources.
* Here: {{held}}.
* 0 V sources vam_in* and vam_out* carry the DUT's input and output currents (KCL at its pins).
{{grid}}{{netlists}}* device models {{model_lib}} section {{corner}}, include tree sha256 {{model_sha256}}
* run with sileak's .spiceinit, sha256 {{spiceinit_sha256}}
* DUT states {{states}} x temperatures {{temps}} C, every op at gmin 1e-18, then every op again at 1e-15
* for the op checks.
* gminsteps=0: gmin stepping walks gmin down to 1e-18 and gives up on a chain's stacks of off devices
* (nand3_1 A&B&C at 25 C, k 1, m 2, plain); source stepping, at the solve's gmin throughout, reaches the op.
* It leaves that gmin on every node for the ops after it, so every solve at 1e-18 comes before any at 1e-15.
*@@device-models
.option gmin=1e-18 abstol=1e-18 gminsteps=0
{{includes}}
{{sources}}
{{instances}}
.control
set numdgt=12
{{solves}}
.endc
.end
