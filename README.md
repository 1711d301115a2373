# fitswing

fitswing is a standard-cell library for IHP SG13G2 at 1.2 V built around the Dynamic Diode-Connected Driver (DDCD) of "Low Swing Signaling Using a Dynamic Diode-Connected Driver" (M. Ferretti, P. A. Beerel), section 3.1. A DDCD drives a long on-chip wire between about Vtn and VDD - |Vtp| with one series transistor per side, and an inverter with an enable (`fitswing_rxen_N`) receives it. The cells are meant for long wires beside RF and analog blocks, where a full-swing buffer costs energy and injects supply current. One C++ program, `fitswing`, holds each cell's device list and writes from it the layout (GDS, through its own writer), the schematic, the LEF and the Verilog model, so that LVS checks the generator's wiring against the intended netlist.

## Cells

| cell | size (um) | site | pins | function |
|---|---|---|---|---|
| fitswing_ddcd_4 | 11.04 x 7.56 | CoreSiteDouble | A, X, VDD, VSS | X = A, reduced swing |
| fitswing_rxen_1 | 3.36 x 3.78 | CoreSite | A, EN, Y, VDD, VSS | Y = !(A & EN) |

The sizes are those of `signoff run signoff/fitswing.toml` on this tree. The other cells of the first release (DDCD drives 2 and 8, the receiver at drive 2 and the reference buffers) are listed in `signoff/pending` until they are built, and so is everything else of the plan that does not exist yet.

`fitswing_ddcd_4` is two rows tall, with VSS on both outer rails and VDD in the middle, and declares its site in `lef/fitswing_sites.lef`. The lower row holds half of M1, half of M8 and the helpers of the NMOS driver, the upper row the other halves and the helpers of the PMOS driver. Besides the 14 devices of the paper's driver it has two MOS capacitors, M15 on XN (NMOS to VSS) and M16 on XP (PMOS to VDD), which lengthen the overdrive without loading A. The first loop had lengthened it with long resets on M4 and M11, which put 221 fF to 277 fF on A. Their gates threw XN and XP far past the rails on every edge of A (`doc/sizing.md`, "The overdrive and the resets"). The device sizes in `cells/sizes.toml` come from the second driver loop, on the bench with the kit gate in front of A and with `a_cap` among its constraints.

`fitswing_rxen_1` is a NAND2 input stage followed by two inverters, the last at the kit inverter's unit (N 0.74 um, P 1.12 um). The gain of the two inverters narrows the window between VIL and VIH from 0.149 V to about 2 mV at tt (`benches/rx.sp` in the clean-clone run of commit d8765ec, `doc/link.md`), so the receiver's sensitivity no longer dominates the noise budget, while the NAND2 alone sets the trip point. The loop sized the NAND2. The layout style is described in `doc/layout.md`.

## Line ranges and routing

A DDCD delivers a roughly fixed overdrive charge, so its far-end swing depends on the line. Each drive therefore states two ranges of minimum-width Metal4 line (0.631 ohm/um, 0.166 fF/um, with 50 fF at the far end). Every functional spec row holds over the working range, and the swing rows hold too over the low-swing range. The swing rows are stated for runs of at most eight equal bits, the longest in the link bench's data pattern. A line held longer drifts toward the rails, so the first edge after a long run or after idle swings wider, until the level-guard keeper holds the diode levels (`plan:later:keeper`). The first bit after idle is timed from the DC operating point by the `idle_delay` row. On a line shorter than the low-swing range the DDCD still works, with a near-full swing and no energy saved.

| cell | working range | low-swing range | no lost edge | from |
|---|---|---|---|---|
| fitswing_ddcd_4 | 0 to 5.75 mm stated, 0 to 6.5 mm measured | 5.25 mm to 5.75 mm stated, 5.5 mm to 6.5 mm measured | up to 8 mm | `make ranges` at the second driver loop's sizes, 2026-12-20 (`doc/sizing.md`) |

The scan ran every line from 0 to 16 mm at the three corners at -40, 25 and 125 C. Every functional row holds from 0 to 6.5 mm and on the pi3 line, and the swing rows hold from 5.5 mm to 6.5 mm. At 7 mm the noise margins fall just below zero at -40 C, and from 10 mm on edges are lost. The specification's rows and the Liberty's `max_capacitance` still state the working range as 0 to 5.75 mm, because a row at 6.5 mm would add nine link runs to every signoff run (`plan:ranges:working_long_end`). The stated low-swing range keeps its short end at 5.25 mm, where the swing at ff, 125 C is 0.7011 against 0.70 (`fitswing:spec:swing`).

