RC line of 1 pF and 2800 ohm charged from the supply through a switch

.param vdd=1.2
.param line_c=1p line_r=2800 series_r=200

* SUPPLY AND SWITCH
* The switch conducts from 1 ns to 1.5 ns, which leaves the line about half way up once it has settled.
vsupply supply 0 {vdd}
vcontrol control 0 pwl(0 0 1n 0 1.01n 1 1.5n 1 1.51n 0)
sswitch supply feed control 0 ideal_switch
.model ideal_switch sw vt=0.5 vh=0 ron=1 roff=1e15
rseries feed near {series_r}

* LINE
* C/6, R/3, C/3, R/3, C/3, R/3, C/6
c0 near 0 {line_c/6}
r1 near n1 {line_r/3}
c1 n1 0 {line_c/3}
r2 n1 n2 {line_r/3}
c2 n2 0 {line_c/3}
r3 n2 far {line_r/3}
c3 far 0 {line_c/6}

.control
set filetype=binary
* uic: the line starts empty; an operating point would charge it through the open switch.
tran 10p 60n 0 50p uic
write energy_passive.raw v(supply) i(vsupply) v(near) v(n1) v(n2) v(far)
.endc

.end
