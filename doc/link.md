# The link bench

The link bench (`benches/link.sp`) holds a DDCD to the specification. The kit's `sg13g2_buf_2` drives A of `fitswing_ddcd_4`, which drives a line into `fitswing_rxen_1` with EN high, and the receiver output carries 5 fF. The kit gate makes the driver's input load cost delay and energy, as it would behind any real gate. It comes from the kit's SPICE library, which the deck includes through `$PDK_ROOT`. Signoff replaces it with its own Magic extraction of the kit's layout, as it does for our cells, while `fitswing sim` and the sizing loop simulate the kit's schematic. At tt, 25 C on the pi3 line the two gave the same delays and energies within 0.2 %. Signoff runs the deck on the netlists of `signoff extract` at every corner, at -40, 25 and 125 C, and on every line that a row names. `benches/post/link.py` reads the three raw files that the deck writes and prints the figures.

## Lines

The parameter `line_um` selects the line.

| line_um | line |
|---|---|
| negative, -1 by default | the pi3 line of "Low Swing Signaling Using a Dynamic Diode-Connected Driver" (section 2): CL = 1 pF, Cw = 0.7 pF, Rw = 2800 ohm as C/6, R/3, C/3, R/3, C/3, R/3, C/6 |
| 0 | no line, the receiver and 50 fF beside the driver |
| a length | minimum-width Metal4 of that length in 12 pi segments (0.631 ohm/um, 0.166 fF/um, the ORFS setRC values) with 50 fF at the far end |
| -2 | the routed line that `blocks/line_spice.py` writes from the block's extraction, given with `--netlist`, with 50 fF at the far end (`doc/routed_line.md`) |

The far-end load of 50 fF stands for the receiver's fanout and its local wiring. The receiver's own input is on top of it.

## Stimuli and copies

One transient holds five copies of the link, each with its own supplies, so that every figure comes from the same run. Each copy has its own kit gate, driven by an ideal ramp of 100 ps. The table gives the ramp.

| copy | input | used for |
|---|---|---|
| 1 | one 0 bit, a settling prefix 1 0 1 0, then twice the pattern 1 0 1x8 0x8, 10 ns bits, 100 ps edges | levels, delays, energy (the kit gate on a supply of its own), peak current |
| 2 | as copy 1, with 5 % ripple at 27 MHz on the driver's VDD | supply noise term |
| 3 | as copy 1, on a line coupled to two full-swing neighbours that rise in the middle of the first run of 0s and fall in the middle of the second run of 1s | crosstalk term; present only where couple_af_um is above 0 |
| 4 | starts at its DC operating point with A high, sends one 0 bit | first bit after idle, falling |
| 5 | starts at its DC operating point with A low, sends one 1 bit | first bit after idle, rising |

A DC sweep before the transient, in steps of `sweep_step` (2 mV), gives the receiver's transfer curve and the 100 nA thresholds of a W = 1 um, L = 0.13 um device of each type at |Vds| = 50 mV. The sweep solves the whole deck at every step, so the rows take 2 mV. At tt, 25 C that places VIL 0.6 mV lower and VIH 1.1 mV higher than a 0.25 mV sweep does, which widens the receiver's window in V_N by 1.8 mV. The trip point is the input at which the transfer curve falls through VDD / 2. A receiver copy with A tied to Y, which gave it before, would ring in the transient now that the receiver has three inverting stages.

A bit's level is the far end at the end of that bit. Energy is taken over the second pattern, which starts and ends after eight 0s, and divided by its 18 bits.

## Figures

