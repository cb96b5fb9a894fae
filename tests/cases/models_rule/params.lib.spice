* Corner parameters, one section a corner.

.lib corner_tt
* one card, three names; unused_shift is used by no device
.param vth_shift = 0.0 tox_ratio = {1.0 + vth_shift}
+ unused_shift = 5
.param sw_unused = 3 $ an inline comment that names sw_hidden
.endl corner_tt

.lib corner_ss
.param vth_shift = 0.05 tox_ratio = {1.02 + vth_shift} unused_shift = 6
.endl corner_ss
