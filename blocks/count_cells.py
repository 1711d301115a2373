import argparse
import re
import sys
from collections import Counter

INSTANCE = re.compile(r"^\s*(fitswing_\w+)\s+(?:#\s*\([^;]*?\)\s*)?([\\\w$\[\].]+)\s*\(", re.M)
MODULE = re.compile(r"^\s*module\s+\w+", re.M)


class NetlistError(Exception):
    pass


def count(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    if not MODULE.search(text) or not re.search(r"\bendmodule\b", text):
        raise NetlistError(f"{path}: no module")
    return Counter(master for master, _ in INSTANCE.findall(text))


def compare(reference, other):
    lines = []
    for master in sorted(set(reference) | set(other)):
        if reference[master] != other[master]:
            lines.append(f"{master}: {reference[master]} in the RTL, {other[master]} here")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("rtl")
    parser.add_argument("netlists", nargs="+")
    options = parser.parse_args(arguments)

    try:
        reference = count(options.rtl)
        if not reference:
            raise NetlistError(f"{options.rtl}: no fitswing instance")
        found = {path: count(path) for path in options.netlists}
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    total = ", ".join(f"{master} {number}" for master, number in sorted(reference.items()))
    failed = False
    for path, counted in found.items():
        differences = compare(reference, counted)
        for line in differences:
            print(f"{path}: {line}")
        failed = failed or bool(differences)
        if not differences:
            print(f"{path}: {total}, as in the RTL")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
