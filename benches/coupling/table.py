import os
import re
import sys

LENGTHS = (100, 200)
UNITS = {"": 1e18, "a": 1.0, "f": 1e3, "p": 1e6, "n": 1e9, "u": 1e12, "m": 1e15}
VICTIM = "VICTIM"


class Failure(Exception):
    pass


# READING

def read_farads(text):
    found = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)", text)
    if not found or found[2].lower() not in UNITS:
        raise Failure(f"cannot read the capacitance {text!r}")
    return float(found[1]) * UNITS[found[2].lower()]


def ext_field(ext_path, pattern, what):
    with open(ext_path) as ext:
        found = re.search(pattern, ext.read(), re.M)
    if not found:
        raise Failure(f"{ext_path} names no {what}")
    return found[1]


def victim_capacitances(spice_path, nets, substrate):
    """aF from the victim to each other node, and the set of nodes in the netlist."""
    # ext2spice writes a global name such as sub! without its "!".
    aliases = {substrate: "substrate", substrate.rstrip("!"): "substrate"}
    to_victim, nodes = {}, set()
    with open(spice_path) as spice:
        for line in spice:
            words = line.split()
            if not words or words[0][0] not in "Cc":
                continue
            if len(words) != 4:
                raise Failure(f"{spice_path}: cannot read {line.strip()!r}")
            ends = [aliases.get(word, word) for word in words[1:3]]
            unknown = set(ends) - set(nets) - {"substrate"}
            if unknown:
                raise Failure(f"{spice_path}: node {sorted(unknown)[0]} carries no label")
            nodes.update(ends)
            if VICTIM in ends and ends[0] != ends[1]:
                other = ends[1] if ends[0] == VICTIM else ends[0]
                to_victim[other] = to_victim.get(other, 0.0) + read_farads(words[3])
    missing = (set(nets) | {"substrate"}) - nodes
    if missing:
        raise Failure(f"{spice_path}: no net {', '.join(sorted(missing))}")
    return to_victim


# CASES

def spacing(case):
    return float(case.split("_")[1].replace("p", "."))


def nets(case):
    return (VICTIM, "AGG", "VSS") if case.startswith("shield") else (VICTIM, "AGG")


def expected(case):
    """Nodes that the victim must couple to; only the aggressor of a shielded case may be absent."""
    return ("VSS", "substrate") if case.startswith("shield") else ("AGG", "substrate")


def measure(folder, case):
    """{node: aF per um} with the ends removed, and the total of the 100 um wire per um."""
    by_length = {}
    for length in LENGTHS:
        base = os.path.join(folder, str(length), case, case)
        substrate = ext_field(base + ".ext", r'^substrate "([^"]+)"', "substrate node")
        found = victim_capacitances(base + ".spice", nets(case), substrate)
        for node in expected(case):
            if node not in found:
                raise Failure(f"{base}.spice holds no capacitance from {VICTIM} to {node}")
        by_length[length] = found
    short, long = by_length[LENGTHS[0]], by_length[LENGTHS[1]]
    if set(short) != set(long):
        raise Failure(f"{case}: the {LENGTHS[0]} um and {LENGTHS[1]} um wires couple to different nets")
    run = LENGTHS[1] - LENGTHS[0]
    per_um = {node: (long[node] - short[node]) / run for node in long}
    return per_um, sum(short.values()) / LENGTHS[0]


# FORMULA

def sidewall_rule(tech_path):
    """(line number, aF per um, offset um) of the metal4 sidewall line of the nominal variant."""
    nominal = True
    with open(tech_path) as tech:
        for number, line in enumerate(tech, 1):
            words = line.split()
            if words[:1] == ["variants"]:
                nominal = words[1] == "*" or "()" in words[1].split(",")
            elif nominal and words[:3] == ["defaultsidewall", "allm4", "metal4"]:
                return number, float(words[3]), float(words[4])
    raise Failure(f"{tech_path} has no nominal metal4 sidewall line")


# TABLES

def number(value):
    return "none" if value is None else f"{value:.2f}"


def main():
    folder, tech_path, magic_version, cases = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    rows = {case: measure(folder, case) for case in cases}
    first = os.path.join(folder, str(LENGTHS[0]), cases[0], cases[0] + ".ext")
    line, coefficient, offset = sidewall_rule(tech_path)
    style = ext_field(first, r"^style (\S+)", "extraction style")

    print(f"Victim capacitance of minimum-width Metal4 in aF/um, from Magic {magic_version} with extract style "
          f"{style}. Each value is (C({LENGTHS[1]} um) - C({LENGTHS[0]} um)) / {LENGTHS[1] - LENGTHS[0]} um, "
          f"so the wire ends drop out. The last column keeps the ends.")
    print()
    print(f"| case | spacing (um) | to AGG | to VSS and substrate | total | AGG share | total, {LENGTHS[0]} um wire |")
    print("|---|---|---|---|---|---|---|")
    for case, (per_um, raw) in rows.items():
        aggressor = per_um.get("AGG")
        ground = per_um.get("VSS", 0.0) + per_um["substrate"]
        total = sum(per_um.values())
        share = f"{100 * aggressor / total:.1f} %" if aggressor is not None else "none"
        print(f"| {case} | {spacing(case):.2f} | {number(aggressor)} | {number(ground)} | {number(total)} "
              f"| {share} | {number(raw)} |")

    print()
    print(f"Coupling per side against the formula {coefficient:g} / (S + {offset:g}) aF/um, "
          f"from line {line} of {os.path.basename(tech_path)}.")
    print()
    print("| case | spacing (um) | Magic, per side | formula, per side | Magic / formula |")
    print("|---|---|---|---|---|")
    for case, (per_um, _) in rows.items():
        if case.startswith("space"):
            side = per_um["AGG"] / 2
            formula = coefficient / (spacing(case) + offset)
            print(f"| {case} | {spacing(case):.2f} | {number(side)} | {number(formula)} | {side / formula:.3f} |")


if __name__ == "__main__":
    try:
        main()
    except (Failure, OSError) as problem:
        print(f"table.py: {problem}", file=sys.stderr)
        sys.exit(1)
