fitswing_ddcd_4 input charge: what A draws from its source on each edge

* The ideal source reads the charge straight off its own current. X carries 1 pF, so that the inner
* nodes, whose overlap capacitance A also charges, move as they do on a long line.
vss vss 0 0
vdd vdd 0 {vdd}
va a 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
xdrv a x vdd vss fitswing_ddcd_4
cload x 0 1p

.control
tran 2p 25n
meas tran q_rise integ i(va) from=4.9n to=10n
meas tran q_fall integ i(va) from=14.9n to=20n
let supply = v(vdd)[0]
let rise = abs(q_rise)
let fall = abs(q_fall)
let larger = rise
if fall > rise
  let larger = fall
end
let a_cap = larger / supply * 1e15
echo "a_cap_ff = $&a_cap"
echo "complete = 1"
.endc
.end
