#!/usr/bin/env python3
import os
import sys

import edges
import energy
import leakage
import liberty
import second

CELL = "fitswing_rxen_1"
PIN = "A"
OUTPUT = "Y"
SIDE = {"EN": 1.0}  # of VDD
CORNERS = ("typ_1p20V_25C", "slow_1p08V_m40C")
PREFIX = "tests:own_receiver_a"
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1,pf"}
TOLERANCE = 0.05
FLOOR = 0.002  # ns
SETTLE = 10.0  # ns of run after the input ramp

# The arc inverts, so each table is timed on the opposite edge of A.
TABLES = {
    "cell_rise": ("fall", "delay"),
    "rise_transition": ("fall", "slew"),
    "cell_fall": ("rise", "delay"),
    "fall_transition": ("rise", "slew"),
}
OUTPUT_EDGE = {"rise": "fall", "fall": "rise"}


def ramps(library, slew, direction, levels):
    """Time (ns) of A's ramp from one level to the other for a table slew. We take the slew thresholds as
    shares of VDD, signoff takes them as shares of the stated levels, so its ramp spans the whole 0 to VDD
    time of the slew."""
    full = edges.ramp(library, slew, direction)
    low, high = levels
    if not 0 <= low < high <= 1:
        raise second.CheckError(f"levels {low} and {high} of VDD")
    return {"ours": full * (high - low), "signoff": full}


def agrees(listed, simulated):
    """Within TOLERANCE of the simulation, or within FLOOR ns where that is wider."""
    return abs(listed - simulated) <= max(TOLERANCE * abs(simulated), FLOOR)


def deck(cell_ports, vdd, levels, direction, ramp_time, load, input_level, output_level, slew_levels):
    """One edge of A between its levels, from the DC operating point, with EN high."""
    low, high = (level * vdd for level in levels)
    before, after = (low, high) if direction == "rise" else (high, low)
    edge = edges.BIT_START
    stop = edge + ramp_time + SETTLE
    points = [(0.0, before), (edge, before), (edge + ramp_time, after)]
    pwl = " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)
    nodes = {"A": "a", "EN": "en", "Y": "y", "VDD": "vdd", "VSS": "vss"}
    output_direction = OUTPUT_EDGE[direction]
    near, far = slew_levels if output_direction == "rise" else reversed(slew_levels)
    lines = [f"{CELL} A {direction} over {ramp_time:.6g} ns into {load:.6g} pF",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vin a 0 pwl({pwl})"]
    for other, level in SIDE.items():
        lines.append(f"vside_{other.lower()} {nodes[other]} 0 {level * vdd:.6g}")
    lines += [second.instance("xcell", CELL, cell_ports, nodes),
              f"cload y 0 {load:.6g}p",
              ".control",
              f"tran {edges.TIME_STEP:.6g}n {stop:.6g}n",
              f"meas tran delay trig v(a) val={input_level * vdd:.6g} {direction}=1 td={edge:.6g}n "
              f"targ v(y) val={output_level * vdd:.6g} {output_direction}=1 td={edge:.6g}n",
              f"meas tran band trig v(y) val={near * vdd:.6g} {output_direction}=1 td={edge:.6g}n "
              f"targ v(y) val={far * vdd:.6g} {output_direction}=1 td={edge:.6g}n",
              f"meas tran out_start find v(y) at={edge:.6g}n",
              f"meas tran out_end find v(y) at={stop:.6g}n",
              "let supply = @vdd[dc]",
              'echo "supply_v = $&supply"',
              'echo "complete = 1"',
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def timing(found, path, vdd, direction, output_level, derate):
    """{delay, slew} in ns of one edge of A."""
    delay = edges.delay(found, path, vdd, OUTPUT_EDGE[direction], output_level)
    band = second.figure(found, path, "band") * 1e9
    if band <= 0:
        raise second.CheckError(f"{path}: Y took {band:.4g} ns between its slew thresholds")
    return {"delay": delay, "slew": band / derate}


def measure(options):
    folder = os.path.join(options.out, "own_receiver_a")
    path = second.netlist(options.netlists, CELL)
    cell_ports = second.ports(path, CELL)
    levels = leakage.LEVELS[CELL][PIN]
    cases = []
    for corner in CORNERS:
        library = second.library(energy.corner_liberty(options.liberty, corner), corner, UNITS)
        arc = liberty.timing(liberty.pin(library.cell(CELL), OUTPUT), PIN)
        if arc.attribute("timing_sense") != "negative_unate":
            raise second.CheckError(f"{arc.where()}: timing_sense {arc.attribute('timing_sense')}, "
                                    "negative_unate expected")
        tables = {kind: library.table(arc.only(kind)) for kind in TABLES}
        index = tables["cell_rise"]
        slew = second.interior(index.index_1, f"{CELL} {PIN} cell_rise index_1")
        load = second.interior(index.index_2, f"{CELL} {PIN} cell_rise index_2")
        derate = library.number("slew_derate_from_library")
        vdd = second.SUPPLY[corner]

        # DECKS
        decks = {}
        for direction in ("rise", "fall"):
            output_direction = OUTPUT_EDGE[direction]
            input_level = edges.thresholds(library, direction)[0]
            output_level = edges.thresholds(library, output_direction)[1]
            slew_levels = (library.number(f"slew_lower_threshold_pct_{output_direction}") / 100,
                           library.number(f"slew_upper_threshold_pct_{output_direction}") / 100)
            for reading, ramp_time in ramps(library, slew, direction, levels).items():
                text = deck(cell_ports, vdd, levels, direction, ramp_time, load, input_level, output_level,
                            slew_levels)
                deck_path = second.write_deck(os.path.join(folder, corner, "decks"), f"{reading}_{direction}", text)
                decks[(reading, direction)] = (deck_path, output_level, ramp_time)

        # RUNS
        found = second.simulate(options.tool, [deck_path for deck_path, *_ in decks.values()], corner, [path],
                                os.path.join(folder, corner, "runs"))
        measured = {key: timing(found, deck_path, vdd, key[1], output_level, derate)
                    for key, (deck_path, output_level, _) in decks.items()}

        # COMPARISON
        ramp_times = ", ".join(f"{reading} {decks[(reading, 'rise')][2]:.4g} ns"
                               for reading in ("ours", "signoff"))
        print(f"{CELL} {PIN} at {corner}: slew {slew:g} ns, load {load:g} pF, EN at VDD, A from "
              f"{levels[0]:g} to {levels[1]:g} of VDD over {ramp_times}")
        for kind, (direction, quantity) in TABLES.items():
            listed = tables[kind].at(slew, load)
            ours = measured[("ours", direction)][quantity]
            theirs = measured[("signoff", direction)][quantity]
            text = (f"Liberty {listed:.4f} ns, simulated {ours:.4f} ns, {second.gap(listed, ours):+.1%}, limit "
                    f"{TOLERANCE:.0%} or {FLOOR * 1e3:g} ps; signoff's reading {theirs:.4f} ns, "
                    f"{second.gap(listed, theirs):+.1%}")
            cases.append(second.Case(f"{PREFIX}:{corner}:{kind}", agrees(listed, ours), text))
    return cases


if __name__ == "__main__":
    sys.exit(second.main(__file__, "the arcs from A of fitswing_rxen_1 at one interior grid point against a "
                         "simulation of our own; the other corner's library is read from the folder of --liberty",
                         "fitswing_ls_typ_1p20V_25C.lib", PREFIX, measure))
