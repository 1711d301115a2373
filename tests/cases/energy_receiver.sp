fitswing_rxen_1 supply current with A held at half the supply and EN high

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/cells/fitswing_rxen_1.spice
.param vdd=1.2
.temp 25
.options num_threads=1

* SUPPLIES AND INPUTS
vrx vrx 0 {vdd}
vss vss 0 0
va a 0 {vdd/2}
ven en 0 {vdd}

xreceiver a en y vrx vss fitswing_rxen_1
cy y 0 5f

.control
set filetype=binary
op
print i(vrx)
tran 50p 20n
write energy_receiver.raw v(vrx) i(vrx)
.endc

.end
