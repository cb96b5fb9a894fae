* sileak whole-netlist deck from the {{netlist_kind}} netlist
* design {{design}}: {{instance_count}} instances, {{kind_count}} cell kinds
{{netlists}}* device models {{model_lib}} section {{corner}}, include tree sha256 {{model_sha256}}
* run with sileak's .spiceinit, sha256 {{spiceinit_sha256}}
* Instance xK is the design's Kth, with its subckt's port order and its pg pins on the shared rails. Each
* primary input and each constant net is driven by an ideal source, and the primary outputs are left open.
* The design's leakage is the power delivered by all sources.
* {{vector_count}} vectors x temperatures {{temps}} C, every op at gmin 1e-18, then every op again at 1e-15.
* A solve that needed source stepping leaves its gmin on every node for the ops after it, so every solve
* at 1e-18 comes before any at 1e-15.
*@@device-models
.option gmin=1e-18 abstol=1e-18
{{includes}}
{{sources}}
{{instances}}
.control
set numdgt=12
echo @@clock load
rusage totalcputime
{{solves}}
echo @@memory
rusage space
.endc
.end
