import math
import re

EDGES = {"rise": "^", "fall": "v"}
NUMBER = r"-?\d+\.\d+"
ROW = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+([\^v])\s+(\S.*)")
ARRIVAL = re.compile(rf"\s*({NUMBER})\s+data arrival time")
BENCH_LINE = re.compile(r"([^:]+): ([A-Za-z_][A-Za-z0-9_]*) = (\S+)")
LANE_CELLS = ("driver/X (fitswing_ddcd_4)", "receiver/Y (fitswing_rxen_1)")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


# STA PATH REPORTS

def path_arrival(text, where, path_delay, edge):
    """Arrival time (ns) at Y of the one unconstrained path from A that report_checks printed for
    -path_delay path_delay and -edge_to Y."""
    expected_header = {"Startpoint": "A (input port)", "Endpoint": "Y (output port)",
                       "Path Group": "unconstrained", "Path Type": path_delay}
    header = {}
    rows = []
    arrivals = []
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where} line {number}"
        stripped = line.strip()
        if not stripped or set(stripped) == {"-"} or stripped == "(Path is unconstrained)":
            continue
        if stripped.split() == ["Delay", "Time", "Description"]:
            continue
        name, colon, rest = stripped.partition(": ")
        if colon and name in expected_header:
            if name in header:
                raise ReportError(f"{at}: a second '{name}', so more than one path")
            header[name] = rest.strip()
            continue
        match = ARRIVAL.fullmatch(line)
        if match:
            arrivals.append(float(match.group(1)))
            continue
        match = ROW.fullmatch(line)
        if match:
            rows.append((float(match.group(2)), match.group(3), match.group(4).strip()))
            continue
        raise ReportError(f"{at}: unparsed line '{stripped}'")

    for name, value in expected_header.items():
        if name not in header:
            raise ReportError(f"{where}: no '{name}' line")
        if header[name] != value:
            raise ReportError(f"{where}: {name} is '{header[name]}', not '{value}'")
    if len(arrivals) != 1:
        raise ReportError(f"{where}: {len(arrivals)} data arrival times, one expected")
    if not rows:
        raise ReportError(f"{where}: the path has no points")
    descriptions = [row[2] for row in rows]
    for cell in LANE_CELLS:
        if cell not in descriptions:
            raise ReportError(f"{where}: the path does not pass {cell}")
    time, direction, description = rows[-1]
    if description != "Y (out)":
        raise ReportError(f"{where}: the path ends at '{description}', not at Y (out)")
    if direction != EDGES[edge]:
        raise ReportError(f"{where}: Y makes a '{direction}' edge, not a {edge}")
    if abs(time - arrivals[0]) > 1e-9:
        raise ReportError(f"{where}: data arrival time {arrivals[0]} differs from the time at Y, {time}")
    if arrivals[0] <= 0:
        raise ReportError(f"{where}: data arrival time {arrivals[0]} ns")
    return arrivals[0]


def wire_capacitance(text, where, net):
    """Wire capacitance (pF) of the net in a report_net report."""
    lines = [line.strip() for line in text.splitlines()]
    if f"Net {net}" not in lines:
        raise ReportError(f"{where}: no 'Net {net}' line")
    found = [line.partition(":")[2].strip() for line in lines if line.startswith("Wire capacitance:")]
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} wire capacitance lines, one expected")
    if not re.fullmatch(NUMBER, found[0]):
        raise ReportError(f"{where}: wire capacitance '{found[0]}' is not a number")
    return float(found[0])


def check_log(text, where):
    """A run of sta that printed any warning or error has not timed the lane as written."""
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"\s*(Warning|Error)\b", line):
            raise ReportError(f"{where} line {number}: {line.strip()}")


# BENCH OUTPUT

def bench_figures(text, where):
    """Figures printed by fitswing sim as 'DECK: NAME = VALUE', with the run complete and no edge lost."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where} line {number}"
        if not line.strip():
            continue
        match = BENCH_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{at}: unparsed line '{line.strip()}'")
        name = match.group(2)
        try:
            figure = float(match.group(3))
        except ValueError:
            raise ReportError(f"{at}: {name} = '{match.group(3)}' is not a number") from None
        if not math.isfinite(figure):
            raise ReportError(f"{at}: {name} = {match.group(3)}")
        if name in figures:
            raise ReportError(f"{at}: {name} printed twice")
        figures[name] = figure
    if figures.get("complete") != 1.0:
        raise ReportError(f"{where}: the run is not complete (complete = {figures.get('complete')})")
    if figures.get("lost_edges") != 0.0:
        raise ReportError(f"{where}: lost_edges = {figures.get('lost_edges')}, so not every edge has a delay")
    for name in ("delay_idle_a_ns", "delay_least_ns"):
        if name not in figures:
            raise ReportError(f"{where}: no {name}")
        if figures[name] <= 0:
            raise ReportError(f"{where}: {name} = {figures[name]}")
    return figures
