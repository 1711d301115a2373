Link bench with ideal sources in place of the driver, the line and the receiver

* BENCH PARAMETERS
.param vdd=1.2
.param line_um=-1
.param load_ff=50
.param couple_af_um=49.5
.param rx_offset_v=0.03
.param bit=10n edge=100p
.param prefix_bits=5 pattern_bits=18
.param wire_c=1.7p far_c=0

* CHOSEN LINK
* Far-end levels of the data copy and of the first bit after idle, then the output delays after a
* rising and after a falling input.
.param low=0.32 high=0.86 idle_low=0.33 idle_high=0.88
.param rise_delay=1.4n fall_delay=1.6n
.param idle_delay4=2.5n return_delay4=1.1n idle_delay5=2.2n return_delay5=1.3n
.param source_delay=0.1n source_static=1u source_peak=3m
.param vil=0.55 vih=0.65 vtn=0.36 vtp=0.40
.param driver_static=2u receiver_static=15u
.param rise_peak=2m fall_peak=0.2m prefix_peak=6m output_peak=0.1m

* SUPPLIES
vss vss 0 0
vdd vdd 0 {vdd}
vsrc1 vsrc1 0 {vdd}
vdrv1 vdrv1 0 {vdd}
vrx1 vrx1 0 {vdd}
vdrv2 vdrv2 0 {vdd}
vdrv4 vdrv4 0 {vdd}
vdrv5 vdrv5 0 {vdd}

* STIMULI
vin in 0 pwl(0 0
+ {1*bit} 0 {1*bit+edge} {vdd} {2*bit} {vdd} {2*bit+edge} 0 {3*bit} 0 {3*bit+edge} {vdd}
+ {4*bit} {vdd} {4*bit+edge} 0
+ {5*bit} 0 {5*bit+edge} {vdd} {6*bit} {vdd} {6*bit+edge} 0 {7*bit} 0 {7*bit+edge} {vdd}
+ {15*bit} {vdd} {15*bit+edge} 0 {23*bit} 0 {23*bit+edge} {vdd} {24*bit} {vdd} {24*bit+edge} 0
+ {25*bit} 0 {25*bit+edge} {vdd} {33*bit} {vdd} {33*bit+edge} 0)
vin4 in4 0 pwl(0 {vdd} {2*bit} {vdd} {2*bit+edge} 0 {3*bit} 0 {3*bit+edge} {vdd})
vin5 in5 0 pwl(0 0 {2*bit} 0 {2*bit+edge} {vdd} {3*bit} {vdd} {3*bit+edge} 0)
* A follows each ramp after the kit gate's delay.
va a 0 pwl(0 0
+ {1*bit} 0 {1*bit+edge} {vdd} {2*bit} {vdd} {2*bit+edge} 0 {3*bit} 0 {3*bit+edge} {vdd}
+ {4*bit} {vdd} {4*bit+edge} 0
+ {5*bit} 0 {5*bit+edge} {vdd} {6*bit} {vdd} {6*bit+edge} 0 {7*bit} 0 {7*bit+edge} {vdd}
+ {15*bit} {vdd} {15*bit+edge} 0 {23*bit} 0 {23*bit+edge} {vdd} {24*bit} {vdd} {24*bit+edge} 0
+ {25*bit} 0 {25*bit+edge} {vdd} {33*bit} {vdd} {33*bit+edge} 0) td={source_delay}
va4 a4 0 pwl(0 {vdd} {2*bit} {vdd} {2*bit+edge} 0 {3*bit} 0 {3*bit+edge} {vdd}) td={source_delay}
va5 a5 0 pwl(0 0 {2*bit} 0 {2*bit+edge} {vdd} {3*bit} {vdd} {3*bit+edge} 0) td={source_delay}
vagg agg 0 pwl(0 0 {19*bit} 0 {19*bit+edge} {vdd} {29*bit} {vdd} {29*bit+edge} 0)
ven en 0 {vdd}
vsweep sweep 0 0

* FAR ENDS
* Each far end follows its input's edge within the same 100 ps, so every bit ends on its level.
bfar1 far1 0 v = low + (high - low) * v(a) / vdd
bfar4 far4 0 v = idle_low + (high - idle_low) * v(a4) / vdd
bfar5 far5 0 v = low + (idle_high - low) * v(a5) / vdd

* Supply ripple in a 0 bit and a 1 bit, crosstalk after each neighbour edge
vripple ripple 0 pwl(0 0 {17.75*bit-0.5n} 0 {17.75*bit} 0.02 {17.75*bit+0.5n} 0
+ {28.75*bit-0.5n} 0 {28.75*bit} -0.025 {28.75*bit+0.5n} 0)
vcrosstalk crosstalk 0 pwl(0 0 190.5n 0 191n 0.04 191.5n 0 290.5n 0 291n -0.05 291.5n 0)
bfar2 far2 0 v = v(far1) + v(ripple)
bfar3 far3 0 v = v(far1) + v(crosstalk)

