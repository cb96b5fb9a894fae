* Devices of the test tree. Sizes are in um: .option scale=1.0u.
.option scale=1.0u
.include shared/common.spice

* fet_n holds its own .param and its own binned family nch: four bins
.subckt fet_n d g s b
.param l=1 w=1 nf=1 dv={vth_shift*2+MC_MM_SWITCH*0.01}
M1 d g s b nch l={l} w={w} nf={nf}
.model nch.1 nmos level=54 version=4.5 lmin=1e-7 lmax=1e-6 wmin=4e-7 wmax=1e-6 vth0={0.40+dv} toxe={4e-9*tox_ratio}
.model nch.2 nmos level=54 version=4.5 lmin=1e-7 lmax=1e-6 wmin=1e-6 wmax=4e-6 vth0={0.45+dv} toxe={4e-9*tox_ratio}
.model nch.3 nmos level=54 version=4.5 lmin=1e-6 lmax=2e-6 wmin=4e-7 wmax=4e-6 vth0={0.50+dv} toxe={4e-9*tox_ratio}
.model nch.4 nmos level=54 version=4.5 lmin=2e-6 lmax=1e-5 wmin=4e-7 wmax=4e-6 vth0={0.55+dv} toxe={4e-9*tox_ratio}
.ends fet_n

* fet_p lengthens its device: its MOSFET line gives l + lext
.subckt fet_p d g s b l=1 w=1
.param lext=0.05
M1 d g s b pch l={l+lext} w={w}
.model pch.1 pmos level=54 version=4.5 lmin=1e-7 lmax=5.2e-7 wmin=4e-7 wmax=4e-6 vth0={-0.40-common_k*0.01}
.model pch.2 pmos level=54 version=4.5 lmin=5.2e-7 lmax=1e-5 wmin=4e-7 wmax=4e-6 vth0={-0.45-common_k*0.01}
.ends fet_p

* fet_lvt's family lies outside it, so every card of it is kept
.subckt fet_lvt d g s b l=1 w=1
M1 d g s b nlvt l={l} w={w}
.ends fet_lvt
.model nlvt nmos level=54 version=4.5 vth0=0.30
.model nlvt.1 nmos level=54 version=4.5 lmin=1e-7 lmax=1e-6 wmin=4e-7 wmax=4e-6 vth0=0.31
.model nlvt.2 nmos level=54 version=4.5 lmin=1e-6 lmax=1e-5 wmin=4e-7 wmax=4e-6 vth0=0.32

* used by no device
.subckt fet_unused d g s b
M1 d g s b pwide l=1 w=1
.ends fet_unused
.model pwide.1 pmos level=54 version=4.5 lmin=1e-7 lmax=1e-5 wmin=4e-7 wmax=4e-6
.model dx d is=1e-15
