#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import comparison  # noqa: E402
import reports  # noqa: E402
import spef  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
BENCH = "benches/link.sp"
POST = "python3 benches/post/link.py"
CELLS = ("fitswing_ddcd_4", "fitswing_rxen_1")
NET = "line"
WIRE_C_PF = 1.7
WIRE_R_OHM = 2800.0
PATHS = [(path_delay, edge) for path_delay in ("max", "min") for edge in ("rise", "fall")]
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class LaneError(Exception):
    pass


def arguments():
    parser = argparse.ArgumentParser(prog="lane.py")
    parser.add_argument("--table", required=True, help="markdown file of the comparison")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "sta"), help="folder of the runs")
    parser.add_argument("--lib", default=os.path.join(ROOT, "lib"), help="folder of the Liberty files")
    parser.add_argument("--extracted", default=os.path.join(ROOT, "build", "extracted"))
    parser.add_argument("--tool", default=os.path.join(ROOT, "build", "tool", "fitswing"))
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    parser.add_argument("--sta", default="sta")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2, help="bench runs at a time")
    return parser.parse_args()


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text)


# LINE

def bench_line():
    """pi3_c (pF) and pi3_r (ohm) of the link bench."""
    text = reports.read(os.path.join(ROOT, BENCH))
    found = {}
    for name in ("pi3_c", "pi3_r"):
        match = re.search(rf"^\.param\b.*\b{name}=([-+0-9.eE]+)([fpnumk]?)\b", text, re.MULTILINE)
        if not match:
            raise LaneError(f"{BENCH}: no .param {name}")
        found[name] = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    return found["pi3_c"] * 1e12, found["pi3_r"]


def write_line(out):
    path = os.path.join(out, "lane.spef")
    write(path, spef.pi3_text(NET, "driver:X", "receiver:A", WIRE_C_PF, WIRE_R_OHM))
    total, capacitance, resistance, pins = spef.net_totals(reports.read(path))
    bench_c, bench_r = bench_line()
    if abs(total - bench_c) > 1e-6 * bench_c or abs(capacitance - bench_c) > 1e-6 * bench_c:
        raise LaneError(f"{path}: *D_NET {total:g} pF and *CAP {capacitance:g} pF, the bench's line has {bench_c:g} pF")
    if abs(resistance - bench_r) > 1e-6 * bench_r:
        raise LaneError(f"{path}: *RES {resistance:g} ohm, the bench's line has {bench_r:g} ohm")
    if pins != ["driver:X", "receiver:A"]:
        raise LaneError(f"{path}: the net connects {pins}, not driver:X and receiver:A")
    return path, total


# STATIC TIMING

def time_corner(corner, options, spef_path, wire_c):
    libraries = [os.path.join(options.lib, f"fitswing_ls_{corner}{suffix}.lib") for suffix in ("", "_early")]
    for library in libraries:
        if not os.path.isfile(library):
            raise LaneError(f"{library}: no such Liberty file")
    folder = os.path.join(options.out, corner)
    os.makedirs(folder, exist_ok=True)
    # Reports of an earlier run must not stand in for a report that this run fails to write.
    for name in ["net.txt"] + [f"{path_delay}_{edge}.txt" for path_delay, edge in PATHS]:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    script = os.path.join(folder, "run.tcl")
    write(script, f"set late_library {{{os.path.abspath(libraries[0])}}}\n"
                  f"set early_library {{{os.path.abspath(libraries[1])}}}\n"
                  f"set netlist {{{os.path.join(HERE, 'lane.v')}}}\n"
                  f"set spef {{{os.path.abspath(spef_path)}}}\n"
                  f"set folder {{{os.path.abspath(folder)}}}\n"
                  f"source {{{os.path.join(HERE, 'lane.tcl')}}}\n")
    try:
        done = subprocess.run([options.sta, "-no_init", "-no_splash", "-threads", "1", "-exit", script],
                              capture_output=True, text=True)
    except OSError as error:
        raise LaneError(f"{options.sta}: {error.strerror}") from error
    log = os.path.join(folder, "sta.log")
    write(log, done.stdout + done.stderr)
    if done.returncode != 0:
        raise LaneError(f"sta exited with {done.returncode} at {corner}, see {log}")
    reports.check_log(done.stdout + done.stderr, log)

    net_report = os.path.join(folder, "net.txt")
    annotated = reports.wire_capacitance(reports.read(net_report), net_report, NET)
    if abs(annotated - wire_c) > 1e-4:
        raise LaneError(f"{net_report}: sta reads {annotated} pF on {NET}, the SPEF holds {wire_c:g} pF")
    arrivals = {}
    for path_delay, edge in PATHS:
        report = os.path.join(folder, f"{path_delay}_{edge}.txt")
        arrivals[path_delay, edge] = reports.path_arrival(reports.read(report), report, path_delay, edge)
    return arrivals


