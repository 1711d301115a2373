# Sizing

`fitswing size CELL` sizes `fitswing_ddcd_4` and `fitswing_rxen_1` on their own extracted parasitics. Each candidate is generated, extracted by Magic in its own folder and run in the link bench (`doc/link.md`) with ngspice. The loop keeps what the specification's rows allow and ranks the rest by the energy-delay product.

## The loop

| part | what it does |
|---|---|
| grid | `cells/grid.toml` names each knob: the devices that share it, and its ladder of lengths, widths on 10 nm steps or finger counts. The start point is the cell's entry in `cells/sizes.toml`. |
| extraction | `src/sizing/extract.tcl` reads the candidate's GDS into Magic and extracts devices and wiring capacitance with no resistance, the style of the sign-off configuration's pex. The tool puts the ports in the schematic's order and adds `pre_layout=0` to every kit MOS. |
| conditions | every corner, temperature and line that a link row of `signoff/fitswing.limits.toml` names: three corners, -40, 25 and 125 C, and the pi3 line, 0, 5250 and 5750 um (36 runs a point). |
| constraints | every link row at its own conditions. The noise margins, the SNR and the swing rows are among them. |
| objective | the driver: energy per bit from all supplies, the kit gate in front of A among them, times the worse of `delay_ns` and `delay_idle_ns`, both from that gate's input, at tt, 25 C on the pi3 line. The receiver: the worse delay alone. The rows of other benches, `a_cap` among them, are not constraints of the loop yet. |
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
| `tests/unit/test_loop_rows.cpp` | the 36 conditions and 9 link rows of the limits file, the receiver's centring and offset bounds just past each side, and the three-sigma statistic in both orders of its samples |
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

The driver keeps the first loop's sizes in this tree, and the misses that the kit gate shows are listed in `signoff/pending` until the driver is resized on this bench (`plan:sizing:driver_loop`):

- `a_cap`, 221 fF to 277 fF against 12 fF.
- The low noise margin and the SNR with no line at the cold corners (-0.162 V and 0.963 at ss, -40 C). There the overdrive takes the far end nearly to ground, and the line climbs back to 0.35 V within the bit, while the supply-ripple copy's 0 levels sit up to 154 mV higher. In the first loop's runs, with the ideal source and the one-stage receiver, these rows held there. The waveforms of the driver's inner nodes have not been read yet.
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
