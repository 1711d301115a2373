sg13_lv_nmos and sg13_lv_pmos thresholds at W = 1 um, L = 0.13 um

* BENCH PARAMETERS
.param vds=50m

* SUPPLIES
vss vss 0 0
vdd vdd 0 {vdd}
vsweep sweep 0 0

* DEVICES
* Both gates see |Vgs| = v(sweep): the PMOS gate hangs that far below vdd.
vnmos_drain nmos_drain 0 {vds}
xnmos nmos_drain sweep vss vss sg13_lv_nmos w=1u l=0.13u ng=1
epmos_gate pmos_gate 0 vdd sweep 1
vpmos_drain pmos_drain 0 {vdd - vds}
xpmos pmos_drain pmos_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* PARAMETER PROBES
vp_vds p_vds 0 {vds}

.control
set filetype=binary
let supply = @vdd[dc]
dc vsweep 0 $&supply 1m
write thresholds_dc.raw v(sweep) i(vnmos_drain) i(vpmos_drain) v(p_vds) v(vdd)

* Second reading of the 100 nA thresholds, by ngspice's own interpolation
meas dc vtn_sim_v when i(vnmos_drain)=-100n cross=1
meas dc vtp_sim_v when i(vpmos_drain)=100n cross=1
.endc

.end