| figure | meaning |
|---|---|
| trip_v, vil_v, vih_v | receiver trip point (the transfer curve at VDD / 2), and the inputs where the curve's slope is -1 |
| low_margin_v | trip point less the highest low level of the data pattern and of the idle 0 bit |
| high_margin_v | lowest high level of the data pattern and of the idle 1 bit less the trip point |
| low_floor_frac, high_ceiling_frac | lowest and highest far-end voltage over the data pattern, over VDD |
| swing_frac | their difference over VDD |
| worst_swing_v | V_S: lowest 1 level less highest 0 level of the data pattern |
| low_noise_margin_v | VIL less the highest low level, less every term of V_N but the receiver's sensitivity |
| high_noise_margin_v | lowest high level less VIH, less the same terms |
| snr | equation 4, 0.5 V_S / V_N |
| delay_ns | input of the kit gate to Y, both at VDD / 2, worst edge of the data pattern |
| delay_idle_ns | the same for the idle bit, worse polarity |
| delay_idle_a_ns | A to Y for the idle bit, worse polarity, where the driver's Liberty arc starts (the lane test) |
| delay_least_ns | A to Y, fastest edge of the data pattern, the idle bits and the return edges after them (hold) |
| lost_edges | edges after which Y does not follow before the next edge of A |
| energy_bit_pj | energy per bit from the supplies of the kit gate, the driver and the receiver |
| energy_source_bit_pj, energy_driver_bit_pj | the same from the kit gate's supply alone, and from the driver's alone |
| peak_vdd_ma | largest driver supply current over the data pattern |
| static_ua | driver supply current at the DC operating point, worse of the two states |
| eq1_bit_pj | equation 1 per bit: VDD times the charge that each line node gains over the 1 bits of the measured pattern |
| eq6_ratio | equation 6 from the thresholds of the same run |

A lost edge leaves its delay unprinted, so that every row that needs it fails.

## Noise budget

Equation 3 is evaluated per side with measured terms.

| term | how it is measured |
|---|---|
| crosstalk | largest deviation of copy 3's far end from copy 1's within two bits after the neighbours switch, a full-swing neighbour counted at VDD |
| supply noise | largest deviation of copy 2's far end from copy 1's over the second half of every bit |
| K_PS V_S | 0.05 V_S, the single-wire switching noise of Table 1, because the bench has ideal supplies |
| Tx_O | offset of the mid-level of the settled far-end levels from the mid-level of Vtn and VDD - \|Vtp\| |
| Rx_O | 20 mV, the three-sigma offset budget that spec row rx_offset holds the receiver to |
| Rx_S | VIH - VIL |

V_N is the larger of the two sides' sums. A noise margin subtracts every term but Rx_S, because VIL and VIH already hold it.

## Receiver levels

`fitswing_rxen_1` is a NAND2 followed by two inverters, so its window between VIL and VIH is a few millivolts and its trip point is the NAND2's. The receiver bench (`benches/rx.sp`) sweeps A in 0.25 mV steps with EN high and reads the trip point where Y falls through VDD / 2 and the crowbar current there. The values below come from its runs in the 8-core `signoff run signoff/fitswing.toml` of 2026-12-20 on the tree of the second driver loop, at the receiver's sizes from its loop on that driver.

| process, VDD | temperature (C) | VIL (V) | trip point (V) | VIH (V) | VIH - VIL (mV) | crowbar current at the trip point (uA) |
|---|---|---|---|---|---|---|
| tt, 1.20 V | -40 | 0.6024 | 0.6032 | 0.6041 | 1.7 | 21.9 |
| tt, 1.20 V | 25 | 0.5991 | 0.6003 | 0.6014 | 2.2 | 31.8 |
| tt, 1.20 V | 125 | 0.6012 | 0.6032 | 0.6051 | 3.9 | 50.6 |
| ss, 1.08 V | -40 | 0.5363 | 0.5368 | 0.5372 | 0.9 | 2.5 |
| ss, 1.08 V | 25 | 0.5364 | 0.5371 | 0.5378 | 1.4 | 5.1 |
| ss, 1.08 V | 125 | 0.5379 | 0.5391 | 0.5403 | 2.4 | 14.2 |
| ff, 1.32 V | -40 | 0.6641 | 0.6655 | 0.6668 | 2.7 | 78.1 |
| ff, 1.32 V | 25 | 0.6612 | 0.6629 | 0.6648 | 3.6 | 92.5 |
| ff, 1.32 V | 125 | 0.6679 | 0.6711 | 0.6746 | 6.7 | 118.7 |

