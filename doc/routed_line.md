# The routed line in the link bench

`blocks/line_spice.py` reads the SPEF that OpenRCX writes for the block `blocks/link` and turns one net into a SPICE subcircuit `routed_line` with two ports. Port `near` is the driver's X pin and port `far` is the receiver's A pin. The subcircuit holds every resistor and capacitor of the net, and the coupling capacitors to other nets are grounded. The script prints the net's total capacitance (ground and coupling), the resistance from near to far by nodal analysis, and, given the routed DEF, the centre-line wire length on each layer. It exits with 1 and a one-line message on a missing or garbled file, a missing net, a net without a driver or receiver pin, no resistive path between them, or a `*D_NET` total that differs from the sum of the net's capacitors by more than 0.1 %.

The link bench takes the subcircuit as the line kind `line_um = -2`, given to `fitswing sim` with `--netlist`, with `load_ff` at the far end as on the Metal4 line. The other kinds are unchanged. We ran the pi3 line, no line and 999.83 um of Metal4 at tt, 25 C on the bench before and after the change, and every figure was identical.

`python3 blocks/line_compare.py run` takes the longest line of the block (the greater capacitance among equal lengths), writes it to `build/line/routed_line.spice` and runs the link bench at tt, 1.20 V, 25 C on it and on the Metal4 model of its Metal4 length. The two runs go at once, each with one ngspice thread. The table goes to `build/line/compare.md`.

## Lines

Both lanes, from `make` in the 2-core CI run of commit 2758305 on 2026-12-21, which also wrote the table of the next section:

| line | wire (um) | Metal4 (um) | C (fF) | of it coupling (fF) | R near to far (ohm) | C per um of Metal4 (aF/um) |
|---|---|---|---|---|---|---|
| routed line[0] | 1007.39 | 1007.39 | 105.50 | 0.00 | 543.3 | 104.7 |
| routed line[1] | 1007.39 | 1007.39 | 105.49 | 0.00 | 543.3 | 104.7 |
| Metal4 model | 1007.39 | 1007.39 | 167.23 | 0.00 | 635.7 | 166.0 |

Both lines are equally long, so line[0] is taken for its 0.005 fF more. OpenRCX finds no coupling past the shields. Of the 543 ohm, 443 ohm are the Metal4 wire (0.440 ohm/um in the OpenRCX rules of the ORFS platform) and 100 ohm are the five vias of the two via stacks.

## Link at tt

| figure | Metal4 model | routed line[0] | routed - model | relative |
|---|---|---|---|---|
| far-end low level (V) | 0.0252 | 0.0298 | +0.0046 | +18.1 % |
| far-end high level (V) | 1.1494 | 1.1647 | +0.0153 | +1.3 % |
| swing (of VDD) | 0.9586 | 0.9791 | +0.0204 | +2.1 % |
| worst swing V_S (V) | 1.1244 | 1.1351 | +0.0107 | +1.0 % |
| link delay (ns) | 0.583 | 0.514 | -0.069 | -11.9 % |
| idle delay (ns) | 0.569 | 0.508 | -0.061 | -10.7 % |

The routed line has 37 % less capacitance and 15 % less resistance than its model, so it is faster by about 11 % and its far end swings slightly closer to the rails. At 1 mm both swings are nearly rail to rail, well above the 0.70 of VDD that the swing row allows.

## Capacitance per um

The routed line has 104.7 aF/um of Metal4, 2.5 % under the 107.4 aF/um that Magic gives for the shielded line (`doc/link.md`, "Low-swing routing rule"). It is 36.9 % under the 0.166 fF/um of the Metal4 model. That value is the ORFS setRC figure for Metal4, fitted on routed digital designs, where a wire has neighbours at close pitch and crossing wires above and below it. The routed line has a VSS shield 1 um away on each side and no Metal2, Metal3 or Metal5 wire over its channel, so its capacitance is that of the shielded line. The model's 0.631 ohm/um is likewise a setRC fit and lies 43 % above the extracted wire resistance.

The model is therefore pessimistic for a shielded line by about a third in capacitance and a seventh in resistance.

The extracted capacitance per um of Metal4 is therefore not within 20 % of the model's 0.166 fF/um (-36.9 %). `tests/block/test_line_spice.py` compares it with the shielded 107.4 aF/um instead, within 20 %, and prints the gap to the model.

## Use and hazards

- The post-processing of the bench knows the inner nodes of its own three lines only, so a routed run takes `python3 blocks/line_compare.py measure SUBCIRCUIT` as its post command. It passes the subcircuit's node capacitances to equation 1 and the rest of the figures are those of `benches/post/link.py`.
- A routed run writes every vector to `link_line.raw` (38 MB at tt), because the extraction names the inner nodes.
- The deck holds a stand-in `routed_line`, so that the other kinds parse. ngspice keeps the first definition and the runner includes the netlists ahead of the deck. A routed run without the netlist is void, because the stand-in's diode has no model.
- A routed run with `couple_af_um` above 0 is void, because the routed line's coupling is already in its extraction.

## Tests

`tests/block/test_line_spice.py` holds the cases of `tests/cases/spef` (three segments, parallel paths with a stub, coupling written in both orders with unequal values, a missing net, garbled and truncated files, a total just past and just within 0.1 %, a net without its receiver pin, a receiver pin without a path, and lengths across vias). Two cases check the subcircuit in ngspice, the resistance by an operating point and the grounded coupling by the capacitance seen from near at 1 kHz. The test `RoutedLine` reads the SPEF and DEF of `make block` and fails when they are missing. These cases end in `.txt`, because the repository ignores `*.spef` and `*.def`.
