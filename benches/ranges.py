"""Line ranges of a DDCD from the link runs of `signoff sim signoff/fitswing.toml link --at line_um=...`.

Reads every run folder's post.log and takes the worst value of each link row over the corners and
temperatures at each line. A line is in the working range when no edge is lost and every row but the
swing rows holds, and in the low-swing range when the swing rows hold as well. The working range's long
end is the longest line up to which every scanned line is working; the longest line without a lost edge
is printed beside it.
"""

import os
import re
import sys
import tomllib

SWING_FIGURES = ("low_floor_frac", "high_ceiling_frac", "swing_frac")
FOLDER = re.compile(r"^(?P<corner>.+)_line_um_(?P<line>-?[0-9.]+)_temp_(?P<temp>-?[0-9]+)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RangeError(Exception):
    pass


def read_rows(limits_path):
    """(figure, min, max) of every link row, in the file's order."""
    try:
        with open(limits_path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RangeError(f"{limits_path}: {error}") from error
    rows = []
    for row in limits.get("spec", []):
        figure = row.get("figure", "")
        if figure.startswith("link."):
            rows.append((figure[len("link."):], row.get("min"), row.get("max")))
    if not rows:
        raise RangeError(f"{limits_path}: no link row")
    return rows


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = FIGURE_LINE.match(line)
            if not match:
                raise RangeError(f"{path} line {number}: not a 'name = value' line")
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise RangeError(f"{path} line {number}: '{match.group(2)}' is not a number") from error
    return figures


def read_runs(root):
    runs = {}
    if not os.path.isdir(root):
        raise RangeError(f"no folder {root}")
    for name in sorted(os.listdir(root)):
        match = FOLDER.match(name)
        if not match:
            continue
        path = os.path.join(root, name, "post.log")
        if not os.path.exists(path):
            raise RangeError(f"{name} has no post.log")
        figures = read_figures(path)
        if figures.get("complete") != 1:
            raise RangeError(f"{name} has no complete run")
        line_um = float(match.group("line"))
        runs.setdefault(line_um, []).append((f"{match.group('corner')} {match.group('temp')} C", figures))
    if not runs:
        raise RangeError(f"no link runs under {root}")
    return runs


def worst(entries, figure, low, high):
    """The worst value of a row over the runs, where it was, and whether it holds; a missing value fails."""
    found = None
    for where, figures in entries:
        value = figures.get(figure)
        if value is None:
            return None, where, False
        badness = max(low - value if low is not None else float("-inf"),
                      value - high if high is not None else float("-inf"))
        if found is None or badness > found[0]:
            found = (badness, value, where)
    badness, value, where = found
    return value, where, badness <= 0


def line_table(runs, rows):
    """One dict a line: the lost edges, the rows that miss with their worst values, and both range verdicts."""
    table = []
    for line_um in sorted(runs):
        entries = runs[line_um]
        lost = max(figures.get("lost_edges", float("inf")) for _, figures in entries)
        misses = {}
        swing_held = True
        for figure, low, high in rows:
            value, where, held = worst(entries, figure, low, high)
            if not held:
                misses[figure] = (value, where)
                if figure in SWING_FIGURES:
                    swing_held = False
        working = lost == 0 and all(figure in SWING_FIGURES for figure in misses)
        table.append({"line_um": line_um, "runs": len(entries), "lost": lost, "misses": misses,
                      "working": working, "low_swing": working and swing_held,
                      "no_edge_lost": lost == 0, "swing_held": swing_held})
    return table


def range_ends(table):
    """Longest Metal4 line up to which every line is working, and up to which no edge is lost, or None."""
    ends = {"working": None, "no_edge_lost": None}
    for key in ends:
        for entry in table:
            if entry["line_um"] < 0:
                continue
            if not entry[key]:
                break
            ends[key] = entry["line_um"]
    return ends


def print_table(table):
    print("| line (um) | runs | edges lost | rows missed, worst value | working | low-swing |")
    print("|---|---|---|---|---|---|")
    for entry in table:
        label = "pi3" if entry["line_um"] < 0 else f"{entry['line_um']:g}"
        missed = ", ".join(
            f"{figure} {'lost' if value is None else f'{value:.3g}'} ({where})"
            for figure, (value, where) in entry["misses"].items()) or "none"
        print(f"| {label} | {entry['runs']} | {entry['lost']:g} | {missed} | "
              f"{'yes' if entry['working'] else 'no'} | {'yes' if entry['low_swing'] else 'no'} |")
    ends = range_ends(table)
    for key, words in (("working", "every functional row holds"), ("no_edge_lost", "no edge is lost")):
        end = ends[key]
        print(f"\nLongest line from 0 um on which {words}: {'none' if end is None else f'{end:g} um'}.", end="")
    print()


def main(arguments):
    root = arguments[0] if arguments else "build/signoff/fitswing.sim.link/spec/link"
    limits = arguments[1] if len(arguments) > 1 else "signoff/fitswing.limits.toml"
    try:
        print_table(line_table(read_runs(root), read_rows(limits)))
    except RangeError as error:
        print(f"ranges.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
