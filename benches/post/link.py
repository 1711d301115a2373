"""Figures of the link bench (benches/link.sp) from the raw files that it writes."""

import sys

import noise
import script
import transfer
from waves import MeasureError, Wave, integral, vector

SUPPLY_COEFFICIENT = 0.05  # K_PS, signal-induced supply noise of single-wire signalling (Table 1)
THRESHOLD_FILE = "link_dc.raw"
TRAN_FILE = "link_tran.raw"
LINE_FILE = "link_line.raw"


# PARAMETERS AND EDGES

def parameter(tran, name):
    return vector(tran, f"v(p_{name})", TRAN_FILE)[0]


def wave(table, name):
    return Wave(vector(table, "time", TRAN_FILE), vector(table, name, TRAN_FILE), name)


def edges(stimulus, half):
    """(time, rising) of every pass of the input through half the supply."""
    found = [(time, True) for time in stimulus.crossings(half, True)]
    found += [(time, False) for time in stimulus.crossings(half, False)]
    return sorted(found)


def bit_end(time, bit):
    """The bit boundary nearest to an input crossing, where that input edge starts."""
    return round(time / bit) * bit


def response_delays(stimulus_edges, output, half, stop):
    """Delay from each input edge to the inverted output, or None where the output never follows."""
    delays = []
    for index, (time, rising) in enumerate(stimulus_edges):
        limit = stimulus_edges[index + 1][0] if index + 1 < len(stimulus_edges) else stop
        answer = output.first_crossing(half, not rising, time, limit)
        delays.append(None if answer is None else answer - time)
    return delays


def bit_levels(stimulus, far, bit, first_bit, last_bit, half):
    """Far-end level at the end of each bit, split by the bit's value."""
    lows, highs = [], []
    for index in range(first_bit, last_bit + 1):
        value = stimulus.at((index + 0.5) * bit) > half
        level = far.at((index + 1) * bit)
        (highs if value else lows).append(level)
    return lows, highs


def sample_times(reference, start, stop):
    """The reference's own points in [start, stop] and both ends."""
    return [time for time in reference.scale if start <= time <= stop] + [start, stop]


def settled_deviation(stimulus, reference, other, bit, first_bit, last_bit, half):
    """Largest |other - reference| over the second half of each bit, for 0 bits and 1 bits."""
    worst = {False: 0.0, True: 0.0}
    for index in range(first_bit, last_bit + 1):
        value = stimulus.at((index + 0.5) * bit) > half
        start, stop = (index + 0.5) * bit, (index + 1) * bit
        for time in sample_times(reference, start, stop):
            worst[value] = max(worst[value], abs(other.at(time) - reference.at(time)))
    return worst[False], worst[True]


def line_capacitances(line_um, wire_c, far_c, count):
    """Capacitance of each line node written by the bench, near end first."""
    if line_um < 0:
        expected = 4
        values = [wire_c / 6, wire_c / 3, wire_c / 3, wire_c / 6]
    elif line_um == 0:
        expected = 2
        values = [0.0, far_c]
    else:
        expected = 13
        segment = wire_c / 12
        values = [segment / 2] + [segment] * 11 + [segment / 2 + far_c]
    if count != expected:
        raise MeasureError(f"{LINE_FILE}: {count} line nodes, {expected} expected for line_um = {line_um:g}")
    return values


# FIGURES

