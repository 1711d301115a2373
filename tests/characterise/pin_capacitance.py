#!/usr/bin/env python3
import os
import sys

import liberty
import second

CORNER = "typ_1p20V_25C"
PREFIX = "tests:second_measurement:capacitance"
UNITS = {"capacitive_load_unit": "1,pf"}
FREQUENCY = 1e3
# The DDCD holds two DC states for A between about 0.46 V and 0.60 V, and there C(V) has peaks of up to
# 3 pF a few mV wide. A 1 mV step brings the average within 2 % of the charge of an edge, where a 5 mV
# step falls 4 % short.
STEP = 0.001
# A factor of 2 lies 50 % off. The 15 % leave room for the few % between the small-signal average and
# the charge of an edge, such as the charge of the jumps between the DDCD's two DC states.
TOLERANCE = 0.15

# Pin, its output, its swing and the other input's level, as fractions of VDD. The other input holds
# the output sensitive to the pin.
PINS = [
    ("fitswing_ddcd_4", "A", "X", (0.0, 1.0), {}),
    ("fitswing_rxen_1", "A", "Y", (0.4, 0.6), {"EN": 1.0}),
    ("fitswing_rxen_1", "EN", "Y", (0.0, 1.0), {"A": 0.6}),
]


def sweep(vdd, swing):
    low, high = swing[0] * vdd, swing[1] * vdd
    return low, round((high - low) / STEP) + 1


def deck(cell, cell_ports, pin, output, others, load, start, count):
    """Small-signal capacitance of the pin at each DC operating point of the sweep, one 'point V F' line
    each."""
    nodes = {port: port.lower() for port in cell_ports}
    lines = [f"{cell} {pin} capacitance at DC operating points",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vpin {nodes[pin]} 0 dc {start:.6g} ac 1"]
    for other, level in others.items():
        lines.append(f"vother_{other.lower()} {nodes[other]} 0 {level:.6g}")
    lines += [second.instance("xcell", cell, cell_ports, nodes),
              f"cload {nodes[output]} 0 {load:.6g}p",
              ".control",
              "let supply = @vdd[dc]",
              'echo "supply_v = $&supply"',
              "let index = 0",
              f"while index < {count}",
              f"  let volts = {start:.6g} + index * {STEP:.6g}",
              "  alter vpin dc = $&volts",
              f"  ac lin 1 {FREQUENCY:.6g} {FREQUENCY:.6g}",
              f"  let farads = -imag(i(vpin)) / (2 * pi * {FREQUENCY:.6g})",
              '  echo "point $&volts $&farads"',
              "  destroy all",
              "  let index = index + 1",
              "end",
              'echo "complete = 1"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def points(log, start, count, place):
    """The capacitances of the 'point' lines of a run log, after a check of their bias grid."""
    values = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "point":
            continue
        try:
            volts, farads = (float(word) for word in words[1:])
        except ValueError:
            raise second.CheckError(f"{place}: unparsed line '{line}'") from None
        expected = start + len(values) * STEP
        if abs(volts - expected) > 1e-5:
            raise second.CheckError(f"{place}: point {len(values) + 1} at {volts} V, {expected:.6g} V expected")
        values.append(farads)
    if len(values) != count:
        raise second.CheckError(f"{place}: {len(values)} points, {count} expected")
    return values


def average(values):
    """Trapezoidal mean of values on an even grid, so the charge over the swing divided by the swing."""
    if len(values) < 2:
        raise second.CheckError(f"{len(values)} points give no average")
    return (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)


def measure(options):
    library = second.library(options.liberty, CORNER, UNITS)
    vdd = second.SUPPLY[CORNER]
    folder = os.path.join(options.out, "pin_capacitance")
    netlists = sorted({second.netlist(options.netlists, cell) for cell, *_ in PINS})

    # DECKS
    runs = []
    for cell, pin, output, swing, others in PINS:
        cell_group = library.cell(cell)
        listed = liberty.pin(cell_group, pin).number("capacitance")
        arc = liberty.timing(liberty.pin(cell_group, output), pin)
        load = library.table(arc.only("cell_rise")).index_2[0]
        start, count = sweep(vdd, swing)
        cell_ports = second.ports(second.netlist(options.netlists, cell), cell)
        levels = {other: level * vdd for other, level in others.items()}
        text = deck(cell, cell_ports, pin, output, levels, load, start, count)
        path = second.write_deck(os.path.join(folder, "decks"), f"{cell}_{pin}", text)
        runs.append((cell, pin, listed, load, start, count, path))

    # RUNS
    out = os.path.join(folder, "runs")
    found = second.simulate(options.tool, [run[-1] for run in runs], CORNER, netlists, out)

    # COMPARISON
    cases = []
    for cell, pin, listed, load, start, count, path in runs:
        supply = second.figure(found, path, "supply_v")
        if abs(supply - vdd) > 1e-6:
            raise second.CheckError(f"{path}: ran at {supply} V, {vdd} V expected")
        simulated = average(points(second.run_log(out, path), start, count, path)) * 1e12
        difference = second.gap(listed, simulated)
        end = start + (count - 1) * STEP
        text = (f"Liberty {listed:.4g} pF, small-signal {simulated:.4g} pF ({count} points from {start:.3f} to "
                f"{end:.3f} V at {FREQUENCY:g} Hz, {load:g} pF load), {difference:+.1%}, limit {TOLERANCE:.0%}")
        cases.append(second.Case(f"{PREFIX}:{cell}:{pin}", second.within(listed, simulated, TOLERANCE), text))
    return cases


if __name__ == "__main__":
    sys.exit(second.main(__file__, "pin capacitance against a small-signal run", f"fitswing_ls_{CORNER}.lib",
                         PREFIX, measure))
