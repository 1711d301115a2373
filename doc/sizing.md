# Sizing

`fitswing size CELL` sizes `fitswing_ddcd_4` and `fitswing_rxen_1` on their own extracted parasitics. Each candidate is generated, extracted by Magic in its own folder and run in the link bench (`doc/link.md`) with ngspice. The loop keeps what the specification's rows allow and ranks the rest by the energy-delay product.

## The loop

| part | what it does |
|---|---|
| grid | `cells/grid.toml` names each knob: the devices that share it, and its ladder of lengths, widths on 10 nm steps or finger counts. The start point is the cell's entry in `cells/sizes.toml`. |
| extraction | `src/sizing/extract.tcl` reads the candidate's GDS into Magic and extracts devices and wiring capacitance with no resistance, the style of the sign-off configuration's pex. The tool puts the ports in the schematic's order and adds `pre_layout=0` to every kit MOS. |
| conditions | every corner, temperature and line that a link row of `signoff/fitswing.limits.toml` names: three corners, -40, 25 and 125 C, and the pi3 line, 0, 5250 and 5750 um (36 runs a point), and the nine corners and temperatures of the `a_cap` row in `benches/input.sp`. |
| constraints | every link row and the `a_cap` row at their own conditions. The noise margins, the SNR and the swing rows are among them. |
| objective | the driver: energy per bit from all supplies, the kit gate in front of A among them, times the worse of `delay_ns` and `delay_idle_ns`, both from that gate's input, at tt, 25 C on the pi3 line. The receiver: the worse delay alone. The rows of the receiver bench are left to sign-off, except `rx_offset`, which the receiver bounds hold. |
| receiver bounds | the trip point within 10 mV of the middle of the far-end levels at tt, 25 C on the pi3 line, and the rx_offset row on the mean less and plus three sample deviations of the trip point over 30 mismatch samples of the receiver bench (seeds 1 to 30, the kit's `mos_tt_mismatch`). |
| step | compass search: each knob one step down, then up, knob by knob. The steps halve when no neighbour is better, and the loop ends after steps of one position find nothing better or when its count of evaluations is spent. |

A candidate is ranked by its violation first, then by its objective. The violation is the sum over rows of the worst excess past the bound, divided by the bound's magnitude (0.1 V for a row bounded at 0 V). A figure that a run does not print, such as the delay of a lost edge, counts as one whole scale past its bound. A void run (an ngspice abort, a failed extraction) loses to every other candidate, so it is never chosen. Ties go to the incumbent, then to the earlier knob and the minus side.

To save runs, neighbours are first run only at the watched conditions: the objective's condition and, for every row, the condition where the start or an accepted point was worst. The best neighbour is then run at all 36 conditions and moves the search only if it is better there. If it is not, its worst conditions join the watched set and the step is ranked again. A run at a subset never over-counts a violation, so no neighbour is dropped by the screen that would have won on the full set.

The loop writes `build/size/CELL/log.tsv` (every visit with its score), `report.md` (the chosen sizes and every row's value at every condition) and `sizes.toml`. With `--write` it puts the chosen sizes into `cells/sizes.toml`, with a comment line that names the run.

## Tests

| test | shows |
|---|---|
| `tests/unit/test_search.cpp` | on synthetic objectives without ngspice: the optimum of a bowl within the count, the same visits twice, ties to the earlier knob and the minus side, a point 1e-9 past a bound losing to a feasible one, a bound broken only at an unwatched condition caught before a move, a void optimum never returned, the count obeyed, and refusals of a zero count, a zero step, a start off the grid and a void start |
| `tests/unit/test_grid.cpp` | the grid's ladders, and a missing, garbled, zero-count, two-part, off-step, knob-less, unknown-key or falling grid refused |
| `tests/unit/test_loop_rows.cpp` | the 45 conditions and 10 rows of the limits file, the `a_cap` row on the input bench at its nine conditions, a point 1 aF past `a_cap` losing to one just inside from either start, an input row with a line refused, the receiver's centring and offset bounds just past each side, and the three-sigma statistic in both orders of its samples |
| `tests/unit/test_devices.cpp` | the driver drawn on whole sites at both ends of every knob of its grid, the capacitors at all four pairs of their ends |
| `tests/unit/test_runner_deck.cpp` | a mismatch sample takes the kit's mismatch sections and its own seed |
| `tests/cli_refusals.sh` | `fitswing size` refuses a missing or garbled grid, a count of zero, start sizes off the ladder and a garbled limits file, and writes nothing |
| `tests/size_short.sh` | a loop of two evaluations with Magic and ngspice, on one knob, one row and one condition, in CI |
| `tests/extraction_match.sh` | the loop's extraction and `signoff extract` of both cells at the committed sizes: the same devices, and the capacitance on X and Y within 1 % |

At the start sizes both extractions gave the same devices and 6.9554 fF on X of `fitswing_ddcd_4` and 0.6663 fF on Y of `fitswing_rxen_1`, equal to the last printed digit. At the chosen sizes they give 8.1766 fF on X and 0.6602 fF on Y, again with the same devices (`tests/extraction_match.sh` on this tree).

## Start point of the driver

The loop's steps move one knob at a time, and at the start sizes of the link-bench issue every noise row missed by far. A one-at-a-time scan of the helper sizes on schematic netlists (`fitswing sim benches/link.sp`, 355 runs at tt and ss, -40 C on the pi3 line and at ff, 125 C on 5250 um, not committed) found the levers:

- Long channels on the resets M4 and M11 widened the one-bit swing at the cold corners at little cost at ff, 125 C. At L = 4 um on both, the worst one-bit swing at tt, -40 C grew from 0.161 V to 0.245 V, and the swing after eight bits at ff, 125 C on 5250 um from 0.6999 to 0.7009. No waveform was read to find out why.
- Long channels on M7 and M2 lower the far-end low level, and on M9 and M14 raise the high level. Each raises the swing at ff, 125 C on 5250 um from its first step.
- The widths of M3, M5 and M6 and their P-side partners, and the lengths of M3, M5 and their partners, moved the levels by 2 mV or less.
- `rx_sensitivity_v` (VIH - VIL) of the receiver did not change when its channels went from 0.13 um to 0.5 um: 0.149 V at tt, 25 C and 0.221 V at ff, 125 C both times.

The driver's loop therefore started from M4 L = 10 um, M11 L = 24 um and M9 L = 1 um, with the other sizes as before, and searched the lengths of M2, M9, M7, M14, M4 and M11.

## Results

This section gives the first loop, whose bench drove A from an ideal source into the one-stage receiver. The kit gate and the three-stage receiver follow in the last two sections.

Both cells were sized on 2026-12-20 on 8 cores by the two commands of `make size`: `fitswing size fitswing_ddcd_4`, whose sizes went into `cells/sizes.toml`, and then `fitswing size fitswing_rxen_1 --write`. Their reports (`build/size/CELL/report.md`) give every value below. An earlier driver run on the lengths of M2, M9, M7 and M14 alone was stopped after 19 points, once the scan had shown the resets to matter, and two earlier receiver runs with weaker offset bounds are described in row 26 of `doc/design_review.rst`.

| cell | evaluations | time | ended | device | start | chosen |
|---|---|---|---|---|---|---|
| fitswing_ddcd_4 | 37 of 60 | 38 min | converged | M2 L | 0.5 | 0.5 |
| | | | | M9 L | 1.0 | 1.25 |
| | | | | M7 L | 0.5 | 0.5 |
| | | | | M14 L | 0.13 | 0.13 |
| | | | | M4 L | 10 | 10 |
| | | | | M11 L | 24 | 16 |
| fitswing_rxen_1 | 19 of 24 | 15 min | converged | MNA, MNEN W | 0.74 | 0.74 |
| | | | | MPA, MPEN W | 0.88 | 0.84 |
| | | | | all four L | 0.13 | 0.13 |

The driver's start point missed its rows by a violation of 1.89 on the extracted netlists. Shortening M11 to 16 um took it to 0.197 and lengthening M9 to 1.25 um to 0.123, after which no step of one grid position did better. The receiver's start sat 0.8 mV outside its centring bound. Narrowing the PMOS pair by 40 nm moved its trip point at tt, 25 C to 0.597 V, 8.0 mV above the middle of the far-end levels, and its 30 mismatch samples then spanned 0.5797 V to 0.6198 V at three sigma, 0.3 mV below the rx_offset row's 0.58 V. The sum of normalised misses rates a 0.3 mV miss of the offset row below a 0.8 mV miss of the centring bound, so the loop took it.

Worst value of each row over its 27 runs (three corners, -40, 25 and 125 C, three lines), with both cells at their chosen sizes:

| row | bound | worst | where | runs that miss |
|---|---|---|---|---|
| low_noise_margin | at least 0 V | 0.029 V | ff, -40 C, pi3 | 0 |
| high_noise_margin | at least 0 V | 0.027 V | ff, -40 C, pi3 | 0 |
| low_floor | at least 0.10 | 0.119 | ss, 125 C, 5.25 mm | 0 |
| high_ceiling | at most 0.90 | 0.874 | ff, 125 C, 5.25 mm | 0 |
| swing | at most 0.70 | 0.723 | ss, 125 C, 5.25 mm | 3 (ss at 25 and 125 C, ff at 125 C, all on 5.25 mm) |
| snr | at least 1 | 0.911 | ff, 125 C, pi3 | 3 (ff at -40, 25 and 125 C, all on pi3) |
| link_delay | at most 5.0 ns | 3.19 ns | ss, -40 C, pi3 | 0 |
| idle_delay | at most 9.0 ns | 3.55 ns | ss, 25 C, pi3 | 0 |
| static_current | at most 1.0 uA | 0.117 uA | ff, 125 C, pi3 | 0 |
| rx_offset | 0.58 V to 0.62 V | 0.5797 V to 0.6198 V | tt, 25 C, 30 mismatch samples | the low side, by 0.3 mV |

At tt, 25 C on the pi3 line the link now takes 0.150 pJ a bit (0.145 pJ of it in the driver) against 0.119 pJ at the start sizes, and its worse delay is 2.78 ns (the first bit after idle) against 7.46 ns, so the energy-delay product fell from 0.89 to 0.42 pJ ns. The noise margins hold everywhere with at least 27 mV, and the first bit after idle is no longer lost at ss, -40 C. The far-end levels at tt, 25 C are 0.364 V and 0.815 V, and the receiver trips at 0.597 V. These tt figures come from `fitswing sim benches/link.sp` on `fitswing extract` of the chosen sizes, which repeats the loop's objective to the last digit.

Three rows still miss, and each stands in `signoff/pending` with its value:

- The SNR at ff on the pi3 line. There the receiver's VIH - VIL is 0.18 to 0.22 V, so V_N is about 0.25 V and half the one-bit swing falls short of it by about 9 %. A longer overdrive would widen the one-bit swing, but the swing after eight equal bits on 5.25 mm already exceeds its bound.
- The swing on 5.25 mm at ss, 25 and 125 C and at ff, 125 C. The long resets that carry the cold corners also let the overdrive run on at the hot corners, and the loop found no step that brought the swing under 0.70 without giving up more SNR or noise margin.
- The receiver's offset, by 0.3 mV on the low side, as above.

The loop's sum of normalised misses trades these rows against each other, so none is given up for another. The ranges of the supported line were not narrowed to make a point pass.

### Line ranges at the chosen sizes

`make ranges` ran the link bench with the chosen driver on the pi3 line and on 0 to 10 mm of Metal4 with 50 fF (`signoff sim signoff/fitswing.toml link --at line_um=...`, nine runs a line: three corners at -40, 25 and 125 C), and `benches/ranges.py` took the worst value of every link row at each line. The receiver in that scan was the result of the second receiver run (PMOS pair 0.86 um, trip point 0.5985 V at tt). The final receiver (0.84 um) was not scanned. On the pi3 line its noise margins differ from the second run's by less than 3 mV, as the two runs' reports show, so a line near a range end may read differently.

| line | rows missed, worst value | working | low-swing |
|---|---|---|---|
| pi3 | snr 0.911 (ff, 125 C) | no | no |
| 0 to 4 mm | the swing rows only (swing 0.86 to 1.00) | yes | no |
| 4.5 mm | low_floor 0.078 and swing 0.81 (ss, 125 C) | yes | no |
| 5 mm | swing 0.752 (ss, 125 C) | yes | no |
| 5.25 mm | swing 0.723 (ss, 125 C) | yes | no |
| 5.5 mm | swing 0.702 (ff, 125 C) | yes | no |
| 5.75 mm | none | yes | yes |
| 6 mm | snr 0.979 (ff, -40 C) | no | no |
| 7 mm | high_noise_margin -0.0004 V (tt, -40 C), snr 0.83 | no | no |
| 10 mm | both noise margins, snr 0.48, delay_ns 5.11 | no | no |

No edge was lost on any line. Every row but the swing rows now holds from 0 to 5.75 mm, which is the stated working range, so the README keeps it. The swing rows hold at 5.75 mm only. The stated low-swing range of 5.25 mm to 5.75 mm stays as it is, with its short end listed as a miss, because the scan found no wider range.

## The input load and the kit gate

The first loop ran the link bench with A driven from an ideal source, so the input load of its driver was in no figure. The long resets put their whole gate area on A. The link bench now drives A through the kit's `sg13g2_buf_2`, counts that gate's supply in `energy_bit_pj` and prints it as `energy_source_bit_pj`, and times the rows from the gate's input, while `benches/input.sp` prints A's charge as `a_cap_ff` for spec row `a_cap` (at most 12 fF). At the first loop's driver sizes the whole sign-off run gives 221 fF to 277 fF on A (row `a_cap` of `signoff run signoff/fitswing.toml` in the clean-clone CI runs of commit fbc6b22 on 2026-12-20), against 8.3 fF at the start sizes of the link-bench issue (`fitswing sim benches/input_charge.sp`, the bench before it became a signoff bench). At tt, 25 C on the pi3 line the kit gate takes 0.040 pJ of the link's 0.199 pJ a bit (the driver 0.153 pJ), and the first bit after idle takes 3.22 ns from the gate's input against 2.97 ns from A (`fitswing sim benches/link.sp` on the extracted cells of commit d8765ec, 2026-12-20).

At the first loop's driver sizes the kit gate showed these misses, which the second driver loop below was run to remove:

- `a_cap`, 221 fF to 277 fF against 12 fF.
- The low noise margin and the SNR with no line at the cold corners (-0.162 V and 0.963 at ss, -40 C). There the overdrive takes the far end nearly to ground, and the line climbs back to 0.35 V within the bit, while the supply-ripple copy's 0 levels sit up to 154 mV higher. In the first loop's runs, with the ideal source and the one-stage receiver, these rows held there. The next section gives the cause.
- Area: `fitswing_ddcd_4` is 23.52 um wide (177.81 um2), because M4 (L = 10 um) and M11 (L = 16 um) are drawn as single straight gates, against the goal of 10 double sites (36.29 um2).
- Peak supply current: 0.735 mA at tt, 25 C on the pi3 line in the same `fitswing sim` run (`peak_vdd_ma`), against 1.76 mA in the first loop's run, whose A was driven from an ideal source.

## The three-stage receiver

`fitswing_rxen_1` is now a NAND2 followed by two inverters (N 0.50 um and P 0.74 um, then N 0.74 um and P 1.12 um). The loop sizes the NAND2 alone, on the same knobs as before, with the first loop's driver. `fitswing size fitswing_rxen_1 --write` ran 19 evaluations in 48 min on 2026-12-20 and converged. It widened the PMOS pair from 0.84 um to 0.88 um and kept the NMOS pair at 0.74 um and the length at 0.13 um.

| bound | value at the chosen sizes | where |
|---|---|---|
| trip point within 10 mV of the middle of the far-end levels | 10.9 mV off | tt, 25 C, pi3 |
| rx_offset, mean less three sigma of 30 samples | 0.5791 V (at least 0.58 V) | tt, 25 C |
| rx_offset, mean plus three sigma | 0.6197 V (at most 0.62 V) | tt, 25 C |

The loop reports both misses. Its score divides an excess by its bound's magnitude, so 0.9 mV below 0.58 V weighs about 58 times less than 0.9 mV past the 10 mV centring bound, and the longer NAND2 channel that would narrow the offset was never taken. The receiver's misses therefore stand in `signoff/pending` with the signoff run's values. The DC sweep of the link bench changed from 0.25 mV to 2 mV steps while this run was going, after its fourth batch, which moves the trip point by about 0.2 mV. The run's report is `build/size/fitswing_rxen_1/report.md`.

The three stages narrow the receiver's VIH - VIL from 0.149 V to 2.2 mV at tt, 25 C (0.25 mV sweeps of `benches/rx.sp` on the loop's extraction), and on the pi3 line every SNR of the sign-off run is 2.27 or more, against 0.911 with one stage (`signoff run signoff/fitswing.toml` on a clean clone of commit d8765ec).

## The overdrive and the resets

The first loop held the first bit after idle at the cold corners with long resets (M4 L = 10 um, M11 L = 16 um). The waveforms show why. `doc/plots/overdrive.py` runs the link bench at tt and ss, -40 C, on the pi3 line and with no line, for three drivers on schematic netlists: the first loop's sizes (commit 769e2f3), the same with both resets at 0.13 um, and short resets with a 1 um by 2 um MOS capacitor on XN (NMOS, to VSS) and on XP (PMOS, to VDD). It plots A, GN, XN, GP, XP, X and the far end for the first bit after idle and for a bit after eight equal bits, on both edges.

![ss, -40 C, pi3 line](img/overdrive_ss_pi3.png)

The other figures are `img/overdrive_tt_pi3.png`, `img/overdrive_tt_noline.png` and `img/overdrive_ss_noline.png`. Read off those runs, on the falling edge of A (the rising edge is the mirror on XP):

| driver | XN after A falls, ss / tt | time below VSS, ss pi3 | A to XN at 0.4 V, ss pi3 | overdrive, ss pi3 | far-end low, first bit after idle, ss pi3 |
|---|---|---|---|---|---|
| first loop (resets 10 / 16 um) | -0.81 V / -0.92 V | 2.89 ns | 2.99 ns | 3.02 ns | 0.293 V |
| resets 0.13 um | -0.15 V / -0.12 V | 0.07 ns | 0.88 ns | 1.27 ns | 0.565 V |
| resets 0.13 um, 1 um x 2 um capacitors | -0.06 V / -0.06 V | 0.08 ns | 1.39 ns | 2.58 ns | 0.369 V |

The overdrive is timed from GN passing VDD / 2 until GN is back within 0.5 V of X, and the receiver trips at 0.537 V at ss, -40 C.

- A falling A couples through the gate of the long M4 into XN and throws it about 0.8 to 0.9 V below VSS. M7 must put that charge back before XN can rise, so M6 stays on and M2 off for 1.3 ns to 3.0 ns longer. Once XN is back at VSS it reaches 0.4 V within 0.02 to 0.10 ns. Below VSS, XN climbs about ten times more slowly than just above it, which fits M4's channel turning on again while its drain is below its gate; that part is inferred from the slopes, and no current was read.
- The reset itself is not slower. XN is at VSS before every falling A in all three drivers.
- The long M11 also spoils the no-line low level. When A falls, XP is thrown 0.28 to 0.69 V below VSS and M11 takes nanoseconds to restore it, so M9 stays on and ties X to GP, which M10 holds at VDD. At ss, -40 C with no line X climbs from 0.003 V to 0.24 V within the bit, the low noise margin of review row 47.
- A MOS capacitor lengthens the overdrive without the dip, by slowing XN from VSS to 0.4 V. A stays a sharp edge (0.03 to 0.05 ns from 20 % to 80 %, against 0.25 to 0.36 ns behind the long resets).

## Knobs that do not load A

Each knob was first run on schematic netlists at all 36 conditions of the loop (`fitswing sim benches/link.sp` with the three-stage receiver at its committed sizes, scripted outside the repository and not committed). Worst value of each row:

| driver | low noise margin | high noise margin | swing | SNR | delay_ns | delay_idle_ns | edges lost | at tt, 25 C, pi3: energy, worse delay |
|---|---|---|---|---|---|---|---|---|
| resets 0.13 um | -0.144 V (8 runs miss) | 0.019 V | 0.702 | 0.940 | 4.69 ns | 9.93 ns | 2 (5 runs) | 0.124 pJ, 8.53 ns |
| and capacitors 1 um x 1 um | -0.001 V (tt and ss, -40 C, pi3) | 0.033 V | 0.703 | 1.82 | 2.78 ns | 5.65 ns | 0 | 0.124 pJ, 4.89 ns |
| and capacitors 1 um x 2 um | 0.040 V | 0.052 V | 0.705 | 2.13 | 2.92 ns | 3.81 ns | 0 | 0.129 pJ, 3.08 ns |
| and capacitors N 0.74 um x 2.7 um, P 1.12 um x 1.8 um | 0.040 V | 0.052 V | 0.705 | 2.13 | 2.92 ns | 3.80 ns | 0 | 0.129 pJ, 3.08 ns |
| no capacitors, M7 and M14 at L = 2 um | 0.017 V | 0.034 V | 0.706 | 2.03 | 2.83 ns | 4.26 ns | 0 | 0.126 pJ, 3.58 ns |

The swing column is the worst of the swing row, always at ff, 125 C on 5.25 mm, and it misses its 0.70 bound in every driver. The capacitors of the fourth line fill the diffusion windows of the rows (0.74 um N, 1.12 um P) and give the same gate area as 1 um by 2 um. They were kept as the loop's start, and the lengths of M7 and M14 stay knobs of the loop beside them. The internal input stage, the third knob of the plan, was not tried, because the first two held every row but the swing on schematic netlists.

The capacitors are M15 (NMOS, gate XN, drain, source and bulk on VSS) and M16 (PMOS, gate XP, on VDD). Each is drawn as its own column, M15 in the lower row and M16 in the upper, at the width of the diffusion window, so that its length is the smallest for its area. At the start lengths the cell is 11.04 um wide, against 9.12 um with both capacitors at 0.13 um, so the two columns cost four sites beyond their smallest length. That is more than two sites, and we keep them because a capacitance of this size cannot be had in less width here. The rows give M15 and M16 no diffusion taller than the windows, and the other knob that met the same rows costs nearly as much: M7 and M14 at 2 um, with both capacitors at 0.13 um, give 10.56 um, three sites more (`fitswing build` of both size sets). Sharing diffusion between the columns is the next issue's work.

## The second driver loop

`fitswing size fitswing_ddcd_4 --write` ran on 2026-12-20 on 7 cores from the capacitors of the fourth line above, with both resets at 0.13 um and the receiver at the sizes of its run on this bench. It spent its count of 60 evaluations in 60 min without converging. Its report (`build/size/fitswing_ddcd_4/report.md`) gives every value below.

| device | start | chosen |
|---|---|---|
| M2 L | 0.5 | 0.25 |
| M9 L | 1.25 | 0.5 |
| M7 L | 0.5 | 0.5 |
| M14 L | 0.13 | 0.13 |
| M15 L (W 0.74 um) | 2.7 | 1.5 |
| M16 L (W 1.12 um) | 1.8 | 0.9 |

On the extracted start point every row held but the swing at ff, 125 C on 5.25 mm, 0.7071. Each accepted step lowered that excess, by a shorter M15, then shorter M9 steps, then a shorter M16 and M2, to 0.7011 at the chosen sizes, while the energy-delay product at tt, 25 C on the pi3 line rose from 0.412 to 0.553 pJ ns. The loop ranks a point by its violation first, so it pays any amount of the objective for a smaller miss. The swing row still misses by 0.0011, and the count was spent, so a longer run might still move. The input charge is 9.55 fF to 10.12 fF at the nine conditions of `a_cap`, against 12 fF.

The receiver's loop then ran again on the driver's levels (`fitswing size fitswing_rxen_1 --write`, 19 evaluations in 25 min on 8 cores, converged). It narrowed the NAND2's NMOS pair from 0.74 um to 0.73 um, which put the trip point at tt, 25 C on the pi3 line 0.4 mV from the middle of the far-end levels (the highest low level and the lowest high level of the data pattern, 0.508 V and 0.694 V in the sign-off run). Its 30 mismatch samples span 0.5799 V to 0.6206 V at three sigma, 40.7 mV against the row's 40 mV, so no centring can meet `rx_offset` at these sizes. Both pairs are at or near the width of their diffusion windows. The longer channel of 0.15 um, which would narrow the spread, moved the trip point so far that its single step scored a violation of 0.30 to 0.33 against 0.008, and the compass search cannot move a width and the length at once. The row stays in `signoff/pending` with its value.

### Results at the second loop's sizes

Worst value of each row, from `signoff run signoff/fitswing.toml` in the 2-core CI run on a clean clone of commit a9a21c6 (27 runs a link row, 9 for `a_cap`), the same to the printed digit as the 8-core run before it:

| row | bound | worst | where | runs that miss |
|---|---|---|---|---|
| low_noise_margin | at least 0 V | 0.019 V | tt, -40 C, pi3 | 0 |
| high_noise_margin | at least 0 V | 0.005 V | tt, -40 C, pi3 | 0 |
| low_floor | at least 0.10 | 0.168 | ff, 125 C, 5.25 mm | 0 |
| high_ceiling | at most 0.90 | 0.870 | ff, 125 C, 5.25 mm | 0 |
| swing | at most 0.70 | 0.7011 | ff, 125 C, 5.25 mm | 1 |
| snr | at least 1 | 1.90 | ff, -40 C, pi3 | 0 |
| link_delay | at most 5.0 ns | 3.21 ns | ff, 125 C, pi3 | 0 |
| idle_delay | at most 9.0 ns | 4.97 ns | ff, -40 C, pi3 | 0 |
| static_current | at most 1.0 uA | 0.115 uA | ff, 125 C, pi3 | 0 |
| a_cap | at most 12 fF | 10.12 fF | ff, -40 C | 0 |
| rx_offset | 0.58 V to 0.62 V | 0.5799 V to 0.6206 V | tt, 25 C, 30 mismatch samples | both sides |

In the same run, at tt, 25 C on the pi3 line the link takes 0.127 pJ a bit, of which 0.0037 pJ in the kit gate and 0.103 pJ in the driver, and its worse delay is 4.40 ns (the first bit after idle, from the kit gate's input). The first loop's driver on the same bench took 0.199 pJ and 3.22 ns (`fitswing sim benches/link.sp` on the extracted cells of commit d8765ec). Energy fell by 36 %, the worse delay grew by 37 %, and the energy-delay product fell from 0.641 to 0.558 pJ ns. The cell is 11.04 um wide (83.46 um2) against 23.52 um, and A draws 9.5 fF to 10.1 fF against 221 fF to 277 fF. The resets' short channels raise the peak supply current, which no row bounds: 0.770 mA at tt, 25 C on the pi3 line (`peak_vdd_ma` of the sign-off run) against 0.735 mA in the run of commit d8765ec, and the review runs read 1.006 mA against 0.861 mA at ff, 125 C on 5.25 mm (review row 54).

### Line ranges at the second loop's sizes

`make ranges` ran the link bench at both cells' chosen sizes on the pi3 line and on 0 to 16 mm of Metal4 with 50 fF (`signoff sim signoff/fitswing.toml link --at line_um=...`, nine runs a line, 171 runs in 13 min on 8 cores, 2026-12-20), and `benches/ranges.py` took the worst value of every link row at each line.

| line | rows missed, worst value | working | low-swing |
|---|---|---|---|
| pi3 | none | yes | yes |
| 0 to 2 mm | the swing rows only (swing 0.89 to 1.00) | yes | no |
| 3 mm | low_floor 0.089 (ss, 125 C) and swing 0.756 (ff, 125 C) | yes | no |
| 4 mm to 5 mm | swing 0.725 to 0.705 (ff, 125 C) | yes | no |
| 5.25 mm | swing 0.701 (ff, 125 C) | yes | no |
| 5.5 mm to 6.5 mm | none | yes | yes |
| 7 mm | low_noise_margin -0.006 V (ss, -40 C), high_noise_margin -0.004 V (tt, -40 C) | no | no |
| 8 mm | low_noise_margin -0.046 V (ss, -40 C), high_noise_margin -0.036 V and delay_idle_ns 9.3 ns (tt, -40 C) | no | no |
| 10 mm | both noise margins, snr 0.90, delay_ns 7.08 ns, 4 edges lost | no | no |
| 12 mm to 16 mm | every functional row, 4 to 8 edges lost | no | no |

By the rule of review row 39 the working range's long end is 6.5 mm, the longest line up to which every functional row holds at every condition, and no edge is lost up to 8 mm. The swing rows hold from 5.5 mm to 6.5 mm. The rows of the limits file still sit at 5.75 mm and 5.25 mm, as `plan:ranges:working_long_end` and `fitswing:spec:swing` say.