def link_figures(dc, tran, line):
    figures = {}
    supply = wave(tran, "v(vdd)")
    vdd = supply.values[0]
    half = vdd / 2
    bit = parameter(tran, "bit")
    prefix = round(parameter(tran, "prefix"))
    pattern = round(parameter(tran, "pattern"))
    last_bit = prefix + 2 * pattern - 1
    stop = (last_bit + 1) * bit
    if supply.scale[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"{TRAN_FILE}: the transient ends at {supply.scale[-1]:g} s, before {stop:g} s")
    start = prefix * bit
    energy_start = (prefix + pattern) * bit

    # RECEIVER AND THRESHOLDS
    sweep = vector(dc, "v(sweep)", THRESHOLD_FILE)
    if abs(sweep[-1] - vdd) > 1e-6:
        raise MeasureError(f"{THRESHOLD_FILE}: the sweep ends at {sweep[-1]:g} V, not at {vdd:g} V")
    curve = vector(dc, "v(ysweep)", THRESHOLD_FILE)
    vil, vih = transfer.unity_gain_points(sweep, curve)
    trip = transfer.switching_point(sweep, curve, vdd)
    vtn = transfer.threshold(sweep, vector(dc, "i(vvtn_d)", THRESHOLD_FILE), "i(vvtn_d)")
    vtp = transfer.threshold(sweep, vector(dc, "i(vvtp_d)", THRESHOLD_FILE), "i(vvtp_d)")

    # DATA PATTERN
    # Rows time the link from the input of the kit gate in front of A; the hold figures start at A, where
    # the driver's own arc starts.
    source = wave(tran, "v(in)")
    data = wave(tran, "v(a)")
    far = wave(tran, "v(far1)")
    output = wave(tran, "v(y1)")
    source_edges = [edge for edge in edges(source, half) if start <= edge[0] <= stop]
    data_edges = [edge for edge in edges(data, half) if start <= edge[0] <= stop]
    source_delays = response_delays(source_edges, output, half, stop)
    data_delays = response_delays(data_edges, output, half, stop)
    lows, highs = bit_levels(source, far, bit, prefix, last_bit, half)
    if not lows or not highs:
        raise MeasureError("the data pattern has no 0 bit or no 1 bit")

    # FIRST BIT AFTER IDLE
    idle_delays = {"in": [], "a": []}
    return_delays = []
    idle_levels = {}
    for copy, falling_first in ((4, True), (5, False)):
        for name in ("in", "a"):
            stimulus = wave(tran, f"v({name}{copy})")
            copy_edges = edges(stimulus, half)
            if len(copy_edges) != 2 or copy_edges[0][1] == falling_first:
                raise MeasureError(f"v({name}{copy}): expected one bit, found {len(copy_edges)} edges")
            delays = response_delays(copy_edges, wave(tran, f"v(y{copy})"), half, stop)
            idle_delays[name].append(delays[0])
            if name == "in":
                idle_levels[copy] = wave(tran, f"v(far{copy})").at(bit_end(copy_edges[1][0], bit))
            else:
                return_delays.append(delays[1])

    # LEVELS AND MARGINS
    low_level = max(lows + [idle_levels[4]])
    high_level = min(highs + [idle_levels[5]])
    floor = far.least(start, stop)
    ceiling = far.greatest(start, stop)
    worst_swing = min(highs) - max(lows)
    figures["trip_v"] = trip
    figures["vil_v"] = vil
    figures["vih_v"] = vih
    figures["low_level_v"] = low_level
    figures["high_level_v"] = high_level
    figures["low_margin_v"] = trip - low_level
    figures["high_margin_v"] = high_level - trip
    figures["low_floor_frac"] = floor / vdd
    figures["high_ceiling_frac"] = ceiling / vdd
    figures["swing_frac"] = (ceiling - floor) / vdd
    figures["worst_swing_v"] = worst_swing

    # NOISE TERMS
    supply_low, supply_high = settled_deviation(source, far, wave(tran, "v(far2)"), bit, prefix, last_bit, half)
    neighbour = wave(tran, "v(agg)")
    neighbour_up = neighbour.crossings(half, True)
    neighbour_down = neighbour.crossings(half, False)
    if len(neighbour_up) != 1 or len(neighbour_down) != 1:
        raise MeasureError("v(agg): expected one rising and one falling edge")
    if source.at(neighbour_up[0]) > half or source.at(neighbour_down[0]) < half:
        raise MeasureError("the neighbours must rise during a 0 run and fall during a 1 run")
    # Without coupling the bench leaves out the victim copy, which would repeat copy 1. A victim that the
    # neighbours push the other way gains no margin, so the terms start at zero.
    crosstalk_low = crosstalk_high = 0.0
    if parameter(tran, "coupling") > 0:
        victim = wave(tran, "v(far3)")
        crosstalk_low = max([0.0] + [victim.at(time) - far.at(time) for time in
                                     sample_times(far, neighbour_up[0], neighbour_up[0] + 2 * bit)])
        crosstalk_high = max([0.0] + [far.at(time) - victim.at(time) for time in
                                      sample_times(far, neighbour_down[0], neighbour_down[0] + 2 * bit)])
    run_low = far.at(stop)
    run_high = far.at(bit_end(source_edges[-1][0], bit))
    tx_offset = abs((run_low + run_high) / 2 - (vtn + vdd - vtp) / 2)
    rx_offset = parameter(tran, "offset")
    rx_sensitivity = vih - vil
    proportional = SUPPLY_COEFFICIENT * worst_swing
    common = proportional + rx_offset + tx_offset
    noise_low = crosstalk_low + supply_low + common + rx_sensitivity
    noise_high = crosstalk_high + supply_high + common + rx_sensitivity
    noise_total = max(noise_low, noise_high)
    figures["crosstalk_low_v"] = crosstalk_low
    figures["crosstalk_high_v"] = crosstalk_high
    figures["supply_low_v"] = supply_low
    figures["supply_high_v"] = supply_high
    figures["tx_offset_v"] = tx_offset
    figures["rx_offset_v"] = rx_offset
    figures["rx_sensitivity_v"] = rx_sensitivity
    figures["noise_v"] = noise_total
    figures["low_noise_margin_v"] = vil - low_level - (noise_low - rx_sensitivity)
    figures["high_noise_margin_v"] = high_level - vih - (noise_high - rx_sensitivity)
    figures["snr"] = noise.snr(worst_swing, noise_total)

    # DELAYS
    lost = sum(delay is None for delay in data_delays + idle_delays["a"] + return_delays)
    figures["lost_edges"] = lost
    if None not in source_delays:
        figures["delay_ns"] = max(source_delays) * 1e9
    if None not in idle_delays["in"]:
        figures["delay_idle_ns"] = max(idle_delays["in"]) * 1e9
    if None not in idle_delays["a"]:
        figures["delay_idle_a_ns"] = max(idle_delays["a"]) * 1e9
    every = [delay for delay in data_delays + idle_delays["a"] + return_delays if delay is not None]
    if every:
        figures["delay_least_ns"] = min(every) * 1e9

    # ENERGY AND CURRENTS
    time = supply.scale
    energies = {}
    for part, source_name in (("source", "i(vsrc1)"), ("driver", "i(vdrv1)"), ("receiver", "i(vrx1)")):
        power = [-vdd * current for current in vector(tran, source_name, TRAN_FILE)]
        energies[part] = integral(time, power, energy_start, stop, source_name) / pattern * 1e12
    figures["energy_bit_pj"] = sum(energies.values())
    figures["energy_source_bit_pj"] = energies["source"]
    figures["energy_driver_bit_pj"] = energies["driver"]
    driver_current = vector(tran, "i(vdrv1)", TRAN_FILE)
    driver = Wave(time, [abs(current) for current in driver_current], "|i(vdrv1)|")
    figures["peak_vdd_ma"] = driver.greatest(start, stop) * 1e3
    static = [abs(vector(tran, f"i(vdrv{copy})", TRAN_FILE)[0]) for copy in (4, 5)]
    figures["static_ua"] = max(static) * 1e6

    # EQUATIONS 1 AND 6
    # Over a 1 bit the line gains the charge that the P side draws from VDD, so equation 1 sums the
    # change of each line node over the 1 bits of the measured cycle.
    names = [name for name in line if name != "time"]
    capacitances = line_capacitances(parameter(tran, "line"), parameter(tran, "wire_c"),
                                     parameter(tran, "far_c"), len(names))
    line_time = vector(line, "time", LINE_FILE)
    nodes = [Wave(line_time, line[name], name) for name in names]
    charge = 0.0
    for index in range(prefix + pattern, last_bit + 1):
        if source.at((index + 0.5) * bit) > half:
            charge += sum(c * (node.at((index + 1) * bit) - node.at(index * bit))
                          for c, node in zip(capacitances, nodes))
    figures["eq1_bit_pj"] = vdd * charge / pattern * 1e12
    figures["eq6_ratio"] = (vdd - vtp - vtn) / vdd
    figures["vtn_v"] = vtn
    figures["vtp_v"] = vtp
    return figures


if __name__ == "__main__":
    sys.exit(script.run("link.py", [THRESHOLD_FILE, TRAN_FILE, LINE_FILE], link_figures))
