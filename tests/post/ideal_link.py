"""Tables of an ideal link with chosen answers, in the form that benches/link.sp writes them."""

import dataclasses
import os

from support import write_raw

BIT = 10e-9
EDGE = 100e-12
PREFIX_BITS = 5
PATTERN_BITS = 18
FEMTOSECOND = 1e-15

# One 0 bit, the settling prefix 1 0 1 0, then twice 1 0 1x8 0x8, as the va source of link.sp.
DATA_BITS = [0, 1, 0, 1, 0] + 2 * ([1, 0] + [1] * 8 + [0] * 8)
IDLE_HIGH_BITS = [1, 1, 0] + [1] * 38
IDLE_LOW_BITS = [0, 0, 1] + [0] * 38
NEIGHBOUR_BITS = [0] * 19 + [1] * 10 + [0] * 12

# Far-end ramp within a bit, after the input edge at its start
RAMP_START = 0.3e-9
RAMP_MIDDLE = 1.3e-9
RAMP_END = 2.3e-9
OUTPUT_RAMP = 200e-12
BUMP_HALF_WIDTH = 0.5e-9
DRIVER_PULSE_START = 0.2e-9
DRIVER_PULSE_WIDTH = 1e-9
SOURCE_PULSE_WIDTH = 0.2e-9
RECEIVER_PULSE_WIDTH = 0.4e-9
GRID_STEP = 0.5e-9

# Transfer curve: slope 0 at VIL - FOOT, -1 at VIL, steepest from VIL + KNEE + BEND to VIH - KNEE - BEND.
# It falls from vdd to 0 and is symmetric, so it passes vdd / 2 halfway between VIL and VIH, the trip point.
FOOT = 0.2
KNEE = 0.01
BEND = 0.01
SWEEP_STEP = 0.002
THRESHOLD_CURRENT = 100e-9

VECTORS_DC = ["v(v-sweep)", "v(sweep)", "v(ysweep)", "i(vvtn_d)", "i(vvtp_d)", "v(vdd)"]
VECTORS_TRAN = ["time", "v(in)", "v(in4)", "v(in5)", "v(a)", "v(a4)", "v(a5)", "v(agg)", "v(x1)", "v(far1)", "v(y1)", "v(far2)", "v(y2)",
                "v(far3)", "v(y3)", "v(x4)", "v(far4)", "v(y4)", "v(x5)", "v(far5)", "v(y5)",
                "v(vdd)", "i(vsrc1)", "i(vdrv1)", "i(vrx1)", "i(vdrv4)", "i(vdrv5)", "v(p_line)", "v(p_load)",
                "v(p_coupling)", "v(p_offset)", "v(p_bit)", "v(p_prefix)", "v(p_pattern)", "v(p_wire_c)",
                "v(p_far_c)"]
# Without coupling the bench writes no victim copy.
VECTORS_UNCOUPLED = [name for name in VECTORS_TRAN if name not in ("v(far3)", "v(y3)")]


def line_vectors(line_um):
    if line_um < 0:
        inner = 2
    elif line_um == 0:
        inner = 0
    else:
        inner = 11
    return ["v(x1)"] + [f"v(xline1.n{index})" for index in range(1, inner + 1)] + ["v(far1)"]


def bit_time(index, fraction=0.0):
    return (index + fraction) * BIT