* LINE
* The inner nodes swing by fixed multiples of the far end, so equation 1 has a known charge.
.subckt ideal_line near far
bnear near 0 v = 1.3 * v(far)
bn1 n1 0 v = 1.2 * v(far)
bn2 n2 0 v = 1.1 * v(far)
.ends

xline1 x1 far1 ideal_line
bx4 x4 0 v = 1.3 * v(far4)
bx5 x5 0 v = 1.3 * v(far5)

* OUTPUTS
vy1 y1 0 pwl(0 {vdd}
+ {1*bit+rise_delay} {vdd} {1*bit+edge+rise_delay} 0 {2*bit+fall_delay} 0 {2*bit+edge+fall_delay} {vdd}
+ {3*bit+rise_delay} {vdd} {3*bit+edge+rise_delay} 0 {4*bit+fall_delay} 0 {4*bit+edge+fall_delay} {vdd}
+ {5*bit+rise_delay} {vdd} {5*bit+edge+rise_delay} 0 {6*bit+fall_delay} 0 {6*bit+edge+fall_delay} {vdd}
+ {7*bit+rise_delay} {vdd} {7*bit+edge+rise_delay} 0 {15*bit+fall_delay} 0 {15*bit+edge+fall_delay} {vdd}
+ {23*bit+rise_delay} {vdd} {23*bit+edge+rise_delay} 0 {24*bit+fall_delay} 0 {24*bit+edge+fall_delay} {vdd}
+ {25*bit+rise_delay} {vdd} {25*bit+edge+rise_delay} 0 {33*bit+fall_delay} 0 {33*bit+edge+fall_delay} {vdd}) td={source_delay}
by2 y2 0 v = v(y1)
by3 y3 0 v = v(y1)
vy4 y4 0 pwl(0 0 {2*bit+idle_delay4} 0 {2*bit+edge+idle_delay4} {vdd}
+ {3*bit+return_delay4} {vdd} {3*bit+edge+return_delay4} 0) td={source_delay}
vy5 y5 0 pwl(0 {vdd} {2*bit+idle_delay5} {vdd} {2*bit+edge+idle_delay5} 0
+ {3*bit+return_delay5} 0 {3*bit+edge+return_delay5} {vdd}) td={source_delay}

* SUPPLY CURRENTS
* Driver: a triangle of 1 ns at each input edge of the measured cycle and a larger one in the
* prefix, which the peak must leave out. Receiver: a triangle of 0.4 ns at each output edge. Kit
* gate: a triangle of 0.2 ns at each rising edge of A in the measured cycle.
idrv1 vdrv1 0 pwl(0 {driver_static}
+ {3*bit+0.2n} {driver_static} {3*bit+0.7n} {driver_static+prefix_peak} {3*bit+1.2n} {driver_static}
+ {23*bit+0.2n} {driver_static} {23*bit+0.7n} {driver_static+rise_peak} {23*bit+1.2n} {driver_static}
+ {24*bit+0.2n} {driver_static} {24*bit+0.7n} {driver_static+fall_peak} {24*bit+1.2n} {driver_static}
+ {25*bit+0.2n} {driver_static} {25*bit+0.7n} {driver_static+rise_peak} {25*bit+1.2n} {driver_static}
+ {33*bit+0.2n} {driver_static} {33*bit+0.7n} {driver_static+fall_peak} {33*bit+1.2n} {driver_static})
irx1 vrx1 0 pwl(0 {receiver_static}
+ {23*bit+edge/2+source_delay+rise_delay-0.2n} {receiver_static} {23*bit+edge/2+source_delay+rise_delay} {receiver_static+output_peak}
+ {23*bit+edge/2+source_delay+rise_delay+0.2n} {receiver_static}
+ {24*bit+edge/2+source_delay+fall_delay-0.2n} {receiver_static} {24*bit+edge/2+source_delay+fall_delay} {receiver_static+output_peak}
+ {24*bit+edge/2+source_delay+fall_delay+0.2n} {receiver_static}
+ {25*bit+edge/2+source_delay+rise_delay-0.2n} {receiver_static} {25*bit+edge/2+source_delay+rise_delay} {receiver_static+output_peak}
+ {25*bit+edge/2+source_delay+rise_delay+0.2n} {receiver_static}
+ {33*bit+edge/2+source_delay+fall_delay-0.2n} {receiver_static} {33*bit+edge/2+source_delay+fall_delay} {receiver_static+output_peak}
+ {33*bit+edge/2+source_delay+fall_delay+0.2n} {receiver_static})
isrc1 vsrc1 0 pwl(0 {source_static}
+ {23*bit+source_delay} {source_static} {23*bit+source_delay+0.1n} {source_static+source_peak}
+ {23*bit+source_delay+0.2n} {source_static}
+ {25*bit+source_delay} {source_static} {25*bit+source_delay+0.1n} {source_static+source_peak}
+ {25*bit+source_delay+0.2n} {source_static})
idrv4 vdrv4 0 0.3u
idrv5 vdrv5 0 0.5u

