#!/usr/bin/env python3
import bisect
import glob
import math
import os
import sys

import edges
import leakage
import liberty
import second

PREFIX = "tests:own_energy"
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1,pf", "voltage_unit": "1v"}
TOLERANCE = 0.10
BIT = 10.0  # ns from the start of the input ramp
AFTER = 1.0  # ns past the output's far slew threshold
SIGNOFF_WINDOW = 1.0  # ns, about what the table delays give signoff
SETTLE = 14.0  # ns of run after the input ramp
TIME_STEP = 0.002  # ns
WAVES = "waves.txt"
SENSES = {"positive_unate": False, "negative_unate": True}

# Cell, related pin, output, corners, and the other inputs as 0 or 1. The side input holds the output
# sensitive to the pin, as in the characteriser's arcs.
ARCS = [
    ("fitswing_ddcd_4", "A", "X", ("slow_1p08V_125C", "typ_1p20V_25C"), {}),
    ("fitswing_rxen_1", "EN", "Y", ("typ_1p20V_25C",), {"A": 1}),
]


# WAVEFORMS

def read_waves(text, source):
    """{name: values} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0][0] != "time" or len(rows[0]) < 2:
        raise second.CheckError(f"{source}: no header of vector names starting with 'time'")
    names = rows[0]
    if len(set(names)) != len(names):
        raise second.CheckError(f"{source}: a vector named twice in {names}")
    columns = {name: [] for name in names}
    for number, words in enumerate(rows[1:], start=2):
        if len(words) != len(names):
            raise second.CheckError(f"{source} row {number}: {len(words)} values for {len(names)} vectors")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise second.CheckError(f"{source} row {number}: garbled values {words}") from None
        if not all(math.isfinite(value) for value in values):
            raise second.CheckError(f"{source} row {number}: a value that is not finite")
        if columns["time"] and values[0] <= columns["time"][-1]:
            raise second.CheckError(f"{source} row {number}: time {values[0]} does not increase")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise second.CheckError(f"{source}: fewer than two time points")
    return columns


def column(waves, name, source):
    if name not in waves:
        raise second.CheckError(f"{source}: no vector {name}")
    return waves[name]


def waves_file(out, deck):
    """The waves of a deck's one run folder under out."""
    stem = os.path.splitext(os.path.basename(deck))[0]
    files = glob.glob(os.path.join(out, stem, "worker*", WAVES))
    if len(files) != 1:
        raise second.CheckError(f"{out}/{stem}: {len(files)} files {WAVES}, one expected")
    with open(files[0], errors="replace") as handle:
        return read_waves(handle.read(), files[0])


