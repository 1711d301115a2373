fitswing_rxen_1 transfer curve, trip point, idle and crowbar currents

* SUPPLIES
* Each measured copy has a supply of its own, so that its current can be read apart.
vss vss 0 0
vdd vdd 0 {vdd}
vsweep_dd vsweep_dd 0 {vdd}
vidle_low vidle_low 0 {vdd}
vidle_half vidle_half 0 {vdd}
vidle_high vidle_high 0 {vdd}

* INPUTS
ven en 0 {vdd}
voff off 0 0
vhalf half 0 {vdd/2}
vsweep sweep 0 0

* ENABLED COPY
* Transfer curve: input swept from 0 to vdd. The trip point is where its output falls through vdd/2,
* and the crowbar current is its supply current there.
xsweep sweep en ysweep vsweep_dd vss fitswing_rxen_1

* DISABLED COPIES
* A low-swing line can rest anywhere, so the idle current is read with A low, at half supply and high.
xidle_low vss off idle_low vidle_low vss fitswing_rxen_1
xidle_half half off idle_half vidle_half vss fitswing_rxen_1
xidle_high vdd off idle_high vidle_high vss fitswing_rxen_1

.control
set filetype=binary
let supply = @vdd[dc]
dc vsweep 0 $&supply 0.25m
write rx_dc.raw v(sweep) v(ysweep) v(half) v(vdd) i(vsweep_dd) i(vidle_low) i(vidle_half) i(vidle_high)
.endc

.end
