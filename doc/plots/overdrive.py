"""Inner nodes of fitswing_ddcd_4 around its overdrive, with long resets, short resets and short resets plus
MOS capacitors on XN and XP.

Usage: python3 doc/plots/overdrive.py --runs DIR [--images doc/img] [--jobs 4] [--reuse]
It needs matplotlib, numpy, git and build/tool/fitswing. DIR should lie outside the repository.
"""

import argparse
import concurrent.futures
import io
import pathlib
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy
from PIL import Image

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import rawfile

# The first loop's driver, before the resets were shortened and the capacitors added
DRIVER_REVISION = "769e2f3"
DRIVER = "cells/fitswing_ddcd_4.spice"
RECEIVER = ROOT / "cells" / "fitswing_rxen_1.spice"
BENCH = ROOT / "benches" / "link.sp"
TOOL = ROOT / "build" / "tool" / "fitswing"
NODES_FILE = "overdrive.raw"

VARIANTS = ("loop", "short", "cap")
VARIANT_LABELS = {
    "loop": "M4 L=10u, M11 L=16u",
    "short": "M4, M11 L=0.13u",
    "cap": "M4, M11 L=0.13u, MOS caps 1u x 2u on XN, XP",
}
VARIANT_COLOURS = {"loop": "#d62728", "short": "#1f3fbf", "cap": "#2ca02c"}
CORNERS = ("tt", "ss")
LINES = {-1: "pi3", 0: "noline"}
TEMPERATURE = -40
BIT = 10e-9

# The bench's copies: 1 carries the data pattern, 4 and 5 the first bit after idle. The input edges are
# on bit boundaries, and A follows through the kit buffer.
CASES = (
    ("idle_fall", "first bit after idle, A falls", 4, 2 * BIT, False),
    ("idle_rise", "first bit after idle, A rises", 5, 2 * BIT, True),
    ("run_fall", "after eight 1s, A falls", 1, 33 * BIT, False),
    ("run_rise", "after eight 0s, A rises", 1, 23 * BIT, True),
)
# Edges after a single bit, which show whether the reset of the other side is complete, go in the table alone.
SINGLE_CASES = (
    ("one_fall", "after one 1, A falls", 1, 24 * BIT, False),
    ("one_rise", "after one 0, A rises", 1, 25 * BIT, True),
)
CAPACITORS = ("XM15 VSS XN VSS VSS sg13_lv_nmos w=1u l=2u ng=1",
              "XM16 VDD XP VDD VDD sg13_lv_pmos w=1u l=2u ng=1")


# NETLISTS AND BENCH

def driver_netlist(variant):
    lines = subprocess.run(["git", "show", f"{DRIVER_REVISION}:{DRIVER}"], cwd=ROOT, check=True,
                           capture_output=True, text=True).stdout.splitlines()
    if variant == "loop":
        return "\n".join(lines) + "\n"
    result = []
    for line in lines:
        name = line.split()[0].upper() if line.strip() else ""
        if name in ("XM4", "XM11"):
            line, count = re.subn(r"\bl=\S+", "l=0.13u", line)
            if count != 1:
                raise SystemExit(f"{DRIVER}: no single length on {name}")
        if variant == "cap" and line.strip().lower().startswith(".ends"):
            result.extend(CAPACITORS)
        result.append(line)
    return "\n".join(result) + "\n"


def bench_copy():
    probes = ["v(vdd)"]
    for copy, input_name in ((1, "a"), (4, "a4"), (5, "a5")):
        probes.append(f"v({input_name})")
        probes += [f"v(xdrv{copy}.{node})" for node in ("gn", "xn", "gp", "xp")]
        probes += [f"v(x{copy})", f"v(far{copy})"]
    text = BENCH.read_text()
    anchor = re.search(r"^tran .*$", text, re.MULTILINE)
    if anchor is None:
        raise SystemExit(f"{BENCH}: no tran line")
    line = f"\nwrite {NODES_FILE} " + " ".join(probes)
    return text[:anchor.end()] + line + text[anchor.end():]


# RUNS

def run_name(variant, corner, line_um):
    return f"{variant}_{corner}_{LINES[line_um]}"


