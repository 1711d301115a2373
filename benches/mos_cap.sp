sg13_lv_nmos and sg13_lv_pmos as MOS capacitors: gate charge in strong inversion

* BENCH PARAMETERS
.param low=0.6

* SUPPLIES
vss vss 0 0
vdd vdd 0 {vdd}

* CAPACITORS
* Each gate ramps in 10 ns from |Vgs| = low to |Vgs| = vdd, with drain, source and bulk on their own rail.
vgate_n gate_n 0 pwl(0 {low} 10n {low} 20n {vdd} 30n {vdd})
vgate_p gate_p 0 pwl(0 {vdd - low} 10n {vdd - low} 20n 0 30n 0)
xmos_n vss gate_n vss vss sg13_lv_nmos w=0.74u l=2.7u ng=1
xmos_p vdd gate_p vdd vdd sg13_lv_pmos w=1.12u l=1.8u ng=1

.control
tran 10p 30n

* Gate tunnelling draws about 1 nA at 1.2 V, under 0.1 % of the charge over this window, so it is not taken out.
meas tran charge_n integ i(vgate_n) from=9.5n to=25n
meas tran charge_p integ i(vgate_p) from=9.5n to=25n
meas tran gate_n_start find v(gate_n) at=9.5n
meas tran gate_n_end find v(gate_n) at=25n
meas tran gate_p_start find v(gate_p) at=9.5n
meas tran gate_p_end find v(gate_p) at=25n

let cap_n = abs(charge_n / (gate_n_end - gate_n_start)) * 1e15
let cap_p = abs(charge_p / (gate_p_end - gate_p_start)) * 1e15
echo "mos_cap_n_ff = $&cap_n"
echo "mos_cap_p_ff = $&cap_p"
echo "complete = 1"
.endc
.end
