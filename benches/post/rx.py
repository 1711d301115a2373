"""Figures of the receiver bench (benches/rx.sp) from the raw file that it writes."""

import sys

import script
import transfer
from waves import MeasureError, Wave, first_value, vector

DC_FILE = "rx_dc.raw"
IDLE_SUPPLIES = ("i(vidle_low)", "i(vidle_half)", "i(vidle_high)")


def worst_magnitude(currents):
    """The largest magnitude of a list of supply currents."""
    if not currents:
        raise MeasureError("no supply current to take the worst of")
    return max(abs(current) for current in currents)


# FIGURES

def rx_figures(dc):
    figures = {}
    vdd = first_value(dc, "v(vdd)", DC_FILE)
    sweep = vector(dc, "v(sweep)", DC_FILE)
    if abs(sweep[-1] - vdd) > 1e-6:
        raise MeasureError(f"{DC_FILE}: the sweep ends at {sweep[-1]:g} V, not at {vdd:g} V")
    half = first_value(dc, "v(half)", DC_FILE)
    if abs(half - vdd / 2) > 1e-6:
        raise MeasureError(f"{DC_FILE}: the half-supply input is at {half:g} V, not at {vdd / 2:g} V")

    # ENABLED
    output = vector(dc, "v(ysweep)", DC_FILE)
    vil, vih = transfer.unity_gain_points(sweep, output)
    trip = transfer.switching_point(sweep, output, vdd)
    supply = Wave(sweep, [abs(current) for current in vector(dc, "i(vsweep_dd)", DC_FILE)], "i(vsweep_dd)")
    figures["trip_v"] = trip
    figures["vil_v"] = vil
    figures["vih_v"] = vih
    figures["crowbar_ua"] = supply.at(trip) * 1e6

    # DISABLED
    figures["idle_ua"] = worst_magnitude([first_value(dc, name, DC_FILE) for name in IDLE_SUPPLIES]) * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(script.run("rx.py", [DC_FILE], rx_figures))