@dataclasses.dataclass
class Link:
    vdd: float = 1.2
    stop: float = 410e-9
    sweep_end: float = None

    # receiver and thresholds
    vil: float = 0.55
    vih: float = 0.65
    vtn: float = 0.36
    vtp: float = 0.40

    # far-end levels at the end of each bit; excursions are the extremes during a bit's ramp
    low: float = 0.32
    high: float = 0.86
    levels: dict = dataclasses.field(default_factory=dict)
    excursions: dict = dataclasses.field(default_factory=dict)
    idle_low: float = 0.30
    idle_high: float = 0.88

    # delay of the kit gate from its input to A
    source_delay: float = 0.1e-9

    # output delay after the edge of A at the start of a bit; None leaves the output where it is
    rise_delay: float = 1.4e-9
    fall_delay: float = 1.6e-9
    delays: dict = dataclasses.field(default_factory=dict)
    idle_delays: dict = dataclasses.field(default_factory=lambda: {4: 2.5e-9, 5: 2.2e-9})
    return_delays: dict = dataclasses.field(default_factory=lambda: {4: 1.1e-9, 5: 1.3e-9})

    # (time, deviation) triangles added to far1 to make far2 and far3
    supply_bumps: list = dataclasses.field(
        default_factory=lambda: [(bit_time(17, 0.75), 0.02), (bit_time(28, 0.75), -0.025)])
    crosstalk_bumps: list = dataclasses.field(default_factory=lambda: [(191e-9, 0.04), (291e-9, -0.05)])

    # supply currents, drawn as positive numbers; ngspice gives them the opposite sign
    driver_static: float = 2e-6
    rise_charge: float = 1.0e-12
    fall_charge: float = 0.1e-12
    charges: dict = dataclasses.field(default_factory=dict)
    receiver_static: float = 15e-6
    source_static: float = 1e-6
    source_charge: float = 0.3e-12  # each rising edge of A
    receiver_charge: float = 0.02e-12
    idle_static: tuple = (0.3e-6, 0.5e-6)

    # parameter probes
    line_um: float = -1
    load_ff: float = 50
    couple_af_um: float = 49.5
    rx_offset: float = 0.03
    wire_c: float = 1.7e-12
    far_c: float = 0.0
    line_gains: tuple = None

    def level(self, index):
        if index in self.levels:
            return self.levels[index]
        return self.high if DATA_BITS[index] else self.low

    def delay(self, index):
        if index in self.delays:
            return self.delays[index]
        return self.rise_delay if DATA_BITS[index] else self.fall_delay

    def charge(self, index):
        if index in self.charges:
            return self.charges[index]
        return self.rise_charge if DATA_BITS[index] else self.fall_charge

    def gains(self):
        count = len(line_vectors(self.line_um))
        if self.line_gains is not None:
            return list(self.line_gains)
        if count == 4:
            return [1.3, 1.2, 1.1, 1.0]
        return [1.0] * count


# PIECEWISE-LINEAR WAVES
# Times are whole femtoseconds, so that the corners of every wave land on shared grid points.

def femto(seconds):
    return round(seconds / FEMTOSECOND)


