import argparse
import re
import sys
from collections import Counter

STATEMENT = re.compile(r"^\s*([A-Za-z_]\w*)\s+(?:#\s*\(.*?\)\s*)?(\\\S+|[\w$\[\].]+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+|[^()\s]*)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "always", "initial", "if", "else", "for"}


class NetlistError(Exception):
    pass


def net_name(text):
    return text.lstrip("\\").replace("\\", "").strip()


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    if not re.search(r"^\s*module\s+\w+", text, re.M) or not re.search(r"\bendmodule\b", text):
        raise NetlistError(f"{path}: no module")
    instances = {}
    for master, name, body in STATEMENT.findall(text):
        if master in KEYWORDS:
            continue
        pins = {pin: net_name(net) for pin, net in CONNECTION.findall(body)}
        instances[net_name(name)] = (master, pins)
    return instances


def count(instances):
    return Counter(master for master, _ in instances.values() if master.startswith("fitswing_"))


def pins_on(instances, net):
    return sorted(f"{name}/{pin}" for name, (_, pins) in instances.items() for pin, on in pins.items() if on == net)


def compare(reference, other, nets):
    lines = []
    wanted, found = count(reference), count(other)
    for master in sorted(set(wanted) | set(found)):
        if wanted[master] != found[master]:
            lines.append(f"{master}: {wanted[master]} in the RTL, {found[master]} here")
    for net in nets:
        if pins_on(other, net) != pins_on(reference, net):
            lines.append(f"{net}: {' '.join(pins_on(reference, net))} in the RTL, "
                         f"{' '.join(pins_on(other, net)) or 'nothing'} here")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("rtl")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--net", action="append", default=[], help="a net whose pins must be as in the RTL")
    options = parser.parse_args(arguments)

    try:
        reference = read(options.rtl)
        if not count(reference):
            raise NetlistError(f"{options.rtl}: no fitswing instance")
        for net in options.net:
            if len(pins_on(reference, net)) < 2:
                raise NetlistError(f"{options.rtl}: {net} joins fewer than two pins")
        found = {path: read(path) for path in options.netlists}
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    total = ", ".join(f"{master} {number}" for master, number in sorted(count(reference).items()))
    failed = False
    for path, instances in found.items():
        differences = compare(reference, instances, options.net)
        for line in differences:
            print(f"{path}: {line}")
        failed = failed or bool(differences)
        if not differences:
            joined = f", and {', '.join(options.net)} on their pins" if options.net else ""
            print(f"{path}: {total}{joined}, as in the RTL")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
