* sileak check deck (direct): {{cell}} from {{netlist_kind}} netlist, shares nothing with char's
* instrumented deck beyond the netlist file, which is included as it is (no stage split, no ammeters).
* netlist {{netlist_name}} sha256 {{netlist_sha256}}, copied into the run folder as {{netlist_copy}}
* device models {{model_lib}} section {{corner}}, include tree sha256 {{model_sha256}}
* run with sileak's .spiceinit, sha256 {{spiceinit_sha256}}
* {{state_count}} input states x temperatures {{temps}} C; each op at gmin 1e-18, again at 1e-15 for the
* op checks. The leakage of a state is the power delivered by all sources; a disabled three-state output
* is held by an ideal source at 0 and at vdd in turn (a second instance), the holder counted (DR2).
*@@device-models
.option gmin=1e-18 abstol=1e-18
.include {{netlist_copy}}
{{sources}}
{{instances}}
.control
set numdgt=12
{{solves}}
.endc
.end
