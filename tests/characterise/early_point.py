#!/usr/bin/env python3
import os
import sys

import edges
import liberty
import second

CELL = "fitswing_ddcd_4"
CORNER = "typ_1p20V_25C"
PREFIX = "tests:second_measurement:early_point"
TEMPERATURES = (-40, 25, 125)
TOLERANCE = 0.05
UNITS = {"time_unit": "1ns", "capacitive_load_unit": "1,pf"}


def least(delays):
    """(temperature, delay) of the least delay of {temperature: delay}."""
    if not delays:
        raise second.CheckError("no delay to take the least of")
    return min(delays.items(), key=lambda item: (item[1], item[0]))


def measure(options):
    library = second.library(options.liberty, CORNER, UNITS)
    arc = liberty.timing(liberty.pin(library.cell(CELL), "X"), "A")
    tables = {kind: library.table(arc.only(kind)) for kind in edges.INPUT_EDGE}
    slew = second.interior(tables["cell_fall"].index_1, f"{CELL} cell_fall index_1")
    load = second.interior(tables["cell_fall"].index_2, f"{CELL} cell_fall index_2")
    vdd = second.SUPPLY[CORNER]
    path = second.netlist(options.netlists, CELL)
    cell_ports = second.ports(path, CELL)
    folder = os.path.join(options.out, "early_point")
    print(f"{CELL} at {CORNER}: slew {slew:g} ns, load {load:g} pF, least over tt at "
          f"{', '.join(f'{temperature} C' for temperature in TEMPERATURES)}")

    # DECKS
    decks = {}
    for kind, direction in edges.INPUT_EDGE.items():
        ramp_time = edges.ramp(library, slew, direction)
        levels = edges.thresholds(library, direction)
        text = edges.deck(CELL, cell_ports, vdd, direction, ramp_time, load, "bit", levels)
        decks[kind] = (second.write_deck(os.path.join(folder, "decks"), kind, text), levels)

    # RUNS
    delays = {kind: {} for kind in decks}
    for temperature in TEMPERATURES:
        found = second.simulate(options.tool, [deck for deck, _ in decks.values()], CORNER, [path],
                                os.path.join(folder, "runs", f"{temperature}C"), temperature=temperature)
        for kind, (deck, levels) in decks.items():
            delays[kind][temperature] = edges.delay(found, deck, vdd, edges.INPUT_EDGE[kind], levels[1])

    # COMPARISON
    cases = []
    for kind, table in tables.items():
        coldest_first = ", ".join(f"{delays[kind][temperature]:.4f} ns at {temperature} C"
                                  for temperature in TEMPERATURES)
        temperature, simulated = least(delays[kind])
        listed = table.at(slew, load)
        difference = second.gap(listed, simulated)
        text = (f"Liberty {listed:.4f} ns, simulated least {simulated:.4f} ns at {temperature} C "
                f"({coldest_first}), {difference:+.1%}, limit {TOLERANCE:.0%}")
        cases.append(second.Case(f"{PREFIX}:{kind}", second.within(listed, simulated, TOLERANCE), text))
    return cases


if __name__ == "__main__":
    sys.exit(second.main(__file__, "the early table of fitswing_ddcd_4 at one grid point against a second "
                         "simulation", f"fitswing_ls_{CORNER}_early.lib", PREFIX, measure))