# LINK BENCH

def run_bench(condition, options):
    corner, _, _, temperature = comparison.CONDITIONS[condition]
    folder = os.path.join(options.out, "bench", condition)
    command = [options.tool, "sim", BENCH, "--corner", corner, "--temp", str(temperature), "--set", "line_um=-1"]
    for cell in CELLS:
        command += ["--netlist", os.path.join(options.extracted, f"{cell}.spice")]
    # One ngspice run in each of the two workers keeps the lane to two cores.
    command += ["--post", POST, "--jobs", "1", "--out", folder]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise LaneError(f"{options.tool}: {error.strerror}") from error
    figures_path = os.path.join(folder, "figures.txt")
    write(figures_path, done.stdout)
    if done.returncode != 0:
        raise LaneError(f"the link bench at {condition} exited with {done.returncode}: {done.stderr.strip()[-2000:]}")
    return reports.bench_figures(done.stdout, figures_path)


def run_benches(conditions, options):
    if not os.access(options.tool, os.X_OK):
        raise LaneError(f"{options.tool}: no tool")
    for cell in CELLS:
        path = os.path.join(options.extracted, f"{cell}.spice")
        if not os.path.isfile(path):
            raise LaneError(f"{path}: no extracted netlist")
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        futures = {condition: pool.submit(run_bench, condition, options) for condition in conditions}
        return {condition: future.result() for condition, future in futures.items()}


# MAIN

def main():
    options = arguments()
    try:
        rows = comparison.pending_rows(reports.read(options.pending), options.pending)
        spef_path, wire_c = write_line(options.out)
        arrivals = {corner: time_corner(corner, options, spef_path, wire_c) for corner in comparison.LATE}
        cases = comparison.cases()
        figures = run_benches(sorted({case.condition for case in cases}), options)
    except (LaneError, reports.ReportError, spef.SpefError, comparison.PendingError) as error:
        print(f"lane.py: {error}", file=sys.stderr)
        return 1

    results = []
    for case in cases:
        path_delay = "max" if case.view == "late" else "min"
        timed = arrivals[case.corner]
        results.append(comparison.judge(case, timed[path_delay, "rise"], timed[path_delay, "fall"],
                                        figures[case.condition][case.figure]))
    write(os.path.abspath(options.table), comparison.table(results, rows))

    missing, stale = comparison.audit(results, rows)
    for result in results:
        line = (f"{comparison.status(result, rows):16} {result.case.key}: STA {result.path:.4f} ns, "
                f"{result.case.figure} {result.bench:.4f} ns, {100 * result.error:+.1f} %")
        print(line)
    for result in missing:
        print(f"FAIL: {result.case.key} misses and has no row in {options.pending}; the row would read")
        print(f"  {result.case.key}  {comparison.miss_text(result)}")
    for key in stale:
        print(f"FAIL: {options.pending} lists {key}, which is no current miss")
    return 1 if missing or stale else 0


if __name__ == "__main__":
    sys.exit(main())
