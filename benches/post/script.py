"""Command-line frame shared by the post-processing scripts of the benches."""

import os
import sys

import rawfile
from waves import MeasureError


def run(name, files, compute):
    """Read the raw files from the run folder, compute the figures and print them, or say why not."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        print(f"{name}: give the run folder in SIGNOFF_DIR or as the argument", file=sys.stderr)
        return 2
    try:
        tables = [rawfile.read(os.path.join(folder, file)) for file in files]
        figures = compute(*tables)
    except (rawfile.RawError, MeasureError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    print("complete = 1")
    return 0
