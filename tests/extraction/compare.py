"""Compares two extracted netlists of one cell: the same devices, and the capacitance on a port within a tolerance."""

import argparse
import re
import sys
from collections import Counter

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_netlist(path, cell):
    """Ports of the cell's subcircuit, its MOS devices as comparable keys, and its capacitors."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from error

    ports = None
    devices = []
    capacitors = []
    for number_in_file, line in enumerate(lines, 1):
        where = f"{path} line {number_in_file}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) >= 2 and words[1] == cell:
                ports = words[2:]
            continue
        if head.startswith("x"):
            model_at = next((i for i, word in enumerate(words) if word.startswith("sg13_")), None)
            if model_at is None:
                continue
            if model_at != 5:
                raise NetlistError(f"{where}: a MOS needs four terminals before its model")
            sizes = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"{where}: a MOS without w or l")
            devices.append((words[model_at], words[1:5], number(sizes["w"], where), number(sizes["l"], where)))
        elif head.startswith("c"):
            if len(words) < 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            capacitors.append((words[1], words[2], number(words[3], where)))
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise NetlistError(f"{path}: no MOS device in {cell}")

    def key(model, terminals, width, length):
        named = [net if net in ports else "*" for net in terminals]
        drain, gate, source, bulk = named
        ends = tuple(sorted((drain, source)))
        return (model, gate, bulk, ends, round(width * 1e9), round(length * 1e9))

    return ports, Counter(key(*device) for device in devices), capacitors


def capacitance_on(capacitors, net):
    return sum(value for first, second, value in capacitors if net in (first, second))


def compare(first_path, second_path, cell, net, tolerance):
    """Lines that describe every difference; none when the netlists agree."""
    first_ports, first_devices, first_caps = read_netlist(first_path, cell)
    second_ports, second_devices, second_caps = read_netlist(second_path, cell)
    if net not in first_ports or net not in second_ports:
        raise NetlistError(f"{net} is not a port of {cell} in both netlists")

    faults = []
    if first_ports != second_ports:
        faults.append(f"ports differ: {' '.join(first_ports)} against {' '.join(second_ports)}")
    for device, count in sorted((first_devices - second_devices).items()):
        faults.append(f"only in {first_path}: {count} x {device}")
    for device, count in sorted((second_devices - first_devices).items()):
        faults.append(f"only in {second_path}: {count} x {device}")

    first_c = capacitance_on(first_caps, net)
    second_c = capacitance_on(second_caps, net)
    larger = max(first_c, second_c)
    if larger <= 0:
        faults.append(f"no capacitance on {net}")
    elif abs(first_c - second_c) > tolerance * larger:
        faults.append(
            f"capacitance on {net}: {first_c * 1e15:.4f} fF against {second_c * 1e15:.4f} fF, "
            f"more than {tolerance:.1%} apart"
        )
    return faults, first_c, second_c


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("--tolerance", type=float, default=0.01)
    options = parser.parse_args(arguments)
    try:
        faults, first_c, second_c = compare(options.first, options.second, options.cell, options.net, options.tolerance)
    except NetlistError as error:
        print(f"error: {error}")
        return 1
    for fault in faults:
        print(f"differ: {fault}")
    if faults:
        return 1
    print(f"match: same devices, {options.net} {first_c * 1e15:.4f} fF and {second_c * 1e15:.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
