fitswing_ddcd_4 behind sg13g2_buf_2, driving a line into fitswing_rxen_1

* LINE AND BENCH PARAMETERS
* line_um selects the line: a negative value is the pi3 line of "Low Swing Signaling Using a
* Dynamic Diode-Connected Driver" (section 2, CL = 1 pF, Cw = 0.7 pF, Rw = 2800 ohm), zero is no line
* at all, and a positive value is that length of minimum-width Metal4 (ORFS setRC) with load_ff at
* its far end. The one exception is -2, the routed line that blocks/line_spice.py writes, given with
* --netlist and with load_ff at its far end. couple_af_um is the coupling to the two full-swing
* neighbours per um of line. Under the low-swing routing rule, a VSS shield on each side at 1 um, Magic
* extracts none (benches/coupling).
.param line_um=-1
.param load_ff=50
.param couple_af_um=0
* rx_offset_v is the three-sigma trip-point offset of the receiver, which spec row rx_offset bounds.
.param rx_offset_v=0.02
.param bit=10n edge=100p
* sweep_step is the step of the DC sweep of the receiver and the threshold devices. The sweep solves the
* whole deck at every point, so the rows take 2 mV, which places VIL and VIH within about 1 mV. The second
* measurement of the receiver's window sets a finer step.
.param sweep_step=2m
.param prefix_bits=5 pattern_bits=18
.param ripple_hz=27e6

* The kit gates in front of A come from the kit's own library.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param pi3_c=1.7p pi3_r=2800
.param m4_ohm_um=0.631 m4_f_um=0.166f
.param coupled_um={line_um < 0 ? pi3_r/m4_ohm_um : line_um}
.param wire_r={line_um == -2 ? 0 : (line_um < 0 ? pi3_r : m4_ohm_um*line_um)}
.param wire_c={line_um == -2 ? 0 : (line_um < 0 ? pi3_c : m4_f_um*line_um)}
.param far_c={line_um == -2 ? load_ff*1f : (line_um < 0 ? 0 : load_ff*1f)}
.param agg_c={m4_f_um*coupled_um}
.param couple_c={couple_af_um*1e-18*coupled_um}

* LINE MODELS
* pi3 is the line of the paper, C/6, R/3, C/3, R/3, C/3, R/3, C/6. Metal4 is a ladder of 12 pi
* segments with its load at the far end.
.subckt pi3 near far
c0 near 0 {wire_c/6}
r1 near n1 {wire_r/3}
c1 n1 0 {wire_c/3}
r2 n1 n2 {wire_r/3}
c2 n2 0 {wire_c/3}
r3 n2 far {wire_r/3}
c3 far 0 {wire_c/6}
.ends

.subckt pi3_neighbour near far
c0 near 0 {agg_c/6}
r1 near n1 {wire_r/3}
c1 n1 0 {agg_c/3}
r2 n1 n2 {wire_r/3}
c2 n2 0 {agg_c/3}
r3 n2 far {wire_r/3}
c3 far 0 {agg_c/6}
.ends

.subckt pi3_coupled near far anear afar
xvictim near far pi3
xneighbour anear afar pi3_neighbour
cc0 near anear {couple_c/6}
cc1 xvictim.n1 xneighbour.n1 {couple_c/3}
cc2 xvictim.n2 xneighbour.n2 {couple_c/3}
cc3 far afar {couple_c/6}
.ends

.subckt no_line near far
rwire near far 1m
cload far 0 {far_c}
.ends

.subckt no_line_coupled near far anear afar
xvictim near far no_line
rneighbour anear afar 1m
.ends

.subckt segment near far c=1f r=1
c0 near 0 {c/2}
r1 near far {r}
c1 far 0 {c/2}
.ends

.subckt metal4 near far
xs1 near n1 segment c={wire_c/12} r={wire_r/12}
xs2 n1 n2 segment c={wire_c/12} r={wire_r/12}
xs3 n2 n3 segment c={wire_c/12} r={wire_r/12}
xs4 n3 n4 segment c={wire_c/12} r={wire_r/12}
xs5 n4 n5 segment c={wire_c/12} r={wire_r/12}
xs6 n5 n6 segment c={wire_c/12} r={wire_r/12}
xs7 n6 n7 segment c={wire_c/12} r={wire_r/12}
xs8 n7 n8 segment c={wire_c/12} r={wire_r/12}
xs9 n8 n9 segment c={wire_c/12} r={wire_r/12}
xs10 n9 n10 segment c={wire_c/12} r={wire_r/12}
xs11 n10 n11 segment c={wire_c/12} r={wire_r/12}
xs12 n11 far segment c={wire_c/12} r={wire_r/12}
cload far 0 {far_c}
.ends

