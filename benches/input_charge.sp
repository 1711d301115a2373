fitswing_ddcd_4 input charge: the charge that A draws from its source on each edge
* Not a signoff bench (it instantiates no receiver and no line); run it with
* fitswing sim benches/input_charge.sp --corner typ_1p20V_25C --netlist EXTRACTED_DDCD.

vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 5n 0 5.1n 1.2 15n 1.2 15.1n 0)
xdrv a x vdd vss fitswing_ddcd_4
cload x 0 1p

.control
tran 1p 25n
meas tran q_rise integ i(va) from=4.9n to=10n
meas tran q_fall integ i(va) from=14.9n to=20n
echo "complete = 1"
.endc
.end
