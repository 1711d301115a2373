A good RC transient for a post command that fails

vin in 0 pwl(0 0 1n 0 1.001n {vdd})
r1 in out 1k
c1 out 0 1p

.control
tran 10p 10n
meas tran settled find v(out) at=10n
echo "complete = 1"
.endc

.end
