fitswing_ddcd_4 driving the pi3 line into fitswing_rxen_1

.lib cornerMOSlv.lib mos_tt
.param supply=1.20
.temp 25
.options num_threads=1

* OUTPUT PAIR
.param width_m1=2.96u fingers_m1=4 width_m8=4.48u fingers_m8=4 length=0.13u

* HELPERS
.param width_m2=0.30u length_m2=0.50u
.param width_m3=0.50u length_m3=0.13u
.param width_m4=0.74u length_m4=0.13u
.param width_m5=0.80u length_m5=0.13u
.param width_m6=0.80u length_m6=0.13u
.param width_m7=0.30u length_m7=0.50u
.param width_m9=0.30u length_m9=0.50u
.param width_m10=0.50u length_m10=0.13u
.param width_m11=1.12u length_m11=0.13u
.param width_m12=0.50u length_m12=0.13u
.param width_m13=0.50u length_m13=0.13u
.param width_m14=0.30u length_m14=0.13u

* LINE AND RECEIVER
.param line_c=1.7p line_r=2800
.param width_rx_n=0.74u width_rx_p=0.88u

.subckt fitswing_ddcd_4 a x vdd vss
xm1 x gn vss vss sg13_lv_nmos w={width_m1} l={length} ng={fingers_m1}
xm2 gn xn x vss sg13_lv_nmos w={width_m2} l={length_m2} ng=1
xm3 gn a vss vss sg13_lv_nmos w={width_m3} l={length_m3} ng=1
xm4 xn a vss vss sg13_lv_nmos w={width_m4} l={length_m4} ng=1
xm5 pn a vdd vdd sg13_lv_pmos w={width_m5} l={length_m5} ng=1
xm6 gn xn pn vdd sg13_lv_pmos w={width_m6} l={length_m6} ng=1
xm7 xn x vdd vdd sg13_lv_pmos w={width_m7} l={length_m7} ng=1
xm8 x gp vdd vdd sg13_lv_pmos w={width_m8} l={length} ng={fingers_m8}
xm9 gp xp x vdd sg13_lv_pmos w={width_m9} l={length_m9} ng=1
xm10 gp a vdd vdd sg13_lv_pmos w={width_m10} l={length_m10} ng=1
xm11 xp a vdd vdd sg13_lv_pmos w={width_m11} l={length_m11} ng=1
xm12 np a vss vss sg13_lv_nmos w={width_m12} l={length_m12} ng=1
xm13 gp xp np vss sg13_lv_nmos w={width_m13} l={length_m13} ng=1
xm14 xp x vss vss sg13_lv_nmos w={width_m14} l={length_m14} ng=1
.ends

.subckt fitswing_rxen_1 a en y vdd vss
xp_a y a vdd vdd sg13_lv_pmos w={width_rx_p} l={length} ng=1
xp_en y en vdd vdd sg13_lv_pmos w={width_rx_p} l={length} ng=1
xn_a y a stack vss sg13_lv_nmos w={width_rx_n} l={length} ng=1
xn_en stack en vss vss sg13_lv_nmos w={width_rx_n} l={length} ng=1
.ends

.subckt pi3 near far
c0 near 0 {line_c/6}
r1 near n1 {line_r/3}
c1 n1 0 {line_c/3}
r2 n1 n2 {line_r/3}
c2 n2 0 {line_c/3}
r3 n2 far {line_r/3}
c3 far 0 {line_c/6}
.ends

* SUPPLY
vdd vdd 0 {supply}
vss vss 0 0
ven en 0 {supply}

* Pattern 1 0 1 1 0 0 0 0 0 0 0 0 1 after 20 ns low
va a 0 dc 0 pwl(0 0 20n 0 20.1n {supply} 30n {supply} 30.1n 0 40n 0 40.1n {supply}
+ 60n {supply} 60.1n 0 140n 0 140.1n {supply})

xdriver a x vdd vss fitswing_ddcd_4
xline x far pi3
xreceiver far en y vdd vss fitswing_rxen_1
cload y 0 5f

.control
let supply = @vdd[dc]
let half = supply / 2
tran 5p 150n 0 10p

* Levels at the end of each bit
echo "result bit_end a x far y"
foreach stop 19.99n 29.99n 39.99n 49.99n 59.99n 69.99n 79.99n 89.99n 99.99n 109.99n 119.99n 129.99n 139.99n 149.99n
  meas tran level_a find v(a) at=$stop
  meas tran level_x find v(x) at=$stop
  meas tran level_far find v(far) at=$stop
  meas tran level_y find v(y) at=$stop
  echo "result $stop $&level_a $&level_x $&level_far $&level_y"
end

* Delay from A to Y at each edge
echo "result edge delay"
foreach start 20n 30n 40n 60n 140n
  meas tran delay trig v(a) val=$&half td=$start cross=1 targ v(y) val=$&half td=$start cross=1
  echo "result $start $&delay"
end

* Operating points
op
echo "result op a=0 x=$&v(x)"
alter va dc=$&supply
op
echo "result op a=$&supply x=$&v(x)"
.endc

.end
