# Metal4 coupling

Low-swing lines are routed on minimum-width Metal4, and a full-swing neighbour couples straight into them. This bench measures, with Magic and the kit's own tech file, how much of a victim wire's capacitance goes to its neighbours for the spacing and shielding rules we may use.

## What is drawn

`draw.py` draws plain parallel Metal4 wires over empty substrate, one top cell per case. Every wire is 0.20 um wide, the minimum width of rule Mn.a, and the minimum space is 0.21 um (rule Mn.b). Both values are from "SG13G2 Layout Rules" Rev. 0.4, section 5.17, in `$PDK_ROOT/ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf`. Metal4 is GDS layer 50/0. The net names are texts on 50/25, which the layer map calls Metal4 text and which Magic reads as labels in `ihp-sg13g2-cifin.tech` (line 1015, `labels MET4TXT text`).

| case | wires, from the victim outwards on each side |
|---|---|
| space_S | VICTIM, then AGG at spacing S |
| shield_S | VICTIM, then a VSS wire at spacing S, then AGG at 0.21 um beyond the VSS wire |

S is 0.21, 0.50, 1.00, 2.00 and 4.00 um for space_S and 0.21, 0.50 and 1.00 um for shield_S, written as `space_0p21` and so on. The two AGG wires carry one label, and so do the two VSS wires. Magic warns that each label sits on two unconnected nodes, and ext2spice then joins them by name, as intended.

Each case is drawn at 100 um and at 200 um. The table gives the difference divided by 100 um, which removes the ends of the wires. The last column keeps the 100 um wire with its ends for comparison. The ends add about 0.11 aF/um to that wire's total.

## Running

From the repository's root:

```
sh benches/coupling/run.sh
```

It needs `$PDK_ROOT`, `$PYTHON_EXE` with the klayout module, and `magic` on the path. It writes only under `build/coupling/`, one folder per case and length, and prints the tables below, which it also keeps in `build/coupling/coupling.md`. Magic starts as `signoff` starts it, with `magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`. `extract.tcl` extracts with capacitance and coupling on and resistance off, and writes the netlist with `ext2spice cthresh 0`. The run stops with a non-zero status if Magic fails, if a net is missing from a netlist or a wire carries no label, or if a value cannot be read. It takes about 11 s on an 8-core machine with an empty `HOME`.

## Results

Output of `sh benches/coupling/run.sh` with Magic 8.3.629 and extract style `ngspice()`, the kit's nominal capacitances. All values are in aF per um of wire. "To VSS and substrate" is the substrate node alone in the space_S cases. In the shield_S cases the substrate part equals that of space_S at the same S, and the rest goes to VSS. "None" means that the netlist holds no capacitor from VICTIM to AGG, although both nets are present.

| case | spacing (um) | to AGG | to VSS and substrate | total | AGG share | total, 100 um wire |
|---|---|---|---|---|---|---|
| space_0p21 | 0.21 | 471.68 | 3.18 | 474.86 | 99.3 % | 474.97 |
| space_0p50 | 0.50 | 198.10 | 5.09 | 203.20 | 97.5 % | 203.31 |
| space_1p00 | 1.00 | 99.05 | 8.35 | 107.40 | 92.2 % | 107.52 |
| space_2p00 | 2.00 | 49.53 | 14.52 | 64.04 | 77.3 % | 64.16 |
| space_4p00 | 4.00 | 24.76 | 24.79 | 49.56 | 50.0 % | 49.67 |
| shield_0p21 | 0.21 | none | 474.86 | 474.86 | none | 474.97 |
| shield_0p50 | 0.50 | none | 203.20 | 203.20 | none | 203.31 |
| shield_1p00 | 1.00 | none | 107.40 | 107.40 | none | 107.52 |

## The formula

The nominal Metal4 lines of the kit's extraction rules, in `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech`, are these.

| line | text | meaning |
|---|---|---|
| 29 | `sidehalo 8` | sidewall coupling reaches 8 um |
| 305 | `defaultsidewall allm4 metal4 49.526 0.004` | 49.526 / (S + 0.004) aF/um to a neighbour at S um |
| 306 | `defaultareacap allm4 metal4 8.948` | aF/um2 to substrate |
| 307 | `defaultperimeter allm4 metal4 29.083` | fringe to substrate, aF/um of edge |
| 310 | `defaultoverlap allm4 metal4 pwell well 8.948` | aF/um2 to the substrate under the wire |
| 311 | `defaultsideoverlap allm4 metal4 pwell well 29.083` | fringe to the substrate beside the wire, aF/um of edge |

The other corners of the same file have the sidewall at 54.727 with offset 0.005 (line 615, variants hrhc and lrhc) and at 44.364 with offset 0.003 (line 925, variants hrlc and lrlc).

The next table sets Magic's coupling per side against the formula 49.526 / (S + 0.004).

| case | spacing (um) | Magic, per side | formula, per side | Magic / formula |
|---|---|---|---|---|
| space_0p21 | 0.21 | 235.84 | 231.43 | 1.019 |
| space_0p50 | 0.50 | 99.05 | 98.27 | 1.008 |
| space_1p00 | 1.00 | 49.53 | 49.33 | 1.004 |
| space_2p00 | 2.00 | 24.76 | 24.71 | 1.002 |
| space_4p00 | 4.00 | 12.38 | 12.37 | 1.001 |

Magic's values are exactly 49.526 / S, so Magic drops the 0.004 um offset. It keeps the offset in whole 10 nm steps. With a scratch copy of the tech file, offsets of 0.005 and 0.009 um gave the same values as 0.004, and offsets of 0.01 and 0.019 um both gave 49.526 / (S + 0.01). The formula is therefore 1.9 % below Magic at the minimum space and within 1 % from 0.5 um up.

## Reading the numbers

Magic couples a wire edge only to the nearest facing edge within the halo, so a shield takes all of the victim's coupling in these numbers. The shielded victim still sees the same total capacitance, now to VSS. Magic has no path from the victim through or over the shield to AGG, so the shield_S rows give no value for that residual. It needs a field solver.

Magic also takes the fringe to the substrate away from an edge when a neighbour is close. At 0.21 um the victim keeps 3.18 aF/um to the substrate, little more than the 1.79 aF/um of its area. For a lone wire the coefficients give 1.79 aF/um plus two edges of 29.083 aF/um, about 60 aF/um.
