import argparse
import glob
import os
import re
import shutil
import subprocess
import sys

import liberty

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
SUPPLY = {"typ_1p20V_25C": 1.20, "slow_1p08V_125C": 1.08, "fast_1p32V_m40C": 1.32, "slow_1p08V_m40C": 1.08}
FIGURE = re.compile(r"^(.+): ([A-Za-z_][A-Za-z0-9_.]*) = (\S+)$")


class CheckError(Exception):
    pass


# COMMAND LINE

def options(description, liberty_file, argv=None):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "second"),
                        help="folder of the run folders (default build/second)")
    parser.add_argument("--tool", default=os.path.join(ROOT, "build", "tool", "fitswing"))
    parser.add_argument("--liberty", default=os.path.join(ROOT, "lib", liberty_file))
    parser.add_argument("--netlists", default=os.path.join(ROOT, "build", "extracted"),
                        help="folder of the extracted netlists CELL.spice")
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    return parser.parse_args(argv)


def main(script, description, liberty_file, prefix, measure, argv=None):
    """Run measure(options) for its cases and judge them against signoff/pending; 0 when they pass."""
    name = os.path.basename(script)
    arguments = options(description, liberty_file, argv)
    try:
        rows = pending_rows(arguments.pending, prefix)
        return report(measure(arguments), rows, prefix)
    except (CheckError, liberty.LibertyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1


# LIBRARY

def library(path, corner, units):
    """The library, after a check of its supply against the corner and of the units given."""
    read = liberty.read(path)
    supply = read.number("nom_voltage")
    if abs(supply - SUPPLY[corner]) > 1e-9:
        raise CheckError(f"{path}: nom_voltage {supply} V, but {corner} is at {SUPPLY[corner]} V")
    for name, expected in units.items():
        found = read.unit(name)
        if found != expected:
            raise CheckError(f"{path}: {name} is {found}, {expected} expected")
    return read


def interior(index, place):
    """The middle point of an index; its ends are no interior point."""
    if len(index) < 3:
        raise CheckError(f"{place}: {len(index)} points leave no interior grid point")
    return index[len(index) // 2]


def nearest(index, target):
    return min(index, key=lambda point: (abs(point - target), point))


# NETLISTS

def netlist(folder, cell):
    path = os.path.join(folder, cell + ".spice")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such netlist")
    return path


def ports(path, cell):
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    raise CheckError(f"{path}: no .subckt {cell}")


def instance(name, cell, cell_ports, nodes):
    missing = [port for port in cell_ports if port not in nodes]
    unknown = [pin for pin in nodes if pin not in cell_ports]
    if missing or unknown:
        raise CheckError(f"{cell}: ports {cell_ports}; unconnected {missing}, unknown {unknown}")
    return f"{name} {' '.join(nodes[port] for port in cell_ports)} {cell}"


# RUNS

def write_deck(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(tool, decks, corner, netlists, out, temperature=None, jobs=2):
    """Run decks through fitswing sim into a fresh folder out; return {deck: {figure: value}}."""
    if not os.access(tool, os.X_OK):
        raise CheckError(f"{tool}: no such tool")
    if os.path.isdir(out):
        shutil.rmtree(out)
    command = [tool, "sim", *decks, "--corner", corner, "--jobs", str(jobs), "--out", out]
    for path in netlists:
        command += ["--netlist", path]
    if temperature is not None:
        command += ["--temp", str(temperature)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        said = done.stderr.strip() or done.stdout.strip()
        raise CheckError(f"fitswing sim exited with {done.returncode}: {said}")
    return figures(done.stdout, decks)


def figures(stdout, decks):
    found = {deck: {} for deck in decks}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in found:
            raise CheckError(f"fitswing sim printed an unparsed line: '{line}'")
        deck, name, value = match.groups()
        try:
            found[deck][name] = float(value)
        except ValueError:
            raise CheckError(f"{deck}: garbled figure '{line}'") from None
    for deck, values in found.items():
        if values.get("complete") != 1.0:
            raise CheckError(f"{deck}: no 'complete = 1' among its figures")
    return found


def figure(found, deck, name):
    if name not in found[deck]:
        raise CheckError(f"{deck}: no figure {name}")
    return found[deck][name]


def run_log(out, deck):
    """The run.log of a deck's one run folder under out."""
    stem = os.path.splitext(os.path.basename(deck))[0]
    logs = glob.glob(os.path.join(out, stem, "worker*", "run.log"))
    if len(logs) != 1:
        raise CheckError(f"{out}/{stem}: {len(logs)} run logs, one expected")
    with open(logs[0], errors="replace") as handle:
        return handle.read()


# COMPARISON

def gap(value, reference):
    """How far value lies from reference, as a fraction of reference."""
    if reference == 0:
        raise CheckError("a reference of zero")
    return (value - reference) / abs(reference)


def within(value, reference, tolerance):
    return abs(gap(value, reference)) <= tolerance


class Case:
    def __init__(self, key, passed, text):
        self.key = key
        self.passed = passed
        self.text = text


# LISTED MISSES

def pending_rows(path, prefix):
    """{key: reason} of the signoff/pending rows whose key is prefix or begins with prefix:."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    rows = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise CheckError(f"{path} line {number}: key {parts[0]} without a reason")
        key, reason = parts[0], parts[1].strip()
        if key == prefix or key.startswith(prefix + ":"):
            if key in rows:
                raise CheckError(f"{path} line {number}: {key} listed twice")
            rows[key] = reason
    return rows


def judge(cases, rows):
    """(status, failed, case or key) for each case and each row that names no case."""
    verdicts = []
    keys = set()
    for case in cases:
        if case.key in keys:
            raise CheckError(f"two cases named {case.key}")
        keys.add(case.key)
        if case.passed and case.key in rows:
            verdicts.append(("FAIL", True, f"{case.key}: {case.text}; passes, yet signoff/pending lists it"))
        elif case.passed:
            verdicts.append(("ok", False, f"{case.key}: {case.text}"))
        elif case.key in rows:
            verdicts.append(("listed", False, f"{case.key}: {case.text}; a listed miss"))
        else:
            verdicts.append(("FAIL", True, f"{case.key}: {case.text}; misses, and signoff/pending has no row"))
    for key in sorted(set(rows) - keys):
        verdicts.append(("FAIL", True, f"{key}: signoff/pending lists a case that this test does not have"))
    return verdicts


def report(cases, rows, prefix):
    if not cases:
        raise CheckError(f"{prefix}: no case measured")
    verdicts = judge(cases, rows)
    for status, _, text in verdicts:
        print(f"{status:<7} {text}")
    failed = sum(1 for _, failing, _ in verdicts if failing)
    print(f"{prefix}: {len(cases)} cases, {failed} failing")
    return 1 if failed else 0
