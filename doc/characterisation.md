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

signoff's arcs decks (under `build/signoff/fitswing/models/fitswing_ddcd_4/`) run each point as a transient from the DC operating point, holding the input before its ramp. That is the state of our late tables. Only where a table misses does signoff also try other ways into the same state, such as a start after the opposite edge. A DDCD arc started 10 ns after the opposite edge differs from one started at the DC operating point by 10.2 % (rise) and 5.4 % (fall) at 0.0186 ns and 0.01 pF at tt (`tests/characterise/start_state.py`), so the start state is pinned.

## Results

In the clean-clone CI run of commit 9a1facc on 2026-12-20, `signoff run signoff/fitswing.toml` passes logic (17 items), liberty (58 items) and rebuilt at all four corners. Arcs passes 99 of 124 items. The other 25 stand in `signoff/pending` as 'tool:' rows, and our own checks stand in for them:

- Every delay and slew from the receiver's A (23 items). For a pin with stated levels signoff takes the library's slew thresholds as shares of those levels, so its ramp for a given index is five times longer than the library's thresholds say. It measures X's slew as shares of VDD, and OpenSTA hands that slew to A unchanged, so only VDD shares keep the lane consistent. At typ, 6 ns and 20 fF our table gives 0.823 ns (rise) where signoff's ramp gives 1.471 ns. `tests/characterise/receiver_a.py` simulates the middle grid point at typ and at slow_1p08V_m40C with our ramp and agrees within 0.2 %.
- The receiver's energy at fast_1p32V_m40C, where the draw took the arc from A and the longer ramp adds conduction from VDD to ground (3.53 fJ in the table, 7.95 fJ by signoff's ramp).
- The DDCD's energy at slow_1p08V_125C. signoff integrates over about 1 ns, set by the table's delays, while the driver draws supply current for nanoseconds after X has switched (1.3 uW 15 ns after a fall at 1 fF). Over our 10 ns bit a rise and a fall take 89.8 fJ, over the first 1 ns 36.7 fJ, and signoff reads 26.8 fJ. `tests/characterise/energy.py` integrates its own runs and agrees within 0.1 % at typ and at slow_1p08V_125C, and within 1.5 % for the receiver's EN arc.

Second measurements on the libraries of commit 9a1facc, each a ctest of `make check`, from runs of 2026-12-20:

| test | compares | result |
|---|---|---|
| `tests/characterise/pin_capacitance.py` | Liberty `capacitance` at typ against the mean of small-signal C(V) over the swing | ddcd A 0.2355 against 0.2476 pF (-4.9 %), rxen A 5.99 against 6.09 fF, EN 2.57 against 2.63 fF; limit 15 % |
| `tests/characterise/leakage.py` | each state's leakage at typ against an `.op` of that state | within 0.1 % for all six states; limit 5 % |
| `tests/characterise/early_point.py` | the early DDCD table at 0.3294 ns and 0.12 pF against our own run-up at -40, 25 and 125 C | 0.2737 against 0.2749 ns (rise), 0.2830 against 0.2832 ns (fall); limit 5 % |
| `tests/characterise/energy.py` | rise plus fall energy at the least slew and load | as above |
| `tests/characterise/receiver_a.py` | the receiver's A arcs at the middle grid point | as above |
| `tests/flow/dont_use.sh` | a kit-cell design with a 1.1 mm loaded net, synthesised and repaired with our libraries loaded and no DONT_USE_CELLS | no fitswing cell; repair inserted 5 kit buffers |

The flow test's run without `dont_use` (on a copy) shows the attribute's effect in OpenROAD, whose list of usable buffers then holds `fitswing_ddcd_4`. Neither abc nor the resizer picked a fitswing cell in that run either, so for synthesis the test cannot show that the attribute is what keeps our cells out (`tests:dont_use_synthesis_probe`).

## The lane in OpenSTA

`tests/sta/lane.py` times an input port, `fitswing_ddcd_4`, the pi3 line as SPEF, `fitswing_rxen_1` and an output port with 5 fF, with the late views as -max and the early views as -min, and runs the link bench on the extracted netlists at the same conditions. Its table from the clean-clone CI run of commit 9a1facc on 2026-12-20:

| case | STA path (ns) | bench | bench (ns) | error |
|---|---|---|---|---|
| late, typ_1p20V_25C | 2.7668 | delay_idle_ns, tt, 25 C | 2.7838 | -0.6 % |
| late, slow_1p08V_125C | 3.3824 | delay_idle_ns, ss, 125 C | 3.3999 | -0.5 % |
| late, fast_1p32V_m40C | 2.3685 | delay_idle_ns, ff, -40 C | 2.4486 | -3.3 % |
| late, slow_1p08V_m40C | 3.5408 | delay_idle_ns, ss, -40 C | 3.3674 | +5.2 %, listed miss |
| early, typ_1p20V_25C | 2.6006 | delay_least_ns, tt, -40 / 25 / 125 C | 1.7223 / 1.7759 / 1.8928 | +51.0 / +46.4 / +37.4 %, listed misses |
| early, slow_1p08V_125C and slow_1p08V_m40C | 3.1399 and 3.1402 | delay_least_ns, ss, -40 / 125 C | 2.7813 / 2.6122 | +12.9 / +20.2 %, listed misses |
| early, fast_1p32V_m40C | 2.2838 | delay_least_ns, ff, -40 / 125 C | 1.4134 / 1.6954 | +61.6 / +34.7 %, listed misses |

The late views time the first bit after idle within 5.2 % at every corner. The early views do not bound the fastest edge of the line. After a single bit the line's far end has not left the trip point's neighbourhood, so the return edge needs little of the wire's delay, while STA charges the whole wire from a full transition at the driver. An NLDM table at a bare load has no way to hold that state. Until the block's constraints carry it, a hold check across a low-swing lane needs an early derate of at most 0.6 on the lane's cells and wire (the worst ratio above is 1.4134 / 2.2838 = 0.62, at ff, -40 C).

## Run time

Both runs were made on 2026-12-20 on this tree's netlists and wrote the same eight files byte for byte.

| run | cores | time |
|---|---|---|
| `fitswing characterise --jobs 8`, 7 run-up decks and 204 table decks | 8 | 3 min 34 s (23.4 CPU-minutes) |
| `taskset -c 0,1 fitswing characterise --jobs 2` | 2 | 11 min 15 s (21.7 CPU-minutes) |

The plan's budget in "Build and CI" was 8 minutes on 8 cores and 26 minutes on 2 for both views, and both runs are inside it. The DDCD takes most of it. In the 8-core run its 53 late and DC-start decks took 10.3 CPU-minutes, its 7 run-ups 1.3 and its 49 early decks 10.2, against 2.1 for the receiver's 102 decks. Before the run-up was shared, each early deck simulated its own bit, and the early decks took 15.1 CPU-minutes.
