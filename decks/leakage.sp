* sileak leakage deck (instrumented): {{cell}} from {{netlist_kind}} netlist
* netlist {{netlist_name}} sha256 {{netlist_sha256}}
* device models {{model_lib}} section {{corner}}, include tree sha256 {{model_sha256}}
* run with sileak's .spiceinit, sha256 {{spiceinit_sha256}}
* {{state_count}} input states x temperatures {{temps}} C x gmin 1e-18 and 1e-15
* Each channel-connected stage reaches the rails through its own 0 V-referenced sources, so each
* stage's current is read directly; the leakage of a state is the power delivered by all sources.
*@@device-models
.option gmin=1e-18 abstol=1e-18
{{preamble}}
{{subckt}}
* supplies: the cell's pg pins (as the kit's voltage_map says), one source per stage and rail
{{supplies}}
* one source per input; its DC value is altered per state
{{inputs}}
{{instance}}
.control
set numdgt=12
{{solves}}
.endc
.end