A low-swing line must be routed with a VSS shield wire on Metal4 on each side at 1 um spacing. Without it a full-swing neighbour moves the far end of the pi3 line by 158 mV at 2 um spacing and by 84 mV at 4 um, more than the noise margins hold (`fitswing sim` runs of 2026-12-20 in `doc/link.md`, "Low-swing routing rule").

## The routed block

`blocks/link` carries two lanes, each `fitswing_ddcd_4` into `fitswing_rxen_1`, up a die 75 um by 1060 um, with kit flip-flops at both ends (`doc/block.md`). Each line runs 1007.39 um on minimum-width Metal4 with a VSS shield on each side at 1 um, drawn before routing and checked on the routed database. Both lanes lie inside the driver's working range (0 to 5.75 mm) and below its low-swing range (5.25 mm to 5.75 mm), so they swing nearly rail to rail. OpenRCX extracts 104.7 aF/um for the shielded line against the 166 aF/um of the Metal4 model, and `doc/routed_line.md` runs the extracted line in the link bench beside the model. Signoff's routed check passes on the block's GDS, DRC and LVS both, in the 2-core CI run of commit 2758305.

`fitswing_ddcd_4` crosses its middle VDD rail on Metal2, so a block that places it under a supply grid must remove the grid's via stacks inside it once placement is final (`blocks/link/keepout.tcl`, run before detailed routing). `make block_free` places and routes the same block with no fixed lanes, and the routed check passes on it too.

## Specification rows

The link bench (`benches/link.sp`, post-processed by `benches/post/link.py`), the input-charge bench (`benches/input.sp`) and the receiver bench (`benches/rx.sp`) carry the specification's rows in `signoff/fitswing.limits.toml`. In the link bench the kit's `sg13g2_buf_2` drives A, its supply is counted in the link's energy, and the delays of the rows start at its input. Every row must hold at the four corners at -40, 25 and 125 C, on the pi3 line and at both ends of its range. `doc/link.md` describes the benches and the noise budget of equation 3, and `doc/sizing.md` the results at the loop's sizes. In the CI run on a clean clone of commit a9a21c6 (2026-12-20) every row holds at every condition but two: the swing at ff, 125 C on 5.25 mm is 0.7011 against 0.70, and the receiver's offset band at three sigma is 0.5799 V to 0.6206 V against 0.58 V to 0.62 V. Both stand in `signoff/pending` with their values. A draws 9.5 fF to 10.1 fF against the 12 fF of `a_cap`. The area goals are signoff `[[goal]]` entries: the receiver is 7 sites wide against its goal of 8, and the driver's 23 double sites against its goal of 10 stand in `signoff/pending` as well.

## Building

Two commands, from the repository's root:

| command | does |
|---|---|
| `make` | builds the tool, writes every cell's GDS, LEF and schematic under `build/`, extracts the cells with `signoff extract`, characterises them into `build/lib` and `build/verilog`, and builds the block `blocks/link` in `build/block` with its checks |
| `make check` | runs the unit tests and the characterisation tests (ctest) and then `signoff run signoff/fitswing.toml` on what `make` built, the block included |

`make views` copies the freshly built LEF and schematics over the committed ones in `lef/` and `cells/`, and `make library` the Liberty and Verilog models into `lib/` and `verilog/`. Signoff's rebuilt check fails while they differ. The characterisation runs again only when the tool or `cells/sizes.toml` is newer than its last run.

`make block` builds the block and runs its checks, and `make line` runs the link bench on its longest extracted line (`doc/routed_line.md`). `make block_free` builds the block with no fixed lanes into `build/block_free`, outside CI, for `signoff run signoff/fitswing.toml -D block=block_free --only routed`.

`make size` runs the sizing loop outside CI (`doc/sizing.md`): `fitswing size fitswing_rxen_1 --write`, then `fitswing size fitswing_ddcd_4 --write` on the receiver's sizes and the receiver's loop again on the driver's levels, then `make views`, `make library` and `make ranges`, the line scan of the chosen sizes. CI runs a loop of two evaluations on one knob and one row instead (`tests/size_short.sh`).

The tool itself: `fitswing cells` lists the library, `fitswing build [CELL ...] --sizes cells/sizes.toml --out build` writes the layout views, and `fitswing netlist CELL` prints a schematic. `fitswing characterise [CELL ...] --netlists build/extracted --out build` writes the low-swing Liberty at four corners, its early views and the Verilog models (`doc/characterisation.md`). `fitswing sim DECK --corner CORNER --netlist FILE --post CMD` runs a bench through the tool's ngspice runner, one thread a run in a pool of workers, and prints its figures. `fitswing extract CELL` extracts a cell with the sizing loop's Magic script (`src/sizing/extract.tcl`), and `fitswing size CELL` sizes it on the grid of `cells/grid.toml` against the link and input rows of `signoff/fitswing.limits.toml`. A run whose log reports an abort, a too-small time step or an error, or that lacks its `complete = 1` figure, is an error. Each subcommand takes `--help`. Only the kit `ihp-sg13g2` is known, and an unknown kit, a missing or garbled sizes file, sizes grid or limits file, or a count of zero evaluations stops the tool with a message before it writes anything.

