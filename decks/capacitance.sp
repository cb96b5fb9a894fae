* sileak capacitance deck: {{cell}} from {{netlist_kind}} netlist
* netlist {{netlist_name}} sha256 {{netlist_sha256}}
* device models {{model_lib}} section {{corner}}, include tree sha256 {{model_sha256}}
* run with sileak's .spiceinit, sha256 {{spiceinit_sha256}}
* Charge over swing: one instance per input pin, that pin ramped 0 -> vdd -> 0 in {{ramp}} s, the
* other inputs at a state in which the pin sets the output, the output unloaded; and one instance per
* three-state output, its driver off, the output ramped the same way. The pin source's current is
* integrated over each edge: C = Q / vdd, rise and fall apart.
*@@device-models
{{preamble}}
{{subckt}}
{{body}}
.control
set numdgt=12
{{solves}}
.endc
.end