The one-stage NAND2's window was 0.084 V to 0.221 V over tt, ss and ff at -40 C and 125 C in the schematic sweeps of the plan's third review. The trip point follows VDD at about half of it, so the margins are still taken against the levels of the same corner and temperature. The crowbar current flows while A rests between the rails with EN high, and the link energy counts it. With EN low the receiver draws at most 0.022 uA (row `rx_idle_current`, ff, 125 C).

## Low-swing routing rule

A low-swing line is routed on minimum-width Metal4 with a VSS shield wire on each side at 1 um spacing. Spacing alone cannot protect it. Magic's extraction with the kit's rules (`benches/coupling`) gives these couplings from a victim to two neighbours.

| rule | to the neighbours (aF/um) | victim total (aF/um) |
|---|---|---|
| 0.21 um spacing | 471.7 | 474.9 |
| 2 um spacing | 49.5 | 64.0 |
| 4 um spacing | 24.8 | 49.6 |
| VSS shield at 1 um | none | 107.4 |

On the pi3 line at tt, 25 C, copy 3 moves by 158 mV with the 2 um coupling and by 84 mV with the 4 um coupling on its low side, and by 144 mV and 77 mV on its high side (`fitswing sim benches/link.sp --corner typ_1p20V_25C --netlist build/extracted/fitswing_ddcd_4.spice --netlist build/extracted/fitswing_rxen_1.spice --set couple_af_um=49.53 --post "python3 benches/post/link.py"`, and 24.76, on 2026-12-20 with the kit gate in front of A and the three-stage receiver). A hand calculation for an undriven line gives 1.2 V x 0.220 pF / (1.7 pF + 0.220 pF) = 137 mV at 2 um. Either is more than the margins hold, so the rule is the shield. At 1 um the shielded line's capacitance of 107 aF/um stays under the 166 aF/um that the Metal4 line model assumes, while 0.5 um (203 aF/um) does not. Under the rule Magic extracts no coupling to a neighbour past a shield, so `couple_af_um` is 0, the bench leaves copy 3 out, and the crosstalk term reads zero. The field that leaks through and over a shield is not in Magic's rules and is not counted (`plan:noise:shield_residual` in `signoff/pending`).

## Thresholds

Vtn and |Vtp| at W = 1 um, L = 0.13 um, |Vds| = 50 mV and 100 nA, from `fitswing sim benches/thresholds.sp --corner CORNER --temp T --post "python3 benches/post/thresholds.py"`. They replace the plan's first estimates.

| process, VDD | temperature (C) | Vtn (V) | \|Vtp\| (V) | VDD - \|Vtp\| - Vtn (V) |
|---|---|---|---|---|
| tt, 1.20 V | -40 | 0.422 | 0.414 | 0.364 |
| tt, 1.20 V | 25 | 0.370 | 0.354 | 0.476 |
| tt, 1.20 V | 125 | 0.276 | 0.247 | 0.677 |
| ss, 1.08 V | -40 | 0.485 | 0.491 | 0.104 |
| ss, 1.08 V | 25 | 0.437 | 0.435 | 0.208 |
| ss, 1.08 V | 125 | 0.349 | 0.331 | 0.400 |
| ff, 1.32 V | -40 | 0.361 | 0.342 | 0.617 |
| ff, 1.32 V | 25 | 0.307 | 0.280 | 0.733 |
| ff, 1.32 V | 125 | 0.212 | 0.168 | 0.940 |

ngspice's own `meas` of the same sweep agrees with the post-processing to 1 uV.

## Supported line ranges of fitswing_ddcd_4

This section and the next record the start sizes of `fitswing_ddcd_4`, before the sizing loop. The ranges and results at the loop's sizes are in `doc/sizing.md`.

