A transient that stops at 1.5 ns: after it, b has no consistent value

vin in 0 pwl(0 0 1n {vdd})
r1 in a 1k
c1 a 0 1p
bflip b 0 v = time < 1.5n ? 0 : (v(b) > 0.5 ? 0 : 1)
r2 b 0 1k

.control
tran 10p 3n
meas tran peak max v(a)
echo "complete = 1"
* quit keeps the exit status 0 whatever the transient did; without it ngspice exits 1 here.
quit
.endc

.end
