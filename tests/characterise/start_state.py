#!/usr/bin/env python3
import os
import sys

import edges
import liberty
import second

CELL = "fitswing_ddcd_4"
CORNER = "typ_1p20V_25C"
PREFIX = "tests:start_state"
LIGHT = 0.01
HEAVY = 0.35
APART = 0.05
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1,pf"}


def start_cases(light):
    """Each edge at the light load is a case that holds when its two starts lie more than APART apart.
    light maps each table to its (dc, bit) delays."""
    return {kind: (abs(second.gap(bit, dc)) > APART, abs(second.gap(bit, dc))) for kind, (dc, bit) in light.items()}


def measure(options):
    library = second.library(options.liberty, CORNER, UNITS)
    arc = liberty.timing(liberty.pin(library.cell(CELL), "X"), "A")
    tables = {kind: library.table(arc.only(kind)) for kind in edges.INPUT_EDGE}

    # GRID POINT
    # The smallest slew leaves the delay to the driver, whose own state is what the start sets.
    index = tables["cell_rise"]
    slew = index.index_1[0]
    loads = {"light": second.nearest(index.index_2, LIGHT), "heavy": second.nearest(index.index_2, HEAVY)}
    if loads["light"] == loads["heavy"]:
        raise second.CheckError(f"index_2 {index.index_2} has one point nearest to both {LIGHT} and {HEAVY} pF")
    print(f"{CELL} at {CORNER}: slew {slew:g} ns, light load {loads['light']:g} pF, "
          f"heavy load {loads['heavy']:g} pF")

    # DECKS
    vdd = second.SUPPLY[CORNER]
    path = second.netlist(options.netlists, CELL)
    cell_ports = second.ports(path, CELL)
    folder = os.path.join(options.out, "start_state")
    decks = {}
    for weight, load in loads.items():
        for kind, direction in edges.INPUT_EDGE.items():
            ramp_time = edges.ramp(library, slew, direction)
            levels = edges.thresholds(library, direction)
            for start in ("dc", "bit"):
                text = edges.deck(CELL, cell_ports, vdd, direction, ramp_time, load, start, levels)
                name = f"{weight}_{kind}_{start}"
                decks[(weight, kind, start)] = (second.write_deck(os.path.join(folder, "decks"), name, text),
                                                direction, levels)

    # RUNS
    found = second.simulate(options.tool, [deck for deck, _, _ in decks.values()], CORNER, [path],
                            os.path.join(folder, "runs"))
    delays = {key: edges.delay(found, deck, vdd, direction, levels[1])
              for key, (deck, direction, levels) in decks.items()}

    # COMPARISON
    for weight, load in loads.items():
        for kind in edges.INPUT_EDGE:
            dc = delays[(weight, kind, "dc")]
            bit = delays[(weight, kind, "bit")]
            print(f"        {kind} at {load:g} pF: {dc:.4f} ns from the DC operating point, {bit:.4f} ns "
                  f"{edges.HOLD:g} ns after the opposite edge, {second.gap(bit, dc):+.1%}")
    light = {kind: (delays[("light", kind, "dc")], delays[("light", kind, "bit")]) for kind in edges.INPUT_EDGE}
    cases = []
    for kind, (holds, spread) in start_cases(light).items():
        text = (f"{kind} at {loads['light']:g} pF: the two starts differ by {spread:.1%}; the case needs more "
                f"than {APART:.0%}")
        cases.append(second.Case(f"{PREFIX}:{kind}", holds, text))
    return cases

if __name__ == "__main__":
    sys.exit(second.main(__file__, "a DC start against a start 10 ns after the opposite edge, fitswing_ddcd_4",
                         f"fitswing_ls_{CORNER}.lib", PREFIX, measure))
