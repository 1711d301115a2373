fitswing_rxen_1 trip point, EN high

.lib cornerMOSlv.lib mos_tt
.param supply=1.20
.temp 25
.options num_threads=1

.param width_n=0.74u width_p=0.88u length=0.13u

.subckt fitswing_rxen_1 a en y vdd vss
xp_a y a vdd vdd sg13_lv_pmos w={width_p} l={length} ng=1
xp_en y en vdd vdd sg13_lv_pmos w={width_p} l={length} ng=1
xn_a y a stack vss sg13_lv_nmos w={width_n} l={length} ng=1
xn_en stack en vss vss sg13_lv_nmos w={width_n} l={length} ng=1
.ends

* SUPPLY AND INPUTS
vdd vdd 0 {supply}
vss vss 0 0
va a 0 0
ven en 0 {supply}

xreceiver a en y vdd vss fitswing_rxen_1

.control
let supply = @vdd[dc]
dc va 0 $&supply 1m

* Trip and unity-gain points
let difference = v(y) - v(a)
let gain = deriv(v(y))
meas dc trip when difference=0
meas dc vil when gain=-1 cross=1
meas dc vih when gain=-1 cross=2
echo "result supply=$&supply trip=$&trip vil=$&vil vih=$&vih"
.endc

.end