def stimulus(bits, vdd, delay=0.0):
    points = [(0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points.append((femto(bit_time(index) + delay), bits[index - 1] * vdd))
            points.append((femto(bit_time(index) + delay + EDGE), bits[index] * vdd))
    return points


def far_end(levels, excursions):
    points = [(0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1] and index not in excursions:
            continue
        points.append((femto(bit_time(index) + RAMP_START), levels[index - 1]))
        if index in excursions:
            points.append((femto(bit_time(index) + RAMP_MIDDLE), excursions[index]))
        points.append((femto(bit_time(index) + RAMP_END), levels[index]))
    return points


def response(bits, delays, vdd, lag):
    """Inverted output and the times where it passes half the supply; delays maps the bit index of
    each input edge to its delay after A, which follows the input by lag, or to None where the
    output stays put."""
    state = 1 - bits[0]
    points = [(0, state * vdd)]
    passes = []
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        delay = delays[index]
        target = 1 - bits[index]
        if delay is None or target == state:
            continue
        middle = bit_time(index) + EDGE / 2 + lag + delay
        points.append((femto(middle - OUTPUT_RAMP / 2), state * vdd))
        points.append((femto(middle + OUTPUT_RAMP / 2), target * vdd))
        passes.append(middle)
        state = target
    return points, passes


def triangles(base, shapes):
    """base plus non-overlapping triangles, each (start, width, peak)."""
    points = [(0, base)]
    for start, width, peak in sorted(shapes):
        first = femto(start)
        if first <= points[-1][0]:
            raise ValueError(f"triangle at {start:g} s overlaps the one before")
        points += [(first, base), (femto(start + width / 2), base + peak), (femto(start + width), base)]
    return points


def bumps(pairs):
    return triangles(0.0, [(centre - BUMP_HALF_WIDTH, 2 * BUMP_HALF_WIDTH, deviation)
                           for centre, deviation in pairs])


def sample(points, grid):
    values = []
    index = 0
    for moment in grid:
        while index + 1 < len(points) and points[index + 1][0] <= moment:
            index += 1
        left_time, left = points[index]
        if moment <= left_time or index + 1 == len(points):
            values.append(left)
            continue
        right_time, right = points[index + 1]
        values.append(left + (right - left) * (moment - left_time) / (right_time - left_time))
    return values


# TABLES

def transfer_knots(link):
    gentle = (FOOT + KNEE) / FOOT
    first = link.vil + KNEE + BEND
    last = link.vih - KNEE - BEND
    if link.vil - FOOT < 0 or link.vih + FOOT > link.vdd or last < first:
        raise ValueError(f"VIL {link.vil:g} V and VIH {link.vih:g} V leave no room for the curve")
    steep = (link.vdd - (FOOT + KNEE + BEND) * gentle) / (BEND + last - first)
    return [(link.vil - FOOT, 0.0), (link.vil + KNEE, -gentle), (first, -steep),
            (last, -steep), (link.vih - KNEE, -gentle), (link.vih + FOOT, 0.0)]


def transfer_output(sweep, knots, vdd):
    """vdd plus the integral of a slope that is linear between the knots: a sum of squared ramps."""
    curvatures = [(after[1] - before[1]) / (after[0] - before[0]) for before, after in zip(knots, knots[1:])]
    changes = [curvatures[0]] + [after - before for before, after in zip(curvatures, curvatures[1:])]
    changes.append(-curvatures[-1])
    output = []
    for volts in sweep:
        total = vdd
        for (corner, _), change in zip(knots, changes):
            if volts > corner:
                total += change * (volts - corner) ** 2 / 2
        output.append(total)
    return output


def threshold_current(volts, threshold):
    """100 nA at the threshold, 80 mV a decade below it and square law above it."""
    if volts < threshold:
        return THRESHOLD_CURRENT * 10 ** ((volts - threshold) / 0.08)
    return THRESHOLD_CURRENT * (1 + (volts - threshold) / 0.02) ** 2


def dc_table(link):
    end = link.vdd if link.sweep_end is None else link.sweep_end
    count = round(end / SWEEP_STEP)
    sweep = [index * SWEEP_STEP for index in range(count)] + [end]
    return {
        "v(v-sweep)": sweep,
        "v(sweep)": list(sweep),
        "v(ysweep)": transfer_output(sweep, transfer_knots(link), link.vdd),
        "i(vvtn_d)": [-threshold_current(volts, link.vtn) for volts in sweep],
        "i(vvtp_d)": [threshold_current(volts, link.vtp) for volts in sweep],
        "v(vdd)": [link.vdd] * len(sweep),
    }


def tran_and_line_tables(link):
    vdd = link.vdd
    bits = len(DATA_BITS)

    # INPUTS AND FAR ENDS
    data_levels = [link.level(index) for index in range(bits)]
    lag = link.source_delay
    waves = {
        "v(in)": stimulus(DATA_BITS, vdd),
        "v(in4)": stimulus(IDLE_HIGH_BITS, vdd),
        "v(in5)": stimulus(IDLE_LOW_BITS, vdd),
        "v(a)": stimulus(DATA_BITS, vdd, lag),
        "v(a4)": stimulus(IDLE_HIGH_BITS, vdd, lag),
        "v(a5)": stimulus(IDLE_LOW_BITS, vdd, lag),
        "v(agg)": stimulus(NEIGHBOUR_BITS, vdd),
        "v(far1)": far_end(data_levels, link.excursions),
        "v(far4)": far_end([link.high] * 2 + [link.idle_low] + [link.high] * 38, {}),
        "v(far5)": far_end([link.low] * 2 + [link.idle_high] + [link.low] * 38, {}),
        "supply deviation": bumps(link.supply_bumps),
        "crosstalk deviation": bumps(link.crosstalk_bumps),
    }

    # OUTPUTS
    data_delays = {index: link.delay(index) for index in range(1, bits)}
    waves["v(y1)"], passes = response(DATA_BITS, data_delays, vdd, lag)
    waves["v(y4)"], _ = response(IDLE_HIGH_BITS, {2: link.idle_delays[4], 3: link.return_delays[4]}, vdd, lag)
    waves["v(y5)"], _ = response(IDLE_LOW_BITS, {2: link.idle_delays[5], 3: link.return_delays[5]}, vdd, lag)

    # SUPPLY CURRENTS
    # The driver draws a pulse at each input edge, the kit gate one at each rising edge of A and the
    # receiver one at each output edge.
    driver = [(bit_time(index) + DRIVER_PULSE_START, DRIVER_PULSE_WIDTH,
               2 * link.charge(index) / DRIVER_PULSE_WIDTH)
              for index in range(1, bits) if DATA_BITS[index] != DATA_BITS[index - 1]]
    receiver = [(middle - RECEIVER_PULSE_WIDTH / 2, RECEIVER_PULSE_WIDTH,
                 2 * link.receiver_charge / RECEIVER_PULSE_WIDTH) for middle in passes]
    source = [(bit_time(index) + lag, SOURCE_PULSE_WIDTH, 2 * link.source_charge / SOURCE_PULSE_WIDTH)
              for index in range(1, bits) if DATA_BITS[index] > DATA_BITS[index - 1]]
    waves["source"] = triangles(link.source_static, source)
    waves["driver"] = triangles(link.driver_static, driver)
    waves["receiver"] = triangles(link.receiver_static, receiver)

    # TIME GRID
    stop = femto(link.stop)
    corners = {moment for points in waves.values() for moment, _ in points if moment <= stop}
    grid = sorted(corners | set(range(0, stop, femto(GRID_STEP))) | {stop})
    sampled = {name: sample(points, grid) for name, points in waves.items()}
    count = len(grid)

    far1 = sampled["v(far1)"]
    gains = link.gains()
    line_names = line_vectors(link.line_um)
    if len(gains) != len(line_names):
        raise ValueError(f"{len(gains)} line gains for {len(line_names)} line nodes")
    nodes = {name: [gain * value for value in far1] for name, gain in zip(line_names, gains)}
    near_gain = gains[0]
    columns = {
        "time": [moment * FEMTOSECOND for moment in grid],
        "v(in)": sampled["v(in)"],
        "v(in4)": sampled["v(in4)"],
        "v(in5)": sampled["v(in5)"],
        "v(a)": sampled["v(a)"],
        "v(a4)": sampled["v(a4)"],
        "v(a5)": sampled["v(a5)"],
        "v(agg)": sampled["v(agg)"],
        "v(x1)": nodes["v(x1)"],
        "v(far1)": far1,
        "v(y1)": sampled["v(y1)"],
        "v(far2)": [value + deviation for value, deviation in zip(far1, sampled["supply deviation"])],
        "v(y2)": sampled["v(y1)"],
        "v(far3)": [value + deviation for value, deviation in zip(far1, sampled["crosstalk deviation"])],
        "v(y3)": sampled["v(y1)"],
        "v(x4)": [near_gain * value for value in sampled["v(far4)"]],
        "v(far4)": sampled["v(far4)"],
        "v(y4)": sampled["v(y4)"],
        "v(x5)": [near_gain * value for value in sampled["v(far5)"]],
        "v(far5)": sampled["v(far5)"],
        "v(y5)": sampled["v(y5)"],
        "v(vdd)": [vdd] * count,
        "i(vsrc1)": [-value for value in sampled["source"]],
        "i(vdrv1)": [-value for value in sampled["driver"]],
        "i(vrx1)": [-value for value in sampled["receiver"]],
        "i(vdrv4)": [-link.idle_static[0]] * count,
        "i(vdrv5)": [-link.idle_static[1]] * count,
        "v(p_line)": [link.line_um] * count,
        "v(p_load)": [link.load_ff] * count,
        "v(p_coupling)": [link.couple_af_um] * count,
        "v(p_offset)": [link.rx_offset] * count,
        "v(p_bit)": [BIT] * count,
        "v(p_prefix)": [PREFIX_BITS] * count,
        "v(p_pattern)": [PATTERN_BITS] * count,
        "v(p_wire_c)": [link.wire_c] * count,
        "v(p_far_c)": [link.far_c] * count,
    }
    tran = {name: columns[name] for name in (VECTORS_TRAN if link.couple_af_um > 0 else VECTORS_UNCOUPLED)}
    line = {"time": columns["time"]}
    line.update(nodes)
    return tran, line


def tables(link):
    """(dc, tran, line): the contents of link_dc.raw, link_tran.raw and link_line.raw."""
    tran, line = tran_and_line_tables(link)
    return dc_table(link), tran, line


# RAW FILES

def write_folder(folder, link=None, dc=None, tran=None, line=None):
    """The three raw files of a link run; tables given here replace the ideal link's."""
    made = tables(link or Link())
    for name, table, made_table in (("link_dc.raw", dc, made[0]), ("link_tran.raw", tran, made[1]),
                                     ("link_line.raw", line, made[2])):
        write_raw(os.path.join(folder, name), made_table if table is None else table, "ideal link")