* RECEIVER TRANSFER CURVE
* The slope is linear between six knots and passes -1 at vil and at vih, so the output is vdd plus
* a sum of squared ramps.
.param foot=0.2 knee=0.01 bend=0.01
.param knot0={vil-foot} knot1={vil+knee} knot2={vil+knee+bend}
.param knot3={vih-knee-bend} knot4={vih-knee} knot5={vih+foot}
.param gentle={(foot+knee)/foot}
.param steep={(vdd-(foot+knee+bend)*gentle)/(bend+knot3-knot2)}
.param curve0={-gentle/(knot1-knot0)} curve1={(gentle-steep)/(knot2-knot1)}
.param curve3={(steep-gentle)/(knot4-knot3)} curve4={gentle/(knot5-knot4)}
bysweep ysweep 0 v = vdd + curve0/2*pow(max(v(sweep)-knot0,0),2)
+ + (curve1-curve0)/2*pow(max(v(sweep)-knot1,0),2) - curve1/2*pow(max(v(sweep)-knot2,0),2)
+ + curve3/2*pow(max(v(sweep)-knot3,0),2) + (curve4-curve3)/2*pow(max(v(sweep)-knot4,0),2)
+ - curve4/2*pow(max(v(sweep)-knot5,0),2)

* THRESHOLD CURRENTS
* 100 nA at the threshold, 80 mV a decade below it and square law above it.
vvtn_d vtn_d 0 50m
bvtn vtn_d 0 i = v(sweep) < vtn ? 100n*pow(10, (v(sweep)-vtn)/0.08) : 100n*pow(1+(v(sweep)-vtn)/0.02, 2)
vvtp_d vtp_d 0 {vdd - 50m}
bvtp 0 vtp_d i = v(sweep) < vtp ? 100n*pow(10, (v(sweep)-vtp)/0.08) : 100n*pow(1+(v(sweep)-vtp)/0.02, 2)

* PARAMETER PROBES
vp_line p_line 0 {line_um}
vp_load p_load 0 {load_ff}
vp_coupling p_coupling 0 {couple_af_um}
vp_offset p_offset 0 {rx_offset_v}
vp_bit p_bit 0 {bit}
vp_prefix p_prefix 0 {prefix_bits}
vp_pattern p_pattern 0 {pattern_bits}
vp_wire_c p_wire_c 0 {wire_c}
vp_far_c p_far_c 0 {far_c}

.control
set filetype=binary
let supply = @vdd[dc]
dc vsweep 0 $&supply 2m
write link_dc.raw v(sweep) v(ysweep) i(vvtn_d) i(vvtp_d) v(vdd)
rusage time

tran 50p 410n 0 50p
* The line's inner nodes differ between the pi3 line, no line and Metal4.
let line = v(p_line)[0]
if line < 0
  if line = -2
    write link_line.raw
  else
    write link_line.raw v(x1) v(xline1.n1) v(xline1.n2) v(far1)
  end
else
  if line = 0
    write link_line.raw v(x1) v(far1)
  else
    write link_line.raw v(x1) v(xline1.n1) v(xline1.n2) v(xline1.n3) v(xline1.n4) v(xline1.n5) v(xline1.n6) v(xline1.n7) v(xline1.n8) v(xline1.n9) v(xline1.n10) v(xline1.n11) v(far1)
  end
end
let coupling = v(p_coupling)[0]
if coupling > 0
  write link_tran.raw v(in) v(in4) v(in5) v(a) v(a4) v(a5) v(agg) v(x1) v(far1) v(y1) v(far2) v(y2) v(far3) v(y3) v(x4) v(far4) v(y4) v(x5) v(far5) v(y5) v(vdd) i(vsrc1) i(vdrv1) i(vrx1) i(vdrv4) i(vdrv5) v(p_line) v(p_load) v(p_coupling) v(p_offset) v(p_bit) v(p_prefix) v(p_pattern) v(p_wire_c) v(p_far_c)
else
  write link_tran.raw v(in) v(in4) v(in5) v(a) v(a4) v(a5) v(agg) v(x1) v(far1) v(y1) v(far2) v(y2) v(x4) v(far4) v(y4) v(x5) v(far5) v(y5) v(vdd) i(vsrc1) i(vdrv1) i(vrx1) i(vdrv4) i(vdrv5) v(p_line) v(p_load) v(p_coupling) v(p_offset) v(p_bit) v(p_prefix) v(p_pattern) v(p_wire_c) v(p_far_c)
end
rusage time
.endc

.end