The ranges come from `signoff sim signoff/fitswing.toml link --at line_um=0,500,1000,2000,3000,4000,6000,8000,10000,14000,20000`, then `--at line_um=-1,4500,5000,5500` and `--at line_um=5250,5750`, summarised by `python3 benches/ranges.py`, at the start sizes of `cells/sizes.toml`. Each line ran at the four corners and at -40, 25 and 125 C. The worst value over those twelve runs is shown.

| line | edges lost | least floor | greatest ceiling | greatest swing |
|---|---|---|---|---|
| pi3 | 2 (ss, -40 C, the first bit after idle) | 0.194 | 0.841 | 0.647 |
| 0 | 0 | 0.001 | 0.996 | 0.993 |
| 1 mm | 0 | 0.020 | 0.954 | 0.932 |
| 2 mm | 0 | 0.105 | 0.910 | 0.779 |
| 3 mm | 0 | 0.149 | 0.893 | 0.744 |
| 4 mm | 0 | 0.159 | 0.881 | 0.722 |
| 5 mm | 0 | 0.167 | 0.871 | 0.704 |
| 5.25 mm | 0 | 0.169 | 0.869 | 0.700 |
| 5.5 mm | 0 | 0.171 | 0.867 | 0.696 |
| 5.75 mm | 0 | 0.173 | 0.865 | 0.692 |
| 6 mm | 2 (ss, -40 C) | 0.175 | 0.863 | 0.688 |
| 10 mm | 4 | 0.202 | 0.834 | 0.631 |
| 20 mm | 8 | 0.279 | 0.764 | 0.486 |

The greatest swing is always at ff, 125 C, and the lost edges at ss, 1.08 V, -40 C, where the diode mode carries the least current.

- **Working range:** 0 to 5.75 mm of Metal4 with 50 fF at the far end. At 6 mm the first bit after idle is lost at ss, -40 C.
- **Low-swing range:** 5.25 mm to 5.75 mm. Below 5.25 mm the swing at ff, 125 C exceeds 0.70 of VDD.

Both ends are on the 0.25 mm grid of the scan. The low-swing range is narrow at the start sizes. The sizing loop is meant to widen it. The pi3 line lies outside the working range at ss, -40 C, where its first bit after idle is lost.

## Results at the start sizes

Worst values over every corner, temperature and line of each row, from `signoff run signoff/fitswing.toml` in the run of `.ci/run` on a clean clone of this tree (`build/signoff/fitswing/spec/table.md`, 27 runs a link row).

| row | bound | worst | where |
|---|---|---|---|
| low_noise_margin | at least 0 V | -0.102 V | ss, -40 C, pi3 |
| high_noise_margin | at least 0 V | -0.068 V | tt, -40 C, pi3 |
| low_floor | at least 0.10 | 0.169 | ff, 125 C, 5.25 mm |
| high_ceiling | at most 0.90 | 0.869 | ff, 125 C, 5.25 mm |
| swing | at most 0.70 | 0.6998 | ff, 125 C, 5.25 mm |
| snr | at least 1 | 0.47 | tt, -40 C, pi3 |
| link_delay | at most 5.0 ns | 3.65 ns | ff, 125 C, pi3 |
| idle_delay | at most 9.0 ns | lost | ss, -40 C, pi3 (8.88 ns at ss, 25 C, pi3) |
| static_current | at most 1.0 uA | 0.108 uA | ff, 125 C |
| rx_idle_current | at most 0.1 uA | 0.0046 uA | ff, 125 C |
| rx_offset | 0.58 V to 0.62 V | 0.581 V to 0.618 V | tt, 25 C, mean and three sigma of 30 mismatch samples |

The noise margins and the SNR also miss at the long end of the working range (-0.094 V, -0.038 V and 0.56), and hold with room at its short end, where the swing is nearly rail to rail. The misses are listed in `signoff/pending` with these values. The sizing loop takes every row as a constraint.

At tt, 25 C on the pi3 line the receiver trips at 0.600 V with VIL 0.522 V and VIH 0.671 V, the first bit after idle takes 7.46 ns and the fastest edge 1.29 ns, and the link uses 0.119 pJ per bit, 0.092 pJ of it in the driver.
