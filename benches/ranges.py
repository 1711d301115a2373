"""Line ranges of a DDCD from the link runs of `signoff sim signoff/fitswing.toml link --at line_um=...`.

Reads every run folder's post.log, takes the worst value over corners and temperatures at each line
length, and prints the table with the working range (no edge lost) and the low-swing range (the
swing rows hold too).
"""

import os
import re
import sys

SWING_ROWS = {"low_floor_frac": ("min", 0.10), "high_ceiling_frac": ("max", 0.90), "swing_frac": ("max", 0.70)}
FOLDER = re.compile(r"^(?P<corner>.+)_line_um_(?P<line>-?[0-9.]+)_temp_(?P<temp>-?[0-9]+)$")


def read_runs(root):
    runs = {}
    for name in sorted(os.listdir(root)):
        match = FOLDER.match(name)
        if not match:
            continue
        path = os.path.join(root, name, "post.log")
        figures = {}
        if os.path.exists(path):
            with open(path) as handle:
                for line in handle:
                    key, equals, value = line.partition("=")
                    if equals:
                        figures[key.strip()] = float(value)
        if figures.get("complete") != 1:
            raise SystemExit(f"ranges.py: {name} has no complete run")
        line_um = float(match.group("line"))
        runs.setdefault(line_um, []).append((f"{match.group('corner')} {match.group('temp')} C", figures))
    if not runs:
        raise SystemExit(f"ranges.py: no link runs under {root}")
    return runs


def worst(entries, name, sense):
    pick = min if sense == "min" else max
    value, where = pick((figures[name], where) for where, figures in entries)
    return value, where


def main():
    root = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fitswing.sim.link/spec/link"
    runs = read_runs(root)
    print("| line (um) | runs | edges lost | least floor | greatest ceiling | greatest swing | working | low-swing |")
    print("|---|---|---|---|---|---|---|---|")
    for line_um in sorted(runs):
        entries = runs[line_um]
        lost = max(figures["lost_edges"] for _, figures in entries)
        floor, floor_at = worst(entries, "low_floor_frac", "min")
        ceiling, ceiling_at = worst(entries, "high_ceiling_frac", "max")
        swing, swing_at = worst(entries, "swing_frac", "max")
        working = lost == 0
        swing_rows = floor >= SWING_ROWS["low_floor_frac"][1] and ceiling <= SWING_ROWS["high_ceiling_frac"][1] \
            and swing <= SWING_ROWS["swing_frac"][1]
        label = "pi3" if line_um < 0 else f"{line_um:g}"
        print(f"| {label} | {len(entries)} | {lost:g} | {floor:.3f} ({floor_at}) | {ceiling:.3f} ({ceiling_at}) "
              f"| {swing:.3f} ({swing_at}) | {'yes' if working else 'no'} | "
              f"{'yes' if working and swing_rows else 'no'} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
