import re

HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "lane"
*DATE "0"
*VENDOR "fitswing"
*PROGRAM "tests/sta/lane.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY
"""

SECTIONS = ("*CONN", "*CAP", "*RES")


class SpefError(Exception):
    pass


def pi3_text(net, near, far, capacitance_pf, resistance_ohm):
    """The pi3 line as one SPEF net: C/6 at the near end, three R/3 with C/3 at both inner nodes and C/6
    at the far end."""
    nodes = [near, f"{net}:1", f"{net}:2", far]
    capacitances = [capacitance_pf / 6, capacitance_pf / 3, capacitance_pf / 3, capacitance_pf / 6]
    lines = [HEADER, f"*D_NET {net} {capacitance_pf:.9g}", "*CONN", f"*I {near} O", f"*I {far} I", "*CAP"]
    lines += [f"{index} {node} {value:.9g}" for index, (node, value) in enumerate(zip(nodes, capacitances), 1)]
    lines.append("*RES")
    lines += [f"{index} {nodes[index - 1]} {nodes[index]} {resistance_ohm / 3:.9g}" for index in range(1, 4)]
    lines.append("*END")
    return "\n".join(lines) + "\n"


def value(text, where):
    if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text):
        raise SpefError(f"{where}: '{text}' is not a number")
    return float(text)


def net_totals(text):
    """(*D_NET total, sum of *CAP, sum of *RES, *CONN pins) of a file holding one net with
    capacitances to ground only."""
    lines = [line.strip() for line in text.splitlines()]
    starts = [index for index, line in enumerate(lines) if line.startswith("*D_NET")]
    if len(starts) != 1:
        raise SpefError(f"{len(starts)} *D_NET sections, one expected")
    start = starts[0]
    words = lines[start].split()
    if len(words) != 3:
        raise SpefError(f"line {start + 1}: '{lines[start]}' is not '*D_NET net total'")
    total = value(words[2], f"line {start + 1}")

    section = None
    seen = set()
    found = {name: [] for name in SECTIONS}
    ended = False
    for index in range(start + 1, len(lines)):
        line = lines[index]
        where = f"line {index + 1}"
        if not line:
            continue
        if line == "*END":
            ended = True
            break
        if line in SECTIONS:
            if line in seen:
                raise SpefError(f"{where}: {line} twice")
            seen.add(line)
            section = line
            continue
        if section is None:
            raise SpefError(f"{where}: '{line}' before *CONN")
        words = line.split()
        if section == "*CONN":
            if len(words) != 3 or words[0] not in ("*I", "*P") or words[2] not in ("I", "O", "B"):
                raise SpefError(f"{where}: '{line}' is not a connection")
            found[section].append(words[1])
        elif section == "*CAP":
            if len(words) != 3:
                raise SpefError(f"{where}: '{line}' is not a capacitance to ground")
            found[section].append(value(words[2], where))
        else:
            if len(words) != 4:
                raise SpefError(f"{where}: '{line}' is not a resistance")
            found[section].append(value(words[3], where))
    if not ended:
        raise SpefError(f"line {start + 1}: the net has no *END")
    for name in SECTIONS:
        if not found[name]:
            raise SpefError(f"the net has no {name} section or an empty one")
    return total, sum(found["*CAP"]), sum(found["*RES"]), found["*CONN"]
