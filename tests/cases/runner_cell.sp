fitswing_rxen_1 trip point with EN high, from the netlist given with --netlist

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 0
ven en 0 {vdd}

xreceiver a en y vdd vss fitswing_rxen_1

.control
let supply = @vdd[dc]
dc va 0 $&supply 1m
let difference = v(y) - v(a)
meas dc trip when difference=0
echo "complete = 1"
.endc

.end
