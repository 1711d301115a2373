# The routed block

`blocks/link` is a small block that carries low-swing lanes across a die 1 mm tall. Kit flip-flops launch each lane into a `fitswing_ddcd_4` at the bottom of the die, the driver's X runs up a shielded Metal4 line, and a `fitswing_rxen_1` at the top feeds a capture flip-flop. It is built with OpenROAD-flow-scripts on the ihp-sg13g2 platform from the freshly built cells (`make block`), and signoff's routed check runs the kit's DRC and LVS on its GDS.

| port | direction | function |
|---|---|---|
| clk | in | clock of every flip-flop, 10 ns |
| en | in | EN of every receiver |
| d[1:0] | in | data into the launch flip-flops |
| q[1:0] | out | data out of the capture flip-flops, d two cycles later |

The receiver's Y is the inverse of its A, so an inverter in front of each capture flip-flop restores the data's sense.

## Floorplan

The die is 75 um by 1060 um and the core 54.72 um by 1035.72 um. The lanes take the right-hand 27 um of the core, with a lane every 12.48 um. The flip-flops, the clock tree, the port buffers and the two TopMetal1 stripe pairs of the supply grid sit to their left, so no other net has to cross a lane. Each driver sits on the third row (double height, R0, VSS on both outer rails) and each receiver three rows below the top, both placed FIRM before the placer runs (`lanes.tcl`). The drivers, receivers and lines are marked dont_touch before the floorplan's timing repair, which could otherwise swap the receiver's A and EN (`protect.tcl`), and their supply pins are connected first, because `global_connect` skips a dont_touch instance. The pins of d and clk are on the bottom edge and those of q and en on the top.

The supply grid is the platform's without its core ring, which wants a core over 100 um wide. Metal1 follows the rows, two pairs of TopMetal1 stripes run up the left of the core, and TopMetal2 stripes cross the die every 75.6 um. A TopMetal1 stripe's via stack passes through Metal4 at every rail, so the stripes are kept away from the lanes.

## Lines and shields

`lines.tcl` draws each line after the supply grid and before placement. The line runs on Metal4 at 0.20 um from a Via2 and Via3 stack on the driver's X strip (Metal2, 7.24 um up the cell) to a Via1, Via2 and Via3 stack on the receiver's A pin (Metal1). A VSS shield 0.32 um wide runs on each side at 1.0 um edge to edge, from 1 um below the line's start to 1 um past its end, and drops to every VSS rail inside the channel through a Via3, Via2 and Via1 stack (132 stacks a shield). Between the driver and receiver rows the channel holds a placement blockage and a Metal2 obstruction. From shield to shield, over the whole length of the shields and both cells, Metal3 and Metal5 are obstructed, and each gap between a line and a shield holds a Metal4 obstruction, so the router can put no other wire beside, above or below a line.

The global router treats any net that already has a routed wire as detailed-routed and then gives no guides at all, so the detailed router stops. Each line is therefore drawn as special wiring of its own net, which both routers leave alone, and `lines_wired.tcl` turns it into an ordinary routed wire once detailed routing is done. OpenRCX, the timing and the GDS then see the line as any other signal net.

`fitswing_ddcd_4` crosses its middle VDD rail with GN, GP and X on Metal2, where the grid's via stack of a TopMetal1 stripe would land. Once placement is final, `keepout.tcl` removes the supply vias and pads of any stack inside a fitswing_ddcd cell, and the cell's rails stay tied along the row to the stacks outside it. In this block the drivers sit clear of the stripes and it removes nothing. The cells' LEF holds their Via1 cuts as obstructions, because a router that cannot see them drops its own Via1 closer than V1.b when it reaches a pin.

Every fitswing cell is in DONT_USE_CELLS, and only sg13g2_fill_1 and sg13g2_fill_2 fill the rows, because the kit's decaps break M1.b.

## Checks of the flow

`make block` runs the flow from the start whenever a block file or the cells change, then three checks of its own. Each fails the target.

| check | reads | fails when |
|---|---|---|
| `blocks/count_cells.py` | `link.v`, the synthesised netlist `1_2_yosys.v` and the final `6_final.v` | a netlist holds a different number of any fitswing cell than the RTL, or a line joins other pins than in the RTL |
| `blocks/shield_check.py` | `6_final.odb` | a line has less than 100 % shield coverage on either side, a foreign wire on Metal3 or Metal5 within 1 um of it in plan view, no Metal4, or is missing |
| `blocks/link/timing.tcl` (OpenSTA) | `6_final.v`, `6_final.spef`, `6_final.sdc` | a lane has negative setup or hold slack at any of four corners, no timed path, a derate weaker than 2.01 late or 0.52 early, or a line without parasitics |

