# Characterisation

`fitswing characterise` writes the low-swing Liberty of `fitswing_ddcd_4` and `fitswing_rxen_1` and their Verilog models. It simulates `build/extracted/CELL.spice`, the netlist that `signoff extract` writes and that signoff's own checks simulate, with the kit's models through the tool's ngspice runner. Each deck holds one arc at one input slew: seven instances of the cell, one for each load of the index, for each edge of the related input, fourteen in all, each with its own VDD and input source. The early decks of a DDCD share a run-up: one deck a condition sends the bit from the DC operating point into all fourteen instances, ngspice writes its end state with `wrnodev`, and every slew's deck starts from those node voltages as `.ic` lines. ngspice writes the waveforms with `wrdata`, and the tool measures them itself (`src/characterise/measure.cpp`). `make` runs it after `signoff extract`, and `make library` copies `build/lib` and `build/verilog` over the committed `lib/` and `verilog/`, which signoff's rebuilt check compares.

## Libraries

| file | conditions | use |
|---|---|---|
| `lib/fitswing_ls_typ_1p20V_25C.lib` | tt, 1.20 V, 25 C | late view, signoff |
| `lib/fitswing_ls_slow_1p08V_125C.lib` | ss, 1.08 V, 125 C | late view, signoff |
| `lib/fitswing_ls_fast_1p32V_m40C.lib` | ff, 1.32 V, -40 C | late view, signoff |
| `lib/fitswing_ls_slow_1p08V_m40C.lib` | ss, 1.08 V, -40 C | late view, signoff (the DDCD's slowest corner) |
| `lib/fitswing_ls_CORNER_early.lib` | the least over the corner's process and VDD at -40 C, its own temperature and 125 C | `read_liberty -min`; our own tests only |

Every cell has `dont_use : true` in every file, and every file says in its header that it is generated and by what. The Verilog models carry `specify` delays from the typical late Liberty, each the entry at the middle of its table's index (the fourth slew and the fourth load).

## Method

| item | choice |
|---|---|
| delay | input at 50 % of VDD to output at 50 % of VDD |
| slew | 45 % to 55 % of VDD, divided by `slew_derate_from_library` = 1/6, so a table slew is the 20 % to 80 % equivalent of a straight ramp |
| input ramp | straight; a table slew s gives a full 0 to VDD ramp of s/0.6, and the receiver's A ramps between 0.4 and 0.6 of VDD in s/3 (the same slope) |
| late start | the DC operating point with the input at its first level, held 0.5 ns |
| early start | the least over the DC operating point and the return edge after one 10 ns bit sent from it (DDCD), at each of the corner's temperatures; the bit's end state is shared by every slew |
| load | the bare index load; a receiver's pin capacitance is added by STA |
| internal energy | VDD's energy from the ramp's start over one 10 ns bit (longer where the output crosses its far slew threshold later than 1 ns before that), less the DC power of the state before the edge until the output's 50 % crossing and of the state after it from then, less half the load's charge times VDD; `rise_power` and `fall_power` each hold the mean of a rise and a fall |
| EN arcs | A held at 0.6 of VDD, its stated 1. With A at VDD the EN-to-Y rise is slower and the fall faster than the tables, so a timed EN path on a near-full-swing line needs its own margin |
| leakage | all sources at the DC operating point of each state; the receiver's A at 0.4 or 0.6 of VDD |
| pin capacitance | charge from the input's source over the input's swing, at the least slew and load, the mean of both edges |
| solver | gear integration, `reltol=1e-5`; at 1e-3 the receiver's EN slew at 174 ps and 10 fF read 28 % high in a rerun of its deck on 2026-12-20 |

| cell | related pin | slews (ns) | loads (pF) | limits |
|---|---|---|---|---|
| fitswing_ddcd_4 | A | the kit's, 0.0186 to 2.5074 | 0.001 to 1.8 | `max_capacitance` 1.0045 pF on X, 5.75 mm of minimum-width Metal4 and its 50 fF far-end load, the long end of the working range |
| fitswing_rxen_1 | A | 0.2 to 40 | 0.001 to 0.15 | `max_transition` 40 ns on A; the far end of the pi3 line has a 20 % to 80 % equivalent of about 25 ns |
| fitswing_rxen_1 | EN | the kit's | 0.001 to 0.15 | `max_capacitance` 0.15 pF on Y |

The receiver's loads stop at 0.15 pF because its pull-down is weak with A at 0.6 of VDD. At ss, -40 C it takes 12 ns to bring Y down through 0.15 pF.

The pi3 line of "Low Swing Signaling Using a Dynamic Diode-Connected Driver" (section 2) has 1.7 pF, past `max_capacitance`, so OpenSTA reports it as a violation on the lane below. Its resistance shields most of that from the driver, and the link bench's rows hold on it.

## Signoff's start state

signoff's arcs decks (under `build/signoff/fitswing/models/fitswing_ddcd_4/`) run each point as a transient from the DC operating point, holding the input before its ramp. That is the state of our late tables. Only where a table misses does signoff also try other ways into the same state, such as a start after the opposite edge. A DDCD arc started 10 ns after the opposite edge differs from one started at the DC operating point by 9.4 % (rise) at 0.0186 ns and 0.35 pF at tt, so the start state is pinned (`tests/characterise/start_state.py`, in a ctest run of 2026-12-20 on the tree of commit a9a21c6). At 0.01 pF the driver with the MOS capacitors differs by only 3.2 % (rise) and 4.0 % (fall), where the first loop's driver differed by 10.2 % and 5.4 %. The test's cases at 0.01 pF ask for more than 5 %, so both stand as listed misses (`tests:start_state:*`).

## Results

In the 2-core CI run on a clean clone of commit a9a21c6 on 2026-12-20, at the second driver loop's sizes, logic (17 items), liberty (58 items) and rebuilt (15 items) pass at all four corners. Arcs passes 81 of 94 items. The other 13 are delays and slews from the receiver's A, which stand in `signoff/pending` as 'tool:' rows, and our own checks stand in for them:

- For an input with stated levels, signoff takes the library's slew thresholds as shares of those levels and has no setting for shares of VDD. Our tables take every slew as a share of VDD, because OpenSTA hands X's slew to A as it is and a lane needs one basis on X and A. signoff's ramp for a given index is therefore five times longer. At typ, 6 ns and 20 fF our table gives 0.539 ns (rise) where signoff's ramp gives 0.963 ns. `tests/characterise/receiver_a.py` simulates the middle grid point at typ and at slow_1p08V_m40C with our ramp and agrees within 0.4 %.

The DDCD's energy items pass at every corner since its `[[cell]]` entry sets `step_ns = 10`, one bit, the window of our energy tables. Before, signoff's window of four delays and five transitions, about 1 ns, cut the supply current that a DDCD draws for nanoseconds after X has switched (26.8 fJ against 89.8 fJ at slow_1p08V_125C). The receiver's energy item at fast_1p32V_m40C, which signoff's longer ramp from A had failed, passes with the three-stage receiver.

Second measurements, each a ctest of `make check`, from a ctest run of 2026-12-20 on the tree of commit a9a21c6 unless a row says otherwise:

| test | compares | result |
|---|---|---|
| `tests/characterise/pin_capacitance.py` | Liberty `capacitance` at typ against the mean of small-signal C(V) over the swing | ddcd A 9.85 against 9.50 fF (+3.6 %), rxen A 6.32 against 6.40 fF (-1.4 %), EN 2.60 against 2.66 fF (-2.2 %); limit 15 % |
| `tests/characterise/leakage.py` | each state's leakage at typ against an `.op` of that state | within 0.1 % for all six states; limit 5 % |
| `tests/characterise/early_point.py` | the early DDCD table at 0.3294 ns and 0.12 pF against our own run-up at -40, 25 and 125 C | 0.2987 against 0.3099 ns (rise), 0.2941 against 0.2959 ns (fall); limit 5 % |
| `tests/characterise/energy.py` | rise plus fall energy at the least slew and load | as above |
| `tests/characterise/receiver_a.py` | the receiver's A arcs at the middle grid point | as above |
| `tests/flow/dont_use.sh` | a kit-cell design with a 1.1 mm loaded net, synthesised and repaired with our libraries loaded and no DONT_USE_CELLS | no fitswing cell; repair inserted 5 kit buffers |

Three more second measurements came with the kit gate in front of A and the three-stage receiver, each a ctest of `make check`:

| test | compares | result |
|---|---|---|
| `tests/characterise/source_energy.py` | `energy_source_bit_pj` with a 250 fF capacitor in place of the driver against C VDD^2 per rising edge of A plus the gate's own energy with no load, at tt | 0.042085 against 0.041916 pJ (+0.40 %); limit 5 % |
| `tests/characterise/input_cap.py` | `a_cap_ff` of `benches/input.sp` at tt against the Liberty pin capacitance of A | 9.83 against 9.85 fF (-0.2 %, the larger edge against the mean of both); limit 15 % |
| `tests/characterise/receiver_window.py` | VIL, VIH and the window of the link bench, run with a 0.25 mV sweep, against `benches/rx.sp` on the receiver alone, at tt | equal to 1 uV (window 2.23 mV); limits 0.2 mV and 0.4 mV |

The first is from a run of 2026-12-20 on the one-stage receiver, which its figure does not depend on. The other two are from the same ctest run.

The MOS capacitors of the driver have their own second measurement. `tests/characterise/mos_cap.py` runs `benches/mos_cap.sp`, which ramps the gate of an NMOS at M15's start size (0.74 um by 2.7 um) and of a PMOS at M16's (1.12 um by 1.8 um) with |Vgs| from 0.6 V to VDD at tt, and compares the charge with Cox W L from the oxide thickness and permittivity of the kit's model cards, with their overlap and fringe terms. The simulation gives 25.08 fF and 24.39 fF against 31.35 fF and 35.11 fF, -20.0 % and -30.5 % against a limit of 10 %, so both cases are listed misses. The cards model the quantum shift of the inversion charge and poly depletion, which hold the inversion capacitance below Cox, and with both switched off in a copy of the cards the gaps were -6.7 % and -6.9 %. The test still bounds a factor of 2.

The flow test's run without `dont_use` (on a copy) shows the attribute's effect in OpenROAD, whose list of usable buffers then holds `fitswing_ddcd_4`. Neither abc nor the resizer picked a fitswing cell in that run either, so for synthesis the test cannot show that the attribute is what keeps our cells out (`tests:dont_use_synthesis_probe`).

## The lane in OpenSTA

`tests/sta/lane.py` times an input port, `fitswing_ddcd_4`, the pi3 line as SPEF, `fitswing_rxen_1` and an output port with 5 fF, with the late views as -max and the early views as -min, and runs the link bench on the extracted netlists at the same conditions. The lane starts at A, so it is compared with the bench's delays from A: `delay_idle_a_ns` for the late path and `delay_least_ns` for the early one. In the bench A is driven by the kit's `sg13g2_buf_2`, whose edge into the driver's 10 fF is about as fast as the lane's input transition of 0.06 ns. Its table from the same ctest run:

| case | STA path (ns) | bench | bench (ns) | error |
|---|---|---|---|---|
| late, typ_1p20V_25C | 2.8697 | delay_idle_a_ns, tt, 25 C | 4.3155 | -33.5 %, listed miss |
| late, slow_1p08V_125C | 3.5290 | delay_idle_a_ns, ss, 125 C | 3.6891 | -4.3 % |
| late, fast_1p32V_m40C | 2.4525 | delay_idle_a_ns, ff, -40 C | 4.9063 | -50.0 %, listed miss |
| late, slow_1p08V_m40C | 3.7184 | delay_idle_a_ns, ss, -40 C | 3.7700 | -1.4 % |
| early, typ_1p20V_25C | 2.5521 | delay_least_ns, tt, -40 / 25 / 125 C | 1.3433 / 1.4328 / 1.6125 | +90.0 / +78.1 / +58.3 %, listed misses |
| early, slow_1p08V_125C and slow_1p08V_m40C | 3.2291 and 3.2294 | delay_least_ns, ss, -40 / 125 C | 2.3072 / 2.0670 | +40.0 / +56.2 %, listed misses |
| early, fast_1p32V_m40C | 2.2243 | delay_least_ns, ff, -40 / 125 C | 1.3359 / 1.5957 | +66.5 / +39.4 %, listed misses |

With the first loop's driver the late views timed the first bit after idle within 6.2 % at every corner. With the second loop's driver they still do at ss, but at tt and ff the bench's first bit after idle takes 1.5 to 2 times the STA path. After idle the overdrive pulls X past the trip point within about 1.5 ns, and X then settles at its diode level, 0.53 V for a 0 and 0.67 V for a 1 at tt, 25 C, about 70 mV from the trip point. The far end of the pi3 line approaches that level along the line's RC and crosses the trip point 3 to 4 ns after A (copies 4 and 5 of the sign-off run at tt, 25 C on the pi3 line). The driver's table at a bare load sees the overdrive alone. A setup check across a low-swing lane therefore needs a late derate of at least 2.0 on the lane's cells and wire until a view holds this (`plan:block:lane_setup_derate`).

The early views do not bound the fastest edge of the line either. After a single bit the line's far end has not left the trip point's neighbourhood, so the return edge needs little of the wire's delay, while STA charges the whole wire from a full transition at the driver. An NLDM table at a bare load has no way to hold that state. A hold check across a low-swing lane needs an early derate of at most 0.52 on the lane's cells and wire (the worst ratio above is 1.3433 / 2.5521 = 0.526, at tt, -40 C; it was 0.65 with the first loop's driver).

## Run time

Both runs were made on 2026-12-20 on the netlists of the first loop's driver and wrote the same eight files byte for byte. On the tree of commit a9a21c6, with the MOS capacitors, `make views library` took 3 min 2 s on 8 cores (19.3 CPU-minutes, `signoff extract` and the tool's build included).

| run | cores | time |
|---|---|---|
| `fitswing characterise --jobs 8`, 7 run-up decks and 204 table decks | 8 | 3 min 34 s (23.4 CPU-minutes) |
| `taskset -c 0,1 fitswing characterise --jobs 2` | 2 | 11 min 15 s (21.7 CPU-minutes) |

The plan's budget in "Build and CI" was 8 minutes on 8 cores and 26 minutes on 2 for both views, and both runs are inside it. The DDCD takes most of it. In the 8-core run its 53 late and DC-start decks took 10.3 CPU-minutes, its 7 run-ups 1.3 and its 49 early decks 10.2, against 2.1 for the receiver's 102 decks. Before the run-up was shared, each early deck simulated its own bit, and the early decks took 15.1 CPU-minutes.
