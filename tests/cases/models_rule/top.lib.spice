* The rule's test tree: a model library of two sections, written for the derived-models tests.
* tt: the corner parameters from a nested .lib, the devices from a subfolder.

.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.lib params.lib.spice corner_tt
.include "devices/fets.spice"
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.lib params.lib.spice corner_tt
.include "devices/fets.spice"
.endl tt_mm
