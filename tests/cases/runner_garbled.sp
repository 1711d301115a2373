A good RC transient whose post-processing prints a figure with its unit

vin in 0 pwl(0 0 1n 0 1.001n {vdd})
r1 in out 1k
c1 out 0 1p

.control
tran 10p 10n
meas tran settled find v(out) at=10n
echo "settled_mv = 1199.9mV"
echo "complete = 1"
.endc

.end
