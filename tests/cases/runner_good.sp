RC step into a 1 pF load, at the corner's supply

.param vdd=1.0
.param rload=1k

.include $ROOT/tests/cases/runner_load.sp

vin in 0 pwl(0 0 1n 0 1.001n {vdd})
r1 in out {rload}
xload out runner_load
btemperature sensed 0 v = temper

.control
tran 10p 10n
meas tran settled find v(out) at=10n
meas tran temperature find v(sensed) at=5n
meas tran delay trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
echo "complete = 1"
.endc

.end
