Error budget of an RC step, a title that ngspice repeats in its log

vin in 0 pwl(0 0 1n 0 1.001n {vdd})
r1 in out 1k
c1 out 0 1p

.control
tran 1n 4n
* The option listing holds the heading "Truncation error correction:".
option
print v(out)
meas tran settled find v(out) at=4n
echo "complete = 1"
.endc

.end