def value_at(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise second.CheckError(f"time {at:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    upper = bisect.bisect_left(time, at)
    if time[upper] == at:
        return values[upper]
    share = (at - time[upper - 1]) / (time[upper] - time[upper - 1])
    return values[upper - 1] + share * (values[upper] - values[upper - 1])


def crossing(time, values, level, direction, after):
    """The first time at or after 'after' when values cross level in the direction, interpolated."""
    sign = 1.0 if direction == "rise" else -1.0
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        before = sign * (values[index - 1] - level)
        now = sign * (values[index] - level)
        if before < 0.0 <= now:
            at = time[index - 1] + (time[index] - time[index - 1]) * -before / (now - before)
            if at >= after:
                return at
    raise second.CheckError(f"the signal never {direction}s through {level:.4g} V after {after:.4g} s")


def integral(time, values, start, end):
    """Trapezoidal integral from start to end, both inside the run."""
    if start > end:
        raise second.CheckError(f"an integral from {start:.4g} s back to {end:.4g} s")
    points = [(start, value_at(time, values, start))]
    points += [(moment, value) for moment, value in zip(time, values) if start < moment < end]
    points.append((end, value_at(time, values, end)))
    return sum(0.5 * (first[1] + last[1]) * (last[0] - first[0]) for first, last in zip(points, points[1:]))


# ENERGY

def window_end(start, far):
    """End of the energy window (s): one bit after the ramp starts, or AFTER past the far slew threshold."""
    return max(start + BIT * 1e-9, far + AFTER * 1e-9)


def internal_energy(time, output, current, vdd, load, start, end, half, before, after):
    """Energy (J) that VDD delivers from start to end, less the DC power before and after the output's
    50 % crossing (half) and half the load's charge times VDD."""
    power = [-vdd * amps for amps in current]
    drawn = integral(time, power, start, end)
    switch = min(max(half, start), end)
    standing = before * (switch - start) + after * (end - switch)
    swing = abs(value_at(time, output, end) - value_at(time, output, start))
    return drawn - standing - 0.5 * load * vdd * swing


def edge_figures(waves, source, output_node, vdd, load, start, direction, powers, thresholds):
    """Energy (J) of one output edge over the window and over the first SIGNOFF_WINDOW ns, the window's end (s)
    and the supply power above that of the state after the edge at that end (W)."""
    time = column(waves, "time", source)
    output = column(waves, f"v({output_node})", source)
    current = column(waves, "i(vdd)", source)
    lower, upper = thresholds
    near, far = (lower, upper) if direction == "rise" else (upper, lower)
    half = crossing(time, output, 0.5 * vdd, direction, start)
    near_time = crossing(time, output, near * vdd, direction, start)
    far_time = crossing(time, output, far * vdd, direction, near_time)
    end = window_end(start, far_time)
    if end > time[-1]:
        raise second.CheckError(f"{source}: the window ends at {end:.4g} s, past the run's {time[-1]:.4g} s")
    level = value_at(time, output, end)
    if (level - far * vdd) * (1 if direction == "rise" else -1) <= 0:
        raise second.CheckError(f"{source}: the output ends at {level:.4g} V, short of {far * vdd:.4g} V")
    before, after = powers
    energy = internal_energy(time, output, current, vdd, load, start, end, half, before, after)
    early = internal_energy(time, output, current, vdd, load, start, start + SIGNOFF_WINDOW * 1e-9, half,
                            before, after)
    tail = -vdd * value_at(time, current, end) - after
    return {"energy": energy, "first_ns": early, "end": end, "tail": tail}


def internal_power(pin_group, related):
    groups = [group for group in pin_group.groups_of("internal_power")
              if group.attributes.get("related_pin") == related]
    if len(groups) != 1:
        raise liberty.LibertyError(f"{pin_group.where()}: {len(groups)} internal_power groups from {related}, "
                                   "one expected")
    return groups[0]


def negative(arc):
    sense = arc.attribute("timing_sense")
    if sense not in SENSES:
        raise second.CheckError(f"{arc.where()}: timing_sense {sense} is neither positive_unate nor negative_unate")
    return SENSES[sense]


def corner_liberty(path, corner):
    """The corner's library, in the folder of the library given on the command line."""
    return os.path.join(os.path.dirname(path), f"fitswing_ls_{corner}.lib")


# DECKS

def when(levels):
    return "&".join(("" if bit else "!") + pin for pin, bit in levels.items())


def deck(cell, cell_ports, pin, output, side, vdd, direction, ramp_time, load):
    """One edge of the pin from the DC operating point into a bare load, its waves written for the energy."""
    nodes = {port: port.lower() for port in cell_ports}
    points, edge = edges.waveform(vdd, direction, ramp_time, "dc")
    pwl = " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)
    lines = [f"{cell} {pin} {direction} from the DC operating point into {load:.6g} pF",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vin {nodes[pin]} 0 pwl({pwl})"]
    for other, level in side.items():
        lines.append(f"vside_{other.lower()} {nodes[other]} 0 {level:.6g}")
    lines += [second.instance("xcell", cell, cell_ports, nodes),
              f"cload {nodes[output]} 0 {load:.6g}p",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {TIME_STEP:.6g}n {edge + ramp_time + SETTLE:.6g}n",
              f"wrdata {WAVES} v({nodes[pin]}) v({nodes[output]}) i(vdd)",
              "let supply = @vdd[dc]",
              'echo "supply_v = $&supply"',
              'echo "complete = 1"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines), edge


def plan(options, folder, corner, arcs):
    """Library, decks and netlists of the arcs at one corner."""
    library = second.library(corner_liberty(options.liberty, corner), corner, UNITS)
    vdd = second.SUPPLY[corner]
    runs = []
    netlists = []
    for cell, pin, output, _, side in arcs:
        swing = leakage.LEVELS[cell]
        if swing[pin] != (0.0, 1.0):
            raise second.CheckError(f"{cell} {pin}: a swing of {swing[pin]} of VDD, a full swing expected")
        cell_group = library.cell(cell)
        output_pin = liberty.pin(cell_group, output)
        inverting = negative(liberty.timing(output_pin, pin))
        power = internal_power(output_pin, pin)
        rise_table = library.table(power.only("rise_power"))
        fall_table = library.table(power.only("fall_power"))
        slew, load = rise_table.index_1[0], rise_table.index_2[0]
        listed = rise_table.at(slew, load) + fall_table.at(slew, load)
        path = second.netlist(options.netlists, cell)
        if path not in netlists:
            netlists.append(path)
        cell_ports = second.ports(path, cell)
        volts = {other: swing[other][bit] * vdd for other, bit in side.items()}
        name = f"{cell}_{pin}_{corner}"

        # STATES
        states = [{**side, pin: 0}, {**side, pin: 1}]
        listed_states = [(when(state), state, None) for state in states]
        state_deck = leakage.deck(cell, cell_ports, vdd, listed_states)
        state_path = second.write_deck(os.path.join(folder, "decks"), f"{name}_states", state_deck)

        # EDGES
        edge_decks = {}
        for direction in ("rise", "fall"):
            ramp_time = edges.ramp(library, slew, direction)
            text, start = deck(cell, cell_ports, pin, output, volts, vdd, direction, ramp_time, load)
            output_direction = {"rise": "fall", "fall": "rise"}[direction] if inverting else direction
            thresholds = (library.number(f"slew_lower_threshold_pct_{output_direction}") / 100,
                          library.number(f"slew_upper_threshold_pct_{output_direction}") / 100)
            edge_path = second.write_deck(os.path.join(folder, "decks"), f"{name}_{direction}", text)
            edge_decks[direction] = (edge_path, start * 1e-9, output_direction, thresholds)
        runs.append({"cell": cell, "pin": pin, "output": output, "slew": slew, "load": load, "listed": listed,
                     "states": state_path, "edges": edge_decks, "vdd": vdd})
    return runs, netlists


def edges_of(found, out, run):
    """edge_figures of the run's rise and fall of the pin, with the DC power of the states on either side."""
    vdd = run["vdd"]
    for path in [run["states"]] + [edge_path for edge_path, *_ in run["edges"].values()]:
        supply = second.figure(found, path, "supply_v")
        if abs(supply - vdd) > 1e-6:
            raise second.CheckError(f"{path}: ran at {supply} V, {vdd} V expected")
    low, high = (second.figure(found, run["states"], f"state_{number}_w") for number in (1, 2))
    figures = {}
    for direction, (edge_path, start, output_direction, thresholds) in run["edges"].items():
        powers = (low, high) if direction == "rise" else (high, low)
        figures[direction] = edge_figures(waves_file(out, edge_path), edge_path, run["output"].lower(), vdd,
                                          run["load"] * 1e-12, start, output_direction, powers, thresholds)
        figures[direction]["powers"] = powers
        figures[direction]["start"] = start
    return figures


def measure(options):
    folder = os.path.join(options.out, "own_energy")
    corners = []
    for *_, arc_corners, _ in ARCS:
        corners += [corner for corner in arc_corners if corner not in corners]

    cases = []
    for corner in corners:
        arcs = [arc for arc in ARCS if corner in arc[3]]
        runs, netlists = plan(options, os.path.join(folder, corner), corner, arcs)

        # RUNS
        decks = []
        for run in runs:
            decks += [run["states"]] + [edge_path for edge_path, *_ in run["edges"].values()]
        out = os.path.join(folder, corner, "runs")
        found = second.simulate(options.tool, decks, corner, netlists, out)

        # COMPARISON
        for run in runs:
            figures = edges_of(found, out, run)
            print(f"{run['cell']} {run['pin']} at {corner}: slew {run['slew']:g} ns, load {run['load']:g} pF")
            for direction, figure in figures.items():
                before, after = figure["powers"]
                print(f"        {run['pin']} {direction}: {figure['energy'] * 1e15:.2f} fJ over "
                      f"{(figure['end'] - figure['start']) * 1e9:.2f} ns, {figure['first_ns'] * 1e15:.2f} fJ over "
                      f"the first {SIGNOFF_WINDOW:g} ns; DC {before * 1e6:.4g} uW before, {after * 1e6:.4g} uW "
                      f"after, {figure['tail'] * 1e6:+.4g} uW above it at the window's end")
            simulated = sum(figure["energy"] for figure in figures.values()) * 1e12
            early = sum(figure["first_ns"] for figure in figures.values()) * 1e12
            difference = second.gap(run["listed"], simulated)
            text = (f"Liberty rise + fall {run['listed'] * 1e3:.2f} fJ, simulated {simulated * 1e3:.2f} fJ, "
                    f"{difference:+.1%}, limit {TOLERANCE:.0%}; the first {SIGNOFF_WINDOW:g} ns alone give "
                    f"{early * 1e3:.2f} fJ")
            key = f"{PREFIX}:{run['cell']}:{run['pin']}:{corner}"
            cases.append(second.Case(key, second.within(run["listed"], simulated, TOLERANCE), text))
    return cases


if __name__ == "__main__":
    sys.exit(second.main(__file__, "internal energy at the least slew and load against a simulation of our own; "
                         "the other corners' libraries are read from the folder of --liberty",
                         "fitswing_ls_typ_1p20V_25C.lib", PREFIX, measure))