## Liberty and timing

`lib/fitswing_ls_CORNER.lib` holds the late views of both cells at typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C and slow_1p08V_m40C, the corner where a DDCD is slowest. `lib/fitswing_ls_CORNER_early.lib` holds the early views for `read_liberty -min`. Delays are taken at 50 % of VDD and slews between 45 % and 55 % of VDD, stated as 20 % to 80 % equivalents. Every cell is `dont_use`, so a design instantiates them by name. `max_capacitance` on X is 1.0045 pF, the long end of the working range, and `max_transition` on the receiver's A is 40 ns.

On the pi3 lane, OpenSTA with the late views is within 4.3 % of the link bench's first bit after idle from A at ss, but 33.5 % short at tt and 50 % short at ff. After idle the driver's overdrive ends within about 1.5 ns and X settles about 70 mV past the trip point, so the far end crosses it slowly, which a bare-load table cannot hold. The early views do not bound the line's fastest edge either (40 % to 90 % slow), because a bare-load table cannot hold the line's state after a single bit. A setup check across a low-swing lane therefore needs a late derate of at least 2.0005, and a hold check an early derate of at most 0.52, on the lane's cells and wire, and `blocks/link` takes 2.01 and 0.52. `doc/characterisation.md` has the table (a ctest run of 2026-12-20 on the tree of commit a9a21c6) and the checks that signoff's arcs check cannot make for these cells.

## What the project needs

- Debian packages: cmake, g++, make, catch2, libtomlplusplus-dev, nlohmann-json3-dev, libcli11-dev, libfmt-dev, python3. `.ci/run` installs them. The post-processing of the benches uses Python's standard library alone.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Magic, netgen, KLayout and ngspice, and `$PYTHON_EXE` pointing at a Python with the `klayout` module (the GDS read-back test and the coupling bench use it).
- OpenSTA (`sta`), Yosys and OpenROAD for the lane and flow tests, and OpenROAD-flow-scripts in `$FLOW_HOME` (`/opt/orfs/flow` when unset) for the block and the ihp-sg13g2 platform's wire values.
- `signoff`, the sign-off command of this machine. `make check` runs it, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing check is on the pending list, so the library is not yet signed off.

## Open items

`signoff/pending` holds every check and figure that is not met yet and every cell, row, fault, bench, block and study of the plan that is not built yet, each with its reason. CI prints it. No release is cut while it holds a row.

## CI

`.ci/run` installs the packages, runs with an empty `HOME`, calls `make` and `make check`, and fails when signoff fails. Step times of `taskset -c 0,1 .ci/run` on a clean clone of commit 14a36bd on 2026-12-21, with the two cores to itself, and of `.ci/run` on 8 cores on a clean clone of commit 87a5c3d, which changed only documents and the pending list after it. Both ended `SIGNOFF OPEN` with every open item on the pending list.

| step | 8 cores | 2 cores |
|---|---|---|
| Debian packages (already present) | 3 s | 5 s |
| make: the tool, the cells, `signoff extract` and the characterisation of 7 run-up decks and 204 table decks (178 s and 762 s), the block's flow and checks (70 s and 99 s) and the link bench on the routed line (29 s and 36 s) | 278 s | 899 s |
| make check: ctest, 158 tests | 138 s | 469 s |
| make check: signoff run, of which spec rows 182 s and 745 s, faults 494 s and 786 s, and the routed check 69 s and 125 s (some checks run side by side) | 681 s | 2004 s |
| total | 1100 s | 2908 s |

Two faults run only with `signoff run --release`. `ddcd_without_caps` would add 27 link runs, about 7 minutes (`plan:ci:fault_ddcd_without_caps`). `rxen_trip_high` can catch nothing while its row misses on the clean copy, and its 30 samples took about two minutes (`plan:ci:fault_rxen_trip_high`). The copy of the M2 fault builds its tool at -O1 without debug information, 74 s against 206 s at RelWithDebInfo in the run of 2758305, which took 3534 s in all with both changes still out.

A link run takes about 25 s of one core at tt on the pi3 line (1.7 s of DC sweep and 21.6 s of transient in a `fitswing sim` run of 2026-12-20). Its DC sweep steps 2 mV, because the sweep solves the whole deck at each step, and the crosstalk copy runs only where a line is coupled to its neighbours, which under the routing rule it is not.
