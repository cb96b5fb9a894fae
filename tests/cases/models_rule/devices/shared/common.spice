* Shared parameters, included from devices/fets.spice by a path relative to that file.
.param common_k = 1.0
.param unused_common = 2 ; common_k = 7