.subckt metal4_neighbour near far
xs1 near n1 segment c={agg_c/12} r={wire_r/12}
xs2 n1 n2 segment c={agg_c/12} r={wire_r/12}
xs3 n2 n3 segment c={agg_c/12} r={wire_r/12}
xs4 n3 n4 segment c={agg_c/12} r={wire_r/12}
xs5 n4 n5 segment c={agg_c/12} r={wire_r/12}
xs6 n5 n6 segment c={agg_c/12} r={wire_r/12}
xs7 n6 n7 segment c={agg_c/12} r={wire_r/12}
xs8 n7 n8 segment c={agg_c/12} r={wire_r/12}
xs9 n8 n9 segment c={agg_c/12} r={wire_r/12}
xs10 n9 n10 segment c={agg_c/12} r={wire_r/12}
xs11 n10 n11 segment c={agg_c/12} r={wire_r/12}
xs12 n11 far segment c={agg_c/12} r={wire_r/12}
.ends

.subckt metal4_coupled near far anear afar
xvictim near far metal4
xneighbour anear afar metal4_neighbour
cc0 near anear {couple_c/24}
cc1 xvictim.n1 xneighbour.n1 {couple_c/12}
cc2 xvictim.n2 xneighbour.n2 {couple_c/12}
cc3 xvictim.n3 xneighbour.n3 {couple_c/12}
cc4 xvictim.n4 xneighbour.n4 {couple_c/12}
cc5 xvictim.n5 xneighbour.n5 {couple_c/12}
cc6 xvictim.n6 xneighbour.n6 {couple_c/12}
cc7 xvictim.n7 xneighbour.n7 {couple_c/12}
cc8 xvictim.n8 xneighbour.n8 {couple_c/12}
cc9 xvictim.n9 xneighbour.n9 {couple_c/12}
cc10 xvictim.n10 xneighbour.n10 {couple_c/12}
cc11 xvictim.n11 xneighbour.n11 {couple_c/12}
cc12 far afar {couple_c/24}
.ends

* ROUTED LINE
* ngspice keeps the first definition of a subcircuit, and the runner includes the netlists ahead of the
* deck, so the routed_line of the netlist replaces the stand-in below. The stand-in lets the other kinds
* parse, and its diode has no model, so a routed run without the netlist is void.
.subckt routed_line near far
dmissing near far no_routed_line_netlist
.ends

.subckt routed near far
xnet near far routed_line
cload far 0 {far_c}
.ends

* SUPPLIES
* Each measured copy has supplies of its own, so that its currents can be read apart. vsrc1 feeds the
* kit gate that drives copy 1's A.
vss vss 0 0
vdd vdd 0 {vdd}
vsrc1 vsrc1 0 {vdd}
vdrv1 vdrv1 0 {vdd}
vrx1 vrx1 0 {vdd}
vdrv2 vdrv2 0 dc {vdd} sin({vdd} {0.05*vdd} {ripple_hz})
vdrv4 vdrv4 0 {vdd}
vdrv5 vdrv5 0 {vdd}

* STIMULI
* The ramps drive the kit gates in front of A. Data pattern: one 0 bit, a settling prefix 1 0 1 0,
* then twice 1 0 1x8 0x8 (runs of 1 and 8 equal bits), 41 bits in all.
vin in 0 pwl(0 0
+ {1*bit} 0 {1*bit+edge} {vdd} {2*bit} {vdd} {2*bit+edge} 0 {3*bit} 0 {3*bit+edge} {vdd}
+ {4*bit} {vdd} {4*bit+edge} 0
+ {5*bit} 0 {5*bit+edge} {vdd} {6*bit} {vdd} {6*bit+edge} 0 {7*bit} 0 {7*bit+edge} {vdd}
+ {15*bit} {vdd} {15*bit+edge} 0 {23*bit} 0 {23*bit+edge} {vdd} {24*bit} {vdd} {24*bit+edge} 0
+ {25*bit} 0 {25*bit+edge} {vdd} {33*bit} {vdd} {33*bit+edge} 0)
* First bit after idle: each copy starts from its DC operating point and sends one opposite bit.
vin4 in4 0 pwl(0 {vdd} {2*bit} {vdd} {2*bit+edge} 0 {3*bit} 0 {3*bit+edge} {vdd})
vin5 in5 0 pwl(0 0 {2*bit} 0 {2*bit+edge} {vdd} {3*bit} {vdd} {3*bit+edge} 0)
* Full-swing neighbours: up in the middle of the first run of eight 0s, down in the middle of the
* second run of eight 1s.
vagg agg 0 pwl(0 0 {19*bit} 0 {19*bit+edge} {vdd} {29*bit} {vdd} {29*bit+edge} 0)
ven en 0 {vdd}
vsweep sweep 0 0
vvt_gate vtgate 0 {vdd/2}

