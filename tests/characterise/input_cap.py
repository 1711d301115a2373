#!/usr/bin/env python3
import os
import sys

import liberty
import second

CORNER = "typ_1p20V_25C"
PREFIX = "tests:second_measurement:input_capacitance"
CELL = "fitswing_ddcd_4"
PIN = "A"
BENCH = os.path.join(second.ROOT, "benches", "input.sp")
FIGURE = "a_cap_ff"
UNITS = {"capacitive_load_unit": "1,pf"}
# The Liberty value is the mean of both edges' charge, and a_cap_ff takes the larger edge, so a_cap_ff
# lies a few % above it. A factor of 2 lies 50 % off.
TOLERANCE = 0.15


def listed_ff(path):
    """Pin capacitance of A in the Liberty, in fF."""
    library = second.library(path, CORNER, UNITS)
    return liberty.pin(library.cell(CELL), PIN).number("capacitance") * 1e3


def agrees(measured, listed):
    return second.within(measured, listed, TOLERANCE)


def measure(options):
    listed = listed_ff(options.liberty)
    netlist = second.netlist(options.netlists, CELL)
    if not os.path.isfile(BENCH):
        raise second.CheckError(f"{BENCH}: no such file")
    found = second.simulate(options.tool, [BENCH], CORNER, [netlist], os.path.join(options.out, "input_cap"))
    measured = second.figure(found, BENCH, FIGURE)
    if not measured > 0:
        raise second.CheckError(f"{BENCH}: {FIGURE} = {measured:g}")

    print(f"{'reading':<32} {'fF':>8}")
    print(f"{'Liberty capacitance of ' + PIN:<32} {listed:>8.2f}")
    print(f"{FIGURE + ' of benches/input.sp':<32} {measured:>8.2f}")
    text = (f"{FIGURE} {measured:.2f} fF, Liberty {listed:.2f} fF, {second.gap(measured, listed):+.1%}, "
            f"limit {TOLERANCE:.0%}")
    return [second.Case(f"{PREFIX}:{CELL}:{PIN}", agrees(measured, listed), text)]


if __name__ == "__main__":
    sys.exit(second.main(__file__, "input charge of A on its larger edge against the Liberty pin capacitance",
                         f"fitswing_ls_{CORNER}.lib", PREFIX, measure))