def simulate(runs, variant, corner, line_um, deck):
    out = runs / run_name(variant, corner, line_um)
    command = [str(TOOL), "sim", str(deck), "--netlist", str(runs / f"ddcd_{variant}.spice"),
               "--netlist", str(RECEIVER), "--corner", corner, "--temp", str(TEMPERATURE),
               "--set", f"line_um={line_um}", "--post", "python3 benches/post/link.py",
               "--jobs", "1", "--out", str(out)]
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "sim.log", "w") as log:
        log.write(" ".join(command) + "\n")
        log.flush()
        ending = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if ending.returncode != 0:
        raise RuntimeError(f"{out.name}: fitswing sim exited with {ending.returncode}, see {out / 'sim.log'}")
    return out


def raw_path(runs, variant, corner, line_um):
    found = sorted((runs / run_name(variant, corner, line_um)).glob(f"*/worker*/{NODES_FILE}"))
    return found[0] if found else None


def spec_figures(runs, variant, corner, line_um):
    figures = {}
    log = runs / run_name(variant, corner, line_um) / "sim.log"
    for line in log.read_text().splitlines():
        match = re.match(r"\S+: (\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_all(runs, jobs, reuse):
    runs.mkdir(parents=True, exist_ok=True)
    for variant in VARIANTS:
        (runs / f"ddcd_{variant}.spice").write_text(driver_netlist(variant))
    deck = runs / "link.sp"
    deck.write_text(bench_copy())

    pending = [(variant, corner, line_um) for variant in VARIANTS for corner in CORNERS for line_um in LINES
               if not (reuse and raw_path(runs, variant, corner, line_um))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(simulate, runs, *key, deck) for key in pending]
        for future in concurrent.futures.as_completed(futures):
            print(f"done {future.result().name}", file=sys.stderr)


# WAVEFORMS

class Copy:
    def __init__(self, table, copy):
        self.time = numpy.array(table["time"])
        input_name = "a" if copy == 1 else f"a{copy}"
        self.nodes = {"A": table[f"v({input_name})"], "X": table[f"v(x{copy})"], "far": table[f"v(far{copy})"]}
        for node in ("gn", "xn", "gp", "xp"):
            self.nodes[node.upper()] = table[f"v(xdrv{copy}.{node})"]
        self.nodes = {name: numpy.array(values) for name, values in self.nodes.items()}

    def at(self, name, time):
        return float(numpy.interp(time, self.time, self.nodes[name]))

    def span(self, name, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        return numpy.concatenate(([self.at(name, start)], self.nodes[name][inside], [self.at(name, stop)]))

    def crossing(self, values, level, rising, start, stop=None):
        """First pass of values through level after start, by linear interpolation, or None."""
        stop = self.time[-1] if stop is None else stop
        before, after = values[:-1], values[1:]
        if rising:
            found = (before < level) & (after >= level)
        else:
            found = (before > level) & (after <= level)
        for index in numpy.nonzero(found)[0]:
            left, right = self.time[index], self.time[index + 1]
            point = left + (level - before[index]) / (after[index] - before[index]) * (right - left)
            if start <= point <= stop:
                return float(point)
        return None


def load(runs, variant, corner, line_um):
    path = raw_path(runs, variant, corner, line_um)
    if path is None:
        raise SystemExit(f"{run_name(variant, corner, line_um)}: no {NODES_FILE}; run without --reuse")
    table = rawfile.read(str(path))
    vdd = table["v(vdd)"][0]
    return vdd, {copy: Copy(table, copy) for copy in (1, 4, 5)}


# MEASUREMENTS
# On a falling A the N side overdrives: GN pulls X down until XN rises and M2 closes the diode. On a
# rising A the P side does the same with GP and XP, so its figures are taken mirrored about VDD. The
# other side's node is the one being reset.

def measure_edge(wave, vdd, boundary, rising):
    gate, control, reset = ("GP", "XP", "XN") if rising else ("GN", "XN", "XP")
    sign = -1 if rising else 1
    rail = vdd if rising else 0.0
    extreme = numpy.max if rising else numpy.min
    result = {}

    # A edge
    edge = wave.crossing(wave.nodes["A"], vdd / 2, rising, boundary)
    low, high = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)
    result["a_transition_ns"] = (wave.crossing(wave.nodes["A"], high, rising, boundary)
                                 - wave.crossing(wave.nodes["A"], low, rising, boundary)) * 1e9

    # XN and XP around the edge
    result["control_before"] = wave.at(control, boundary)
    result["reset_before"] = wave.at(reset, boundary)
    result["control_extreme"] = float(extreme(wave.span(control, boundary, boundary + 3e-9)))
    result["reset_extreme"] = float(extreme(wave.span(reset, boundary, boundary + 3e-9)))
    result["reset_end"] = wave.at(reset, boundary + BIT)

    # Control node to 0.4 V, split at its last return to the rail
    distance = sign * (wave.nodes[control] - rail)
    target = wave.crossing(distance, 0.4, True, edge)
    back = None
    start = boundary
    while target is not None and (found := wave.crossing(distance, 0.0, True, start, target)) is not None:
        back = found
        start = found + 1e-15
    result["to_target_ns"] = None if target is None else (target - edge) * 1e9
    result["beyond_rail_ns"] = None if back is None else max(0.0, back - edge) * 1e9
    result["rail_to_target_ns"] = None if target is None or back is None else (target - max(back, edge)) * 1e9
    deep = wave.crossing(distance, -0.5, True, boundary, target)
    shallow = wave.crossing(distance, -0.3, True, boundary, target)
    result["climb_below_v_ns"] = None if deep is None or shallow is None else 0.2 / ((shallow - deep) * 1e9)

    # Overdrive: gate past VDD/2 until it is back within 0.5 V of X
    drive = sign * (wave.nodes[gate] - wave.nodes["X"])
    gate_on = wave.crossing(wave.nodes[gate], vdd / 2, not rising, boundary)
    peak = None if gate_on is None else wave.crossing(drive, 0.5, True, boundary)
    finish = None if peak is None else wave.crossing(drive, 0.5, False, peak)
    result["overdrive_ns"] = None if finish is None else (finish - gate_on) * 1e9
    result["edge_to_end_ns"] = None if finish is None else (finish - edge) * 1e9

    # Far end over the bit
    far = wave.span("far", boundary, boundary + BIT)
    result["far_extreme"] = float(far.max() if rising else far.min())
    result["far_end"] = wave.at("far", boundary + BIT)
    return result


def reset_check(copies, vdd):
    """Highest XN at the start of a falling edge of A and lowest XP at the start of a rising one."""
    worst = {"XN": -vdd, "XP": 2 * vdd}
    for wave in copies.values():
        for rising in (False, True):
            start = wave.time[0]
            while (edge := wave.crossing(wave.nodes["A"], vdd / 2, rising, start)) is not None:
                boundary = round(edge / BIT) * BIT
                if rising:
                    worst["XP"] = min(worst["XP"], wave.at("XP", boundary))
                else:
                    worst["XN"] = max(worst["XN"], wave.at("XN", boundary))
                start = edge + BIT / 2
    return worst


def measure_all(runs):
    edges, conditions = [], []
    for corner in CORNERS:
        for line_um in LINES:
            for variant in VARIANTS:
                vdd, copies = load(runs, variant, corner, line_um)
                key = {"condition": f"{corner} {LINES[line_um]}", "variant": variant}
                figures = spec_figures(runs, variant, corner, line_um)
                conditions.append({**key, **reset_check(copies, vdd), **figures})
                for case, _, copy, boundary, rising in CASES + SINGLE_CASES:
                    edges.append({**key, "case": case, **measure_edge(copies[copy], vdd, boundary, rising)})
    return edges, conditions


# TABLES

def number(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def table(rows, columns):
    lines = ["| " + " | ".join(title for title, _, _ in columns) + " |", "|" + "---|" * len(columns)]
    for row in rows:
        cells = [row[name] if digits is None else number(row.get(name), digits) for _, name, digits in columns]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


KEY_COLUMNS = (("condition", "condition", None), ("variant", "variant", None), ("edge", "case", None))
NODE_COLUMNS = KEY_COLUMNS + (
    ("A 20-80 % ns", "a_transition_ns", 2),
    ("control before V", "control_before", 3),
    ("control extreme V", "control_extreme", 3),
    ("reset before V", "reset_before", 3),
    ("reset extreme V", "reset_extreme", 3),
    ("reset at bit end V", "reset_end", 3),
)
TIMING_COLUMNS = KEY_COLUMNS + (
    ("beyond rail ns", "beyond_rail_ns", 2),
    ("climb -0.5 to -0.3 V/ns", "climb_below_v_ns", 2),
    ("rail to 0.4 V ns", "rail_to_target_ns", 2),
    ("A to 0.4 V ns", "to_target_ns", 2),
    ("overdrive ns", "overdrive_ns", 2),
    ("A to end ns", "edge_to_end_ns", 2),
    ("far extreme V", "far_extreme", 3),
    ("far at bit end V", "far_end", 3),
)
CONDITION_COLUMNS = KEY_COLUMNS[:2] + (
    ("highest XN before a fall V", "XN", 3),
    ("lowest XP before a rise V", "XP", 3),
    ("trip_v", "trip_v", 3),
    ("low_level_v", "low_level_v", 3),
    ("high_level_v", "high_level_v", 3),
    ("low_floor_frac", "low_floor_frac", 4),
    ("low_noise_margin_v", "low_noise_margin_v", 3),
    ("high_noise_margin_v", "high_noise_margin_v", 3),
    ("snr", "snr", 3),
    ("delay_idle_a_ns", "delay_idle_a_ns", 2),
    ("lost_edges", "lost_edges", 0),
)


# FIGURES

PLOT_ROWS = ("A", "GN", "XN", "GP", "XP", "X", "far")
INNER_SPAN = (-0.5e-9, 5e-9)
FAR_SPAN = (-0.5e-9, BIT)


def figure(runs, corner, line_um, trip, path):
    waves = {variant: load(runs, variant, corner, line_um) for variant in VARIANTS}
    vdd = waves["loop"][0]
    fig, axes = plt.subplots(len(PLOT_ROWS), len(CASES), figsize=(12, 12), sharey="row", squeeze=False)
    for column, (_, title, copy, boundary, _) in enumerate(CASES):
        for row, node in enumerate(PLOT_ROWS):
            axis = axes[row][column]
            start, stop = FAR_SPAN if node == "far" else INNER_SPAN
            for variant in VARIANTS:
                wave = waves[variant][1][copy]
                inside = (wave.time >= boundary + start) & (wave.time <= boundary + stop)
                axis.plot((wave.time[inside] - boundary) * 1e9, wave.nodes[node][inside],
                          color=VARIANT_COLOURS[variant], linewidth=1.0, label=VARIANT_LABELS[variant])
            axis.axhline(0.0, color="0.7", linewidth=0.5)
            axis.axhline(vdd, color="0.7", linewidth=0.5)
            if node == "far" and trip is not None:
                axis.axhline(trip, color="0.3", linewidth=0.6, linestyle="--")
            axis.set_xlim(start * 1e9, stop * 1e9)
            axis.tick_params(labelsize=7)
            axis.grid(True, linewidth=0.3)
            if column == 0:
                axis.set_ylabel(f"{node} (V)", fontsize=8)
            if row == 0:
                axis.set_title(title, fontsize=9)
            if row == len(PLOT_ROWS) - 1:
                axis.set_xlabel("time from the bit boundary (ns)", fontsize=8)
    handles, labels = axes[0][0].get_legend_handles_labels()
    fig.legend(handles, labels, loc="upper center", ncol=len(VARIANTS), fontsize=8, bbox_to_anchor=(0.5, 0.975),
               frameon=False)
    line_name = "pi3 line" if line_um < 0 else "no line"
    fig.suptitle(f"fitswing_ddcd_4, {corner}, {TEMPERATURE} C, {line_name}. The far end's dashed line is the "
                 f"receiver's trip point.", fontsize=10)
    fig.tight_layout(rect=(0, 0, 1, 0.965))

    # A 64-colour palette keeps each figure near 40 kB. Full-colour output is about three times larger.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=84)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", required=True, type=pathlib.Path, help="folder of the runs, outside the repository")
    parser.add_argument("--images", type=pathlib.Path, default=ROOT / "doc" / "img", help="folder of the PNG files")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs at a time")
    parser.add_argument("--reuse", action="store_true", help="keep runs that already have their raw file")
    arguments = parser.parse_args()
    runs = arguments.runs.resolve()
    run_all(runs, arguments.jobs, arguments.reuse)

    edges, conditions = measure_all(runs)
    text = (table(edges, NODE_COLUMNS) + "\n" + table(edges, TIMING_COLUMNS) + "\n"
            + table(conditions, CONDITION_COLUMNS))
    (runs / "overdrive.md").write_text(text)
    print(text, end="")

    arguments.images.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        for line_um in LINES:
            trip = spec_figures(runs, "loop", corner, line_um).get("trip_v")
            path = arguments.images / f"overdrive_{corner}_{LINES[line_um]}.png"
            figure(runs, corner, line_um, trip, path)
            print(f"wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main()
