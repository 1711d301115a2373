# fitswing

fitswing is a standard-cell library for IHP SG13G2 at 1.2 V built around the Dynamic Diode-Connected Driver (DDCD) of "Low Swing Signaling Using a Dynamic Diode-Connected Driver" (M. Ferretti, P. A. Beerel), section 3.1. A DDCD drives a long on-chip wire between about Vtn and VDD - |Vtp| with one series transistor per side, and an inverter with an enable (`fitswing_rxen_N`) receives it. The cells are meant for long wires beside RF and analog blocks, where a full-swing buffer costs energy and injects supply current. One C++ program, `fitswing`, holds each cell's device list and writes from it the layout (GDS, through its own writer), the schematic, the LEF and the Verilog model, so that LVS checks the generator's wiring against the intended netlist.

## Cells

| cell | size (um) | site | pins | function |
|---|---|---|---|---|
| fitswing_ddcd_4 | 7.68 x 7.56 | CoreSiteDouble | A, X, VDD, VSS | X = A, reduced swing |
| fitswing_rxen_1 | 1.92 x 3.78 | CoreSite | A, EN, Y, VDD, VSS | Y = !(A & EN) |

The sizes are those of `signoff run signoff/fitswing.toml` on this tree. The other cells of the first release (DDCD drives 2 and 8, the receiver at drive 2 and the reference buffers) are listed in `signoff/pending` until they are built, and so is everything else of the plan that does not exist yet.

`fitswing_ddcd_4` is two rows tall, with VSS on both outer rails and VDD in the middle, and declares its site in `lef/fitswing_sites.lef`. The lower row holds half of M1, half of M8 and the helpers of the NMOS driver, the upper row the other halves and the helpers of the PMOS driver. The device sizes in `cells/sizes.toml` are start values from the schematic-level decks in `benches/start/`, not yet sized on extracted netlists. The layout style is described in `doc/layout.md`.

## Building

Two commands, from the repository's root:

| command | does |
|---|---|
| `make` | builds the tool and writes every cell's GDS, LEF, schematic and Verilog model under `build/` |
| `make check` | runs the unit tests (ctest) and then `signoff run signoff/fitswing.toml` on what `make` built |

`make views` copies the freshly built LEF, schematics and Verilog models over the committed ones in `lef/`, `cells/` and `verilog/`. Signoff's rebuilt check fails while they differ.

The tool itself: `fitswing cells` lists the library, `fitswing build [CELL ...] --sizes cells/sizes.toml --out build` writes the views, and `fitswing netlist CELL` prints a schematic. Each subcommand takes `--help`. Only the kit `ihp-sg13g2` is known, and an unknown kit, a missing sizes file or a garbled one stops the tool with a message before it writes anything.

## What the project needs

- Debian packages: cmake, g++, make, catch2, libtomlplusplus-dev, nlohmann-json3-dev, libcli11-dev, libfmt-dev. `.ci/run` installs them.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Magic, netgen, KLayout and ngspice, and `$PYTHON_EXE` pointing at a Python with the `klayout` module (the GDS read-back test uses it).
- `signoff`, the sign-off command of this machine. `make check` runs it, and its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing check is on the pending list, so the library is not yet signed off.

## Open items

`signoff/pending` holds every check and figure that is not met yet and every cell, row, fault, bench, block and study of the plan that is not built yet, each with its reason. CI prints it. No release is cut while it holds a row.

## CI

`.ci/run` installs the packages, runs with an empty `HOME`, calls `make` and `make check`, and fails when signoff fails. Step times of the run of `.ci/run` on a clean clone on 2026-12-19 (8 cores):

| step | time |
|---|---|
| Debian packages (already present) | 1 s |
| make: the tool, the cells and their views | 12 s |
| make check: unit tests (1 s) and signoff run (5 s) | 7 s |
| total | 20 s |
