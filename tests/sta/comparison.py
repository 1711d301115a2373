from collections import namedtuple

TOLERANCE = 0.05
PREFIX = "tests:sta_lane"

# BENCH CONDITIONS
# name: (corner given to fitswing sim, process, supply in V, temperature in C)
CONDITIONS = {
    "tt_m40C": ("typ_1p20V_25C", "tt", 1.20, -40),
    "tt_25C": ("typ_1p20V_25C", "tt", 1.20, 25),
    "tt_125C": ("typ_1p20V_25C", "tt", 1.20, 125),
    "ss_m40C": ("slow_1p08V_m40C", "ss", 1.08, -40),
    "ss_125C": ("slow_1p08V_125C", "ss", 1.08, 125),
    "ff_m40C": ("fast_1p32V_m40C", "ff", 1.32, -40),
    "ff_125C": ("fast_1p32V_m40C", "ff", 1.32, 125),
}

# LIBRARIES AND THEIR CONDITIONS
LATE = {
    "typ_1p20V_25C": "tt_25C",
    "slow_1p08V_125C": "ss_125C",
    "fast_1p32V_m40C": "ff_m40C",
    "slow_1p08V_m40C": "ss_m40C",
}
EARLY = {
    "typ_1p20V_25C": ("tt_m40C", "tt_25C", "tt_125C"),
    "slow_1p08V_125C": ("ss_m40C", "ss_125C"),
    "slow_1p08V_m40C": ("ss_m40C", "ss_125C"),
    "fast_1p32V_m40C": ("ff_m40C", "ff_125C"),
}
FIGURES = {"late": "delay_idle_a_ns", "early": "delay_least_ns"}

Case = namedtuple("Case", "key view corner condition figure")
Result = namedtuple("Result", "case rise fall path bench error miss")


class PendingError(Exception):
    pass


def cases():
    found = [Case(f"{PREFIX}:late:{corner}", "late", corner, condition, FIGURES["late"])
             for corner, condition in LATE.items()]
    found += [Case(f"{PREFIX}:early:{corner}:{condition}", "early", corner, condition, FIGURES["early"])
              for corner, conditions in EARLY.items() for condition in conditions]
    return found


def condition_text(name):
    _, process, supply, temperature = CONDITIONS[name]
    return f"{process}, {supply:.2f} V, {temperature} C"


# JUDGEMENT

def lane_path(view, rise, fall):
    """The late path is the slower of the two edges at Y, the early path the faster."""
    return max(rise, fall) if view == "late" else min(rise, fall)


def judge(case, rise, fall, bench):
    path = lane_path(case.view, rise, fall)
    error = path / bench - 1
    miss = abs(error) > TOLERANCE
    # An early view is a lower bound, so an early path above the bench misses at any margin.
    if case.view == "early" and path > bench:
        miss = True
    return Result(case, rise, fall, path, bench, error, miss)


def miss_text(result):
    case = result.case
    return (f"listed miss: the {case.view} path of fitswing_ls_{case.corner} is {result.path:.4f} ns against "
            f"{case.figure} {result.bench:.4f} ns at {condition_text(case.condition)}, "
            f"{100 * result.error:+.1f} %")


# PENDING ROWS

def pending_rows(text, where):
    """Reason of each row of signoff/pending whose key begins with the lane prefix."""
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith(PREFIX):
            continue
        if len(words) < 2:
            raise PendingError(f"{where} line {number}: {words[0]} has no reason")
        if words[0] in rows:
            raise PendingError(f"{where} line {number}: {words[0]} listed twice")
        rows[words[0]] = words[1].strip()
    return rows


def audit(results, rows):
    """Misses without a row, and rows that name no current miss."""
    missing = [result for result in results if result.miss and result.case.key not in rows]
    missed = {result.case.key for result in results if result.miss}
    stale = sorted(key for key in rows if key not in missed)
    return missing, stale


# TABLE

def status(result, rows):
    if not result.miss:
        return "holds"
    return "listed miss" if result.case.key in rows else "miss, not listed"


def table(results, rows):
    lines = [
        "# OpenSTA lane against the link bench",
        "",
        "OpenSTA times one lane: input port A, fitswing_ddcd_4 (A to X), the pi3 line as SPEF parasitics "
        "(1.7 pF, 2800 ohm), fitswing_rxen_1 (A to Y, EN tied high) and output port Y with 5 fF. A has a "
        "transition of 0.06 ns, the 100 ps edge of the link bench. The late view is read with -max and the "
        "early view with -min. The late path is the slower edge at Y and is compared with delay_idle_a_ns (the "
        "first bit after idle, from A) at the library's own corner. The early path is the faster edge at Y and is "
        "compared with delay_least_ns (the least delay over every edge) at each temperature that the early "
        "view covers, and it must not exceed it. The bench is benches/link.sp with line_um = -1 on the "
        f"extracted netlists. A case misses when its error is over {100 * TOLERANCE:.0f} % either way.",
        "",
        "| Case | Liberty view | Y rising (ns) | Y falling (ns) | STA path (ns) | Bench condition "
        "| Bench figure | Bench (ns) | Error | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        case = result.case
        library = f"fitswing_ls_{case.corner}" + ("_early" if case.view == "early" else "")
        lines.append(f"| {case.key} | {library} (-{'max' if case.view == 'late' else 'min'}) "
                     f"| {result.rise:.4f} | {result.fall:.4f} | {result.path:.4f} "
                     f"| {condition_text(case.condition)} | {case.figure} | {result.bench:.4f} "
                     f"| {100 * result.error:+.1f} % | {status(result, rows)} |")
    return "\n".join(lines) + "\n"