The shield check takes a side as covered where a VSS shape lies parallel on Metal4 at most 1.0 um away (with 5 nm of tolerance) and no other net's shape lies between, and adds the covered intervals along the line exactly. On Metal3 and Metal5 it measures the least distance in plan view from any foreign shape to the line's Metal4, 0 where they cross. Block obstructions, block pins and the shapes of instances are not counted as foreign wires. `tests/block/` holds its cases on small DEF files, with those of the other two checks, and the fault `shield_short` in `signoff/fitswing.toml` ends both shields of each line 20 um short of the receiver in a copy, which the check must fail.

## Figures

From `make` in the 2-core CI run of commit 2758305 on 2026-12-21 (OR_SEED 1). `make block` on the working tree gave the same figures.

| figure | value |
|---|---|
| die, core (um) | 75 x 1060, 54.72 x 1035.72 |
| instances | 2 fitswing_ddcd_4, 2 fitswing_rxen_1, 4 sg13g2_dfrbpq_1, 2 sg13g2_inv_2, 4 sg13g2_buf_1 at the ports, 3 sg13g2_buf_16 in the clock tree, 4 sg13g2_tiehi, 8806 fill cells |
| each line, via to via on Metal4 (um) | 1007.39, and no other layer but the via stacks |
| shield coverage, both lines | 100.00 % on each side |
| nearest foreign Metal4 wire | 10.825 um from line[0] (a VDD via stack of the grid), 12.280 um from line[1] (line[0]) |
| nearest foreign wire on Metal3, Metal5 | 1.105 um and 10.780 um from line[0] (en, VDD), 1.799 um and none within 20 um from line[1] (en) |
| extracted line (OpenRCX) | 105.5 fF, 104.7 aF/um, no coupling to another net |
| signoff's routed check | DRC no violation, LVS 224 devices match |

Each lane's line is inside the working range of `fitswing_ddcd_4` (0 to 5.75 mm stated) and far below its low-swing range (5.25 mm to 5.75 mm), so these lanes swing nearly rail to rail. `doc/routed_line.md` compares the extracted line with the Metal4 model of the same length in the link bench.

The extracted line holds 104.7 aF/um against the 166 aF/um of the Metal4 model that the ranges use, 37 % less, because the shields take the place of the model's neighbours at minimum spacing. Magic's rules gave 107.4 aF/um for the same shielded line (`doc/link.md`, "Low-swing routing rule"). The ranges stay stated on the model, which is the heavier line.

## Timing

OpenSTA reads the kit's Liberty and ours at typ, slow (125 C), slow_cold and fast, with the late views for setup and the early views for hold, on the routed netlist with OpenRCX's parasitics. At slow_cold our cells take their 1.08 V, -40 C views, where a DDCD is slowest, and the kit's cells their slow view at 125 C, the only slow one the kit ships. The parasitics are extracted once, with the platform's rules, and serve every corner. `constraint.sdc` derates each lane's driver, receiver and line by 2.01 late and 0.52 early, because neither view bounds a low-swing lane yet (`plan:block:lane_setup_derate` and `plan:block:lane_hold_derate` in `signoff/pending`, and `doc/characterisation.md`).

| lane | corner | setup slack (ns) | hold slack (ns) |
|---|---|---|---|
| 0 | typ | 8.799 | 0.449 |
| 0 | slow | 8.002 | 0.753 |
| 0 | slow_cold | 7.386 | 0.753 |
| 0 | fast | 9.229 | 0.296 |
| 1 | typ | 8.788 | 0.453 |
| 1 | slow | 7.983 | 0.761 |
| 1 | slow_cold | 7.366 | 0.761 |
| 1 | fast | 9.222 | 0.299 |

## Free placement

`make block_free` builds the same netlist on a die 75 um by 200 um without `lanes.tcl`, `lines.tcl` and `lines_wired.tcl`, so that the placer chooses every place and the router every wire, and `signoff run signoff/fitswing.toml -D block=block_free --only routed` judges it. It runs outside CI. On 2026-12-21 the placer put both drivers across TopMetal1 stripes, one of them flipped (MX), and the routed check passed, DRC and LVS with 224 devices. Before `keepout.tcl` the same probe failed LVS, with GP of driver_0 shorted to VDD by a stripe's stack on the middle rail, and before the Via1 cuts went into the LEF it failed V1.b, with a router's Via1 0.03 um from a cell's own.

## Run time

In the CI runs of commit 14a36bd on two cores (`taskset -c 0,1`) and of 87a5c3d on eight, which differ in documents alone:

| step | 8 cores | 2 cores |
|---|---|---|
| ORFS flow, from synthesis to the final GDS (the sum of its steps) | 17 s | 35 s |
| `make block`, the flow and its three checks | 70 s | 99 s |
| `make line`, two link runs at once | 29 s | 36 s |
| signoff's routed check, DRC and LVS of the block | 69 s | 125 s |
| the fault `shield_short`, its copy's flow | 78 s | 69 s |