* SOURCE GATES
* The kit's sg13g2_buf_2 drives A of every copy, so that A's load costs delay and energy as it would
* behind a real gate. Ports X A VDD VSS.
xsrc1 a in vsrc1 vss sg13g2_buf_2
xsrc2 a2 in vdd vss sg13g2_buf_2
xsrc4 a4 in4 vdd vss sg13g2_buf_2
xsrc5 a5 in5 vdd vss sg13g2_buf_2

* LINKS
* 1: data pattern, 2: the same with 5 % ripple on the driver's supply, 4 and 5: the first bit after idle
* from each level. Copy 3, the data pattern beside two full-swing neighbours, follows the lines.
xdrv1 a x1 vdrv1 vss fitswing_ddcd_4
xrx1 far1 en y1 vrx1 vss fitswing_rxen_1
cy1 y1 0 5f

xdrv2 a2 x2 vdrv2 vss fitswing_ddcd_4
xrx2 far2 en y2 vdd vss fitswing_rxen_1
cy2 y2 0 5f

xdrv4 a4 x4 vdrv4 vss fitswing_ddcd_4
xrx4 far4 en y4 vdd vss fitswing_rxen_1
cy4 y4 0 5f

xdrv5 a5 x5 vdrv5 vss fitswing_ddcd_4
xrx5 far5 en y5 vdd vss fitswing_rxen_1
cy5 y5 0 5f

* A subcircuit cannot be chosen by a parameter, so each kind of line has its own instances.
.if (line_um == -2)
xline1 x1 far1 routed
xline2 x2 far2 routed
xline4 x4 far4 routed
xline5 x5 far5 routed
.elseif (line_um < 0)
xline1 x1 far1 pi3
xline2 x2 far2 pi3
xline4 x4 far4 pi3
xline5 x5 far5 pi3
.elseif (line_um == 0)
xline1 x1 far1 no_line
xline2 x2 far2 no_line
xline4 x4 far4 no_line
xline5 x5 far5 no_line
.else
xline1 x1 far1 metal4
xline2 x2 far2 metal4
xline4 x4 far4 metal4
xline5 x5 far5 metal4
.endif

* Copy 3 differs from copy 1 by its coupling alone, so it is left out where there is none, as under the
* low-swing routing rule, and the crosstalk terms are then zero.
.if (couple_af_um > 0)
xsrc3 a3 in vdd vss sg13g2_buf_2
xdrv3 a3 x3 vdd vss fitswing_ddcd_4
xrx3 far3 en y3 vdd vss fitswing_rxen_1
cy3 y3 0 5f
.if (line_um < 0)
xline3 x3 far3 agg aggfar pi3_coupled
.elseif (line_um == 0)
xline3 x3 far3 agg aggfar no_line_coupled
.else
xline3 x3 far3 agg aggfar metal4_coupled
.endif
.endif

* RECEIVER COPY
* Transfer curve: input swept from 0 to vdd. The trip point is where its output falls through vdd/2.
xsweep sweep en ysweep vdd vss fitswing_rxen_1

* THRESHOLD DEVICES
* W = 1 um, L = 0.13 um at |Vds| = 50 mV; the swept gate gives Id against Vgs for each type.
vvtn_d vtn_d 0 50m
xvtn vtn_d sweep vss vss sg13_lv_nmos w=1u l=0.13u ng=1
vvtp_g vtp_g 0 {vdd}
bvtp_g vtp_gate 0 v = v(vtp_g) - v(sweep)
vvtp_d vtp_d 0 {vdd - 50m}
xvtp vtp_d vtp_gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* PARAMETER PROBES
* The post-processing reads the bench parameters from these nodes.
vp_line p_line 0 {line_um}
vp_load p_load 0 {load_ff}
vp_coupling p_coupling 0 {couple_af_um}
vp_offset p_offset 0 {rx_offset_v}
vp_bit p_bit 0 {bit}
vp_prefix p_prefix 0 {prefix_bits}
vp_pattern p_pattern 0 {pattern_bits}
vp_wire_c p_wire_c 0 {wire_c}
vp_far_c p_far_c 0 {far_c}
vp_sweep_step p_sweep_step 0 {sweep_step}

.control
set filetype=binary
* The routed line's coupling is grounded in its extraction, so there is no coupled copy to run.
if @vp_line[dc] = -2 & @vp_coupling[dc] > 0
  echo line_um = -2 takes no couple_af_um
  quit 3
end

let supply = @vdd[dc]
let step = @vp_sweep_step[dc]
dc vsweep 0 $&supply $&step
write link_dc.raw v(sweep) v(ysweep) i(vvtn_d) i(vvtp_d) v(vdd)
rusage time

tran 50p 410n 0 50p
* The line's inner nodes differ between the pi3 line, no line and Metal4. The extraction names those of
* the routed line, so every vector goes out and the post-processing picks them.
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
