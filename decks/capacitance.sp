* sileak capacitance deck: {{cell}} from {{netlist_kind}} netlist
* netlist {{netlist_name}} sha256 {{netlist_sha256}}
* device models {{model_lib}} section {{corner}}, include tree sha256 {{model_sha256}}
* run with sileak's .spiceinit, sha256 {{spiceinit_sha256}}
* Charge over swing: the pin ramped 0 -> vdd -> 0 in {{ramp}} s, the output unloaded, one instance per
* input pin and side state in which the pin moves an output, and one per three-state output and state
* with its driver off. The pin source's current is integrated over each edge: C = Q / vdd, rise and fall
* apart.
*@@device-models
{{preamble}}
{{subckt}}
{{body}}
.control
set numdgt=12
{{solves}}
.endc
.end
