#!/usr/bin/env python3
import glob
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import second

sys.path.append(os.path.join(second.ROOT, "benches", "post"))
import link  # noqa: E402
import rawfile  # noqa: E402
from waves import MeasureError  # noqa: E402

CORNER = "typ_1p20V_25C"
PREFIX = "tests:second_measurement:source_energy"
LINK = os.path.join(second.ROOT, "benches", "link.sp")
LINK_POST = "python3 benches/post/link.py"
STAND_IN = os.path.join(second.ROOT, "tests", "cases", "ddcd_capacitor.spice")
RECEIVER = "fitswing_rxen_1"
LINE_UM = -1
LOADS = {"loaded": 250e-15, "unloaded": 0.0}  # F on A
FIGURE = "energy_source_bit_pj"
TOLERANCE = 0.05


# RUNS

def bench(tool, deck, post, netlists, settings, out):
    """Run one bench with its post command into a fresh folder out; return {deck: {figure: value}}."""
    if not os.access(tool, os.X_OK):
        raise second.CheckError(f"{tool}: no such tool")
    for path in [deck, *netlists]:
        if not os.path.isfile(path):
            raise second.CheckError(f"{path}: no such file")
    # The tool runs from the root, so relative paths would name other places there.
    out = os.path.abspath(out)
    netlists = [os.path.abspath(path) for path in netlists]
    if os.path.isdir(out):
        shutil.rmtree(out)
    command = [tool, "sim", deck, "--corner", CORNER, "--post", post, "--jobs", "1", "--out", out]
    for name, value in settings.items():
        command += ["--set", f"{name}={value}"]
    for path in netlists:
        command += ["--netlist", path]

    # The post command names its script from the root.
    done = subprocess.run(command, cwd=second.ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        said = (done.stderr.strip() or done.stdout.strip()).replace("\n", "; ")
        raise second.CheckError(f"fitswing sim on {os.path.basename(deck)} exited with {done.returncode}: {said}")
    return second.figures(done.stdout, [deck])


def benches(runs):
    """bench(*arguments) of each run, two at a time; {name: figures}."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(bench, *arguments) for name, arguments in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def raw_table(out, deck, name):
    """The raw file name of a deck's one run folder under out."""
    stem = os.path.splitext(os.path.basename(deck))[0]
    files = glob.glob(os.path.join(out, stem, "worker*", name))
    if len(files) != 1:
        raise second.CheckError(f"{out}/{stem}: {len(files)} files {name}, one expected")
    try:
        return rawfile.read(files[0])
    except rawfile.RawError as error:
        raise second.CheckError(str(error)) from None


# MEASURED CYCLE

def cycle(tran, source):
    """Supply, line, bits and A's edges over the window of energy_source_bit_pj in benches/post/link.py, the
    second data pattern."""
    try:
        vdd = link.wave(tran, "v(vdd)").values[0]
        bit = link.parameter(tran, "bit")
        prefix = round(link.parameter(tran, "prefix"))
        pattern = round(link.parameter(tran, "pattern"))
        line_um = link.parameter(tran, "line")
        start, stop = (prefix + pattern) * bit, (prefix + 2 * pattern) * bit
        found = [rising for time, rising in link.edges(link.wave(tran, "v(a)"), vdd / 2) if start <= time <= stop]
    except MeasureError as error:
        raise second.CheckError(f"{source}: {error}") from None
    rising = sum(found)
    return {"vdd": vdd, "line_um": line_um, "bits": pattern, "rising": rising, "falling": len(found) - rising}


def check_cycle(measured, source):
    if abs(measured["vdd"] - second.SUPPLY[CORNER]) > 1e-6:
        raise second.CheckError(f"{source}: ran at {measured['vdd']} V, {second.SUPPLY[CORNER]} V expected")
    if measured["line_um"] != LINE_UM:
        raise second.CheckError(f"{source}: line_um = {measured['line_um']:g}, {LINE_UM} expected")
    if measured["bits"] < 1 or measured["rising"] < 1:
        raise second.CheckError(f"{source}: {measured['rising']} rising edges of A over {measured['bits']} bits")


# COMPARISON

def hand_energy(load, vdd, rising, bits, unloaded):
    """pJ a bit: the supply gives C VDD^2 on each rising edge of A, half of it stored and half lost in the
    gate's P side, plus the gate's own energy."""
    if bits < 1:
        raise second.CheckError(f"{bits} bits")
    return load * vdd ** 2 * rising / bits * 1e12 + unloaded


def agrees(measured, hand):
    return second.within(measured, hand, TOLERANCE)


def measure(options):
    folder = os.path.join(options.out, "source_energy")
    receiver = second.netlist(options.netlists, RECEIVER)
    runs = {name: (options.tool, LINK, LINK_POST, [STAND_IN, receiver],
                   {"line_um": LINE_UM, "a_load": f"{load:.6g}"}, os.path.join(folder, name))
            for name, load in LOADS.items()}
    found = benches(runs)

    # CYCLES
    cycles = {}
    for name in LOADS:
        cycles[name] = cycle(raw_table(runs[name][-1], LINK, link.TRAN_FILE), f"{name} run")
        check_cycle(cycles[name], f"{name} run")
    edges = {name: (measured["rising"], measured["falling"]) for name, measured in cycles.items()}
    if len(set(edges.values())) != 1:
        raise second.CheckError(f"A's rising and falling edges differ between the runs: {edges}")

    # COMPARISON
    energies = {name: second.figure(found[name], LINK, FIGURE) for name in LOADS}
    loaded = cycles["loaded"]
    load = LOADS["loaded"]
    hand = hand_energy(load, loaded["vdd"], loaded["rising"], loaded["bits"], energies["unloaded"])
    print(f"{'run':<10} {'C on A':>8} {'A rise/fall':>12} {FIGURE:>22}")
    for name, measured in cycles.items():
        print(f"{name:<10} {LOADS[name] * 1e15:>5.0f} fF {measured['rising']:>7}/{measured['falling']:<4} "
              f"{energies[name]:>19.6f} pJ")
    print(f"{'hand':<10} {load * 1e15:.0f} fF x ({loaded['vdd']:.3f} V)^2 x {loaded['rising']} / {loaded['bits']} bits "
          f"+ {energies['unloaded']:.6f} pJ = {hand:.6f} pJ")
    measured = energies["loaded"]
    text = (f"{FIGURE} {measured:.6f} pJ, hand {hand:.6f} pJ, {second.gap(measured, hand):+.2%}, "
            f"limit {TOLERANCE:.0%}")
    return [second.Case(PREFIX, agrees(measured, hand), text)]


if __name__ == "__main__":
    sys.exit(second.main(__file__, "energy per bit of the link's source gate into a capacitor on A against C VDD^2",
                         f"fitswing_ls_{CORNER}.lib", PREFIX, measure))
