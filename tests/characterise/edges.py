import second

BIT_START = 1.0
BIT_EDGE = 0.1
HOLD = 10.0
SETTLE = 10.0
TIME_STEP = 0.002

# A positive-unate arc: the output follows the input, so cell_rise is timed on a rising input.
INPUT_EDGE = {"cell_rise": "rise", "cell_fall": "fall"}


def ramp(library, slew, direction):
    """Full 0 to VDD time of a straight input ramp with the table slew, in ns."""
    derate = library.number("slew_derate_from_library")
    lower = library.number(f"slew_lower_threshold_pct_{direction}")
    upper = library.number(f"slew_upper_threshold_pct_{direction}")
    if not 0 <= lower < upper <= 100 or derate <= 0:
        raise second.CheckError(f"slew thresholds {lower} % to {upper} % with derate {derate}")
    return slew * derate / ((upper - lower) / 100)


def thresholds(library, direction):
    """Fractions of VDD at which the input and the output are timed."""
    return (library.number(f"input_threshold_pct_{direction}") / 100,
            library.number(f"output_threshold_pct_{direction}") / 100)


def waveform(vdd, direction, ramp_time, start):
    """PWL points (ns, V) of the input and the time at which the timed edge begins. A dc start times the
    first edge from the DC operating point; a bit start first sends the opposite bit and times the
    return edge HOLD ns after it."""
    before, after = (0.0, vdd) if direction == "rise" else (vdd, 0.0)
    if start == "dc":
        edge = BIT_START
        points = [(0.0, before), (edge, before)]
    elif start == "bit":
        edge = BIT_START + BIT_EDGE + HOLD
        points = [(0.0, after), (BIT_START, after), (BIT_START + BIT_EDGE, before), (edge, before)]
    else:
        raise second.CheckError(f"start '{start}' is neither dc nor bit")
    points.append((edge + ramp_time, after))
    return points, edge


def deck(cell, cell_ports, vdd, direction, ramp_time, load, start, levels):
    """A transient of one timed edge of A into a bare load on X."""
    points, edge = waveform(vdd, direction, ramp_time, start)
    stop = edge + ramp_time + SETTLE
    input_level, output_level = levels
    pwl = " ".join(f"{time:.6g}n {volts:.6g}" for time, volts in points)
    trigger = f"v(a) val={input_level * vdd:.6g} {direction}=1 td={edge:.6g}n"
    target = f"v(x) val={output_level * vdd:.6g} {direction}=1 td={edge:.6g}n"
    nodes = {"A": "a", "X": "x", "VDD": "vdd", "VSS": "vss"}
    return "\n".join([
        f"{cell} {direction} edge from a {start} start into {load:.6g} pF",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        f"vin a 0 pwl({pwl})",
        second.instance("xcell", cell, cell_ports, nodes),
        f"cload x 0 {load:.6g}p",
        ".control",
        f"tran {TIME_STEP:.6g}n {stop + 0.1:.6g}n",
        f"meas tran delay trig {trigger} targ {target}",
        f"meas tran out_start find v(x) at={edge:.6g}n",
        f"meas tran out_end find v(x) at={stop:.6g}n",
        "let supply = @vdd[dc]",
        'echo "supply_v = $&supply"',
        'echo "complete = 1"',
        ".endc",
        ".end",
        "",
    ])


def delay(found, path, vdd, direction, output_level):
    """The delay in ns, after a check that X began and ended on either side of its threshold."""
    supply = second.figure(found, path, "supply_v")
    if abs(supply - vdd) > 1e-6:
        raise second.CheckError(f"{path}: ran at {supply} V, {vdd} V expected")
    begin = second.figure(found, path, "out_start")
    end = second.figure(found, path, "out_end")
    level = output_level * vdd
    if (begin < level < end) != (direction == "rise") or (begin > level > end) != (direction == "fall"):
        raise second.CheckError(f"{path}: X went from {begin:.4g} V to {end:.4g} V, "
                                f"not a {direction} through {level:.4g} V")
    return second.figure(found, path, "delay") * 1e9
