#!/usr/bin/env python3
import itertools
import os
import re
import sys

import liberty
import second

CORNER = "typ_1p20V_25C"
PREFIX = "tests:second_measurement:leakage"
UNITS = {"leakage_power_unit": "1pw"}
# The characteriser reads leakage at the start of its transient runs, which begin at the DC operating
# point, so only the solver's tolerances and the time of its reading lie between the two.
TOLERANCE = 0.05

# Low and high level of each input, as fractions of VDD.
LEVELS = {
    "fitswing_ddcd_4": {"A": (0.0, 1.0)},
    "fitswing_rxen_1": {"A": (0.4, 0.6), "EN": (0.0, 1.0)},
}
OUTPUTS = {"fitswing_ddcd_4": "X", "fitswing_rxen_1": "Y"}
TERM = re.compile(r"(!?)([A-Za-z_][A-Za-z0-9_]*)$")


def state(when, pins):
    """{pin: 0 or 1} of a when such as !A&EN, which must name each input exactly once."""
    found = {}
    for term in when.replace(" ", "").split("&"):
        match = TERM.match(term)
        if not match:
            raise second.CheckError(f"when '{when}': '{term}' is neither PIN nor !PIN")
        negation, pin = match.groups()
        if pin not in pins:
            raise second.CheckError(f"when '{when}': {pin} is no input of the cell")
        if pin in found:
            raise second.CheckError(f"when '{when}': {pin} named twice")
        found[pin] = 0 if negation else 1
    if set(found) != set(pins):
        raise second.CheckError(f"when '{when}' leaves out {sorted(set(pins) - set(found))}")
    return found


def label(levels, pins):
    return "_".join(f"{pin}{levels[pin]}" for pin in pins)


def states(cell, groups, pins):
    """[(when, levels, value)] in the order of the Liberty, after a check that each input state is
    listed once."""
    listed = []
    for when, value in groups:
        levels = state(when, pins)
        if any(levels == earlier for _, earlier, _ in listed):
            raise second.CheckError(f"{cell}: state {label(levels, pins)} listed twice")
        listed.append((when, levels, value))
    for combination in itertools.product((0, 1), repeat=len(pins)):
        levels = dict(zip(pins, combination))
        if not any(levels == earlier for _, earlier, _ in listed):
            raise second.CheckError(f"{cell}: no leakage_power for state {label(levels, pins)}")
    return listed


def deck(cell, cell_ports, vdd, listed):
    """One copy of the cell for each state, each with its own supply and input sources."""
    pins = list(LEVELS[cell])
    lines = [f"{cell} leakage in each state", "vss vss 0 0"]
    powers = []
    for number, (when, levels, _) in enumerate(listed, start=1):
        lines.append(f"* STATE {number}: {when}")
        nodes = {"VDD": f"vdd_{number}", "VSS": "vss", OUTPUTS[cell]: f"out_{number}"}
        lines.append(f"vdd_{number} vdd_{number} 0 {{vdd}}")
        terms = [f"v(vdd_{number}) * i(vdd_{number})"]
        for pin in pins:
            node = f"{pin.lower()}_{number}"
            nodes[pin] = node
            lines.append(f"vin_{number}_{pin.lower()} {node} 0 {LEVELS[cell][pin][levels[pin]] * vdd:.6g}")
            terms.append(f"v({node}) * i(vin_{number}_{pin.lower()})")
        lines.append(second.instance(f"x_{number}", cell, cell_ports, nodes))
        powers.append(f"let watts_{number} = -({' + '.join(terms)})")
        powers.append(f'echo "state_{number}_w = $&watts_{number}"')
    lines += [".control", "op", "let supply = v(vdd_1)", 'echo "supply_v = $&supply"', *powers,
              'echo "complete = 1"', ".endc", ".end", ""]
    return "\n".join(lines)


def measure(options):
    library = second.library(options.liberty, CORNER, UNITS)
    vdd = second.SUPPLY[CORNER]
    folder = os.path.join(options.out, "leakage")

    # DECKS
    runs = []
    netlists = []
    for cell, levels in LEVELS.items():
        listed = states(cell, liberty.leakage(library.cell(cell)), list(levels))
        path = second.netlist(options.netlists, cell)
        netlists.append(path)
        text = deck(cell, second.ports(path, cell), vdd, listed)
        runs.append((cell, listed, second.write_deck(os.path.join(folder, "decks"), cell, text)))

    # RUNS
    found = second.simulate(options.tool, [path for *_, path in runs], CORNER, netlists,
                            os.path.join(folder, "runs"))

    # COMPARISON
    cases = []
    for cell, listed, path in runs:
        supply = second.figure(found, path, "supply_v")
        if abs(supply - vdd) > 1e-6:
            raise second.CheckError(f"{path}: ran at {supply} V, {vdd} V expected")
        pins = list(LEVELS[cell])
        for number, (when, levels, value) in enumerate(listed, start=1):
            simulated = second.figure(found, path, f"state_{number}_w") * 1e12
            difference = second.gap(value, simulated)
            voltages = ", ".join(f"{pin} = {LEVELS[cell][pin][levels[pin]] * vdd:.3g} V" for pin in pins)
            text = (f"when \"{when}\" ({voltages}): Liberty {value:.4g} pW, DC operating point {simulated:.4g} pW, "
                    f"{difference:+.1%}, limit {TOLERANCE:.0%}")
            key = f"{PREFIX}:{cell}:{label(levels, pins)}"
            cases.append(second.Case(key, second.within(value, simulated, TOLERANCE), text))
    return cases


if __name__ == "__main__":
    sys.exit(second.main(__file__, "leakage per state against a DC operating point", f"fitswing_ls_{CORNER}.lib",
                         PREFIX, measure))
