#!/usr/bin/env python3
import os
import sys

import second
import source_energy

PREFIX = "tests:second_measurement:receiver_window"
DRIVER = "fitswing_ddcd_4"
RECEIVER = "fitswing_rxen_1"
RX = os.path.join(second.ROOT, "benches", "rx.sp")
RX_POST = "python3 benches/post/rx.py"
# The link bench is run with its sweep at the receiver bench's 0.25 mV in place of its own 2 mV, so both
# read the curve at the same inputs, and the unity-gain points of the two runs differ only by the supply
# that the swept copy shares in the link bench and by ngspice's convergence. The three-stage receiver's
# window is a few mV wide, so the limits are tenths of a mV. A swapped pair misses by the whole window. A
# window narrower than twice its limit would let a factor of 2 pass, so it is refused.
POINT_LIMIT = 0.0002  # V
WINDOW_LIMIT = 2 * POINT_LIMIT
LINK_STEP = "0.25m"
SWEEPS = {"link": ("link_dc.raw", 0.00025), "rx": ("rx_dc.raw", 0.00025)}  # raw file, largest step (V)
NAMES = ("VIH - VIL", "VIL", "VIH")


def readings(found, deck):
    vil = second.figure(found, deck, "vil_v")
    vih = second.figure(found, deck, "vih_v")
    return {"VIL": vil, "VIH": vih, "VIH - VIL": vih - vil}


def sweep_step(table, source):
    sweep = table.get("v(sweep)", [])
    if len(sweep) < 2:
        raise second.CheckError(f"{source}: no sweep v(sweep)")
    return max(later - earlier for earlier, later in zip(sweep, sweep[1:]))


def comparisons(link, receiver):
    """(name, link, receiver, limit, passed) of the window and of each unity-gain point."""
    window = receiver["VIH - VIL"]
    if window <= 2 * WINDOW_LIMIT:
        raise second.CheckError(f"the receiver bench's window of {window * 1e3:.2f} mV is too narrow for a "
                                f"{WINDOW_LIMIT * 1e3:g} mV limit to catch a factor of 2")
    rows = []
    for name in NAMES:
        limit = WINDOW_LIMIT if name == "VIH - VIL" else POINT_LIMIT
        rows.append((name, link[name], receiver[name], limit, abs(link[name] - receiver[name]) <= limit))
    return rows


def measure(options):
    folder = os.path.join(options.out, "receiver_window")
    driver = second.netlist(options.netlists, DRIVER)
    receiver = second.netlist(options.netlists, RECEIVER)
    decks = {"link": source_energy.LINK, "rx": RX}
    runs = {"link": (options.tool, source_energy.LINK, source_energy.LINK_POST, [driver, receiver],
                     {"line_um": source_energy.LINE_UM, "sweep_step": LINK_STEP}, os.path.join(folder, "link")),
            "rx": (options.tool, RX, RX_POST, [receiver], {}, os.path.join(folder, "rx"))}
    found = source_energy.benches(runs)

    # SWEEP STEPS
    steps = {}
    for name, (raw, largest) in SWEEPS.items():
        table = source_energy.raw_table(runs[name][-1], decks[name], raw)
        steps[name] = sweep_step(table, f"{name} run {raw}")
        if steps[name] > largest * (1 + 1e-6):
            raise second.CheckError(f"{name} run {raw}: the sweep steps {steps[name] * 1e3:.3g} mV, the limits hold "
                                    f"for {largest * 1e3:g} mV")

    # COMPARISON
    rows = comparisons(readings(found["link"], decks["link"]), readings(found["rx"], decks["rx"]))
    link_step = f"link ({steps['link'] * 1e3:.3g} mV)"
    rx_step = f"rx ({steps['rx'] * 1e3:.3g} mV)"
    print(f"{'figure':<10} {link_step:>14} {rx_step:>14} {'difference':>12} {'limit':>8}")
    cases = []
    for name, link, reference, limit, passed in rows:
        difference = link - reference
        print(f"{name:<10} {link:>14.6f} {reference:>14.6f} {difference * 1e3:>+9.3f} mV {limit * 1e3:>5g} mV")
        key = "window" if name == "VIH - VIL" else name.lower()
        text = (f"{name} {link:.6f} V in the link bench, {reference:.6f} V in the receiver bench, "
                f"{difference * 1e3:+.3f} mV, limit {limit * 1e3:g} mV")
        cases.append(second.Case(f"{PREFIX}:{key}", passed, text))
    return cases


if __name__ == "__main__":
    sys.exit(second.main(__file__, "the receiver's VIL, VIH and window in the link bench against its own bench",
                         "fitswing_ls_typ_1p20V_25C.lib", PREFIX, measure))
