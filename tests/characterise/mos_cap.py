#!/usr/bin/env python3
import ast
import operator
import os
import re
import sys

import second

CORNER = "tt"
PREFIX = "tests:second_measurement:mos_cap"
BENCH = os.path.join(second.ROOT, "benches", "mos_cap.sp")
KIT = "ihp-sg13g2"
MODELS = os.path.join("libs.tech", "ngspice", "models")
CARDS = "sg13g2_moslv_parm.lib"
CORNERS = "cornerMOSlv.lib"
TOLERANCE = 0.10
EPSILON_0 = 8.8541878176e-12  # F/m, EPSO of the kit's PSP 103.6 source

# figure: (device, bench instance, model card)
DEVICES = {
    "mos_cap_n_ff": ("sg13_lv_nmos", "xmos_n", "sg13g2_lv_nmos_psp"),
    "mos_cap_p_ff": ("sg13_lv_pmos", "xmos_p", "sg13g2_lv_pmos_psp"),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*('[^']*'|\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


# KIT FILES

def models_folder():
    """The kit's ngspice models under PDK_ROOT, which is also where fitswing sim takes them from."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise second.CheckError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    return os.path.join(root, KIT, MODELS)


def read_text(path):
    if not os.path.isfile(path):
        raise second.CheckError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        return handle.read()


def evaluate(text, names, place):
    """A number or a quoted arithmetic expression over names, as the kit writes its card values."""
    source = text.strip().strip("'{}").strip()
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise second.CheckError(f"{place}: cannot read '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise second.CheckError(f"{place}: '{text}' names {node.id}, which is not known here")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise second.CheckError(f"{place}: cannot read '{text}'")

    try:
        return walk(tree.body)
    except ZeroDivisionError:
        raise second.CheckError(f"{place}: '{text}' divides by zero") from None


def corner_parameters(path, section):
    """{name: value} of the .param lines in one .LIB section of the corner file."""
    text = read_text(path)
    match = re.search(rf"^\.lib\s+{section}\s*$(.*?)^\.endl\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise second.CheckError(f"{path}: no section {section}")
    found = {}
    for line in match.group(1).splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            for name, value in ASSIGNMENT.findall(words[1]):
                found[name.lower()] = evaluate(value, {}, f"{path} {section} {name}")
    return found


def card_text(path, model):
    """{parameter: text} of one .model card; values stay unevaluated until asked for."""
    lines = read_text(path).splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1] == model:
            found = {}
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                for name, value in ASSIGNMENT.findall(following[1:]):
                    found[name.lower()] = value
            return found
    raise second.CheckError(f"{path}: no .model {model}")


class Card:
    """A model card whose values are read against the corner and the instance parameters."""

    def __init__(self, path, model, names):
        self.place = f"{os.path.basename(path)} {model}"
        self.values = card_text(path, model)
        self.names = names

    def __getitem__(self, parameter):
        if parameter not in self.values:
            raise second.CheckError(f"{self.place}: no parameter {parameter}")
        return evaluate(self.values[parameter], self.names, f"{self.place} {parameter}")


# BENCH SIZES

def spice_number(text, place):
    match = SPICE_NUMBER.match(text.strip())
    if not match:
        raise second.CheckError(f"{place}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def instance_size(path, name):
    """(W, L) in m of one instance of the bench, which must have a single finger."""
    for line in read_text(path).splitlines():
        words = line.split()
        if words and words[0].lower() == name:
            given = {key.lower(): value for key, value in ASSIGNMENT.findall(line)}
            for key in ("w", "l"):
                if key not in given:
                    raise second.CheckError(f"{path}: {name} gives no {key}")
            if spice_number(given.get("ng", "1"), f"{path} {name} ng") != 1:
                raise second.CheckError(f"{path}: {name} has ng={given['ng']}; the hand figure takes one finger")
            return spice_number(given["w"], f"{path} {name} w"), spice_number(given["l"], f"{path} {name} l")
    raise second.CheckError(f"{path}: no instance {name}")


# HAND CALCULATION

class Hand:
    def __init__(self, oxide, channel, overlap, edges):
        self.oxide = oxide  # fF/um2
        self.channel = channel  # fF
        self.overlap = overlap
        self.edges = edges

    @property
    def total(self):
        return self.channel + self.overlap + self.edges


def hand(card, width, length):
    """Gate to S/D/B capacitance from the card's oxide, overlap and fringe terms, the oxide fully coupled.

    TOXO, EPSROXO, TOXOVO, LOV, LAP, DLQ, WOT, DWQ, LVARO, LVARL, LVARW, WVARO, WVARL, WVARW, CFRW and CGBOVL
    are read from the card (sg13g2_lv_nmos_psp or sg13g2_lv_pmos_psp in libs.tech/ngspice/models/
    sg13g2_moslv_parm.lib), TOXO and TOXOVO with their factors sg13g2_lv_*_toxo and sg13g2_lv_*_toxovo from
    section mos_tt of cornerMOSlv.lib. The lengths and widths follow COX_p, CGOV_p, CFR_p and CGBOV_p in
    libs.tech/verilog-a/psp103/PSP103_module.include, whose channel is the drawn gate less both overlaps.

    Left out is everything that puts charge further from the gate than the oxide: the poly depletion (NPO),
    the quantum-mechanical shift of the inversion charge (QMC) and the inversion layer's own capacitance.
    In series with Cox they hold a real MOS capacitor below this figure even at full gate drive, and the
    more so for the PMOS, whose NPO is about a quarter of the NMOS value. The bench's lower gate voltage,
    |Vgs| = 0.6 V, also lies close enough to threshold that its first steps draw a little less charge.
    """
    if card["swgeo"] != 1 or card["swjunasym"] != 0:
        raise second.CheckError(f"{card.place}: SWGEO {card['swgeo']:g} and SWJUNASYM {card['swjunasym']:g}, "
                                "1 and 0 expected")
    micron = 1e-6
    length_shift = card["lvaro"] * (1 + card["lvarl"] * micron / length) * (1 + card["lvarw"] * micron / width)
    width_shift = card["wvaro"] * (1 + card["wvarl"] * micron / length) * (1 + card["wvarw"] * micron / width)
    channel_length = length + length_shift - 2 * card["lap"] + card["dlq"]
    channel_width = width + width_shift - 2 * card["wot"] + card["dwq"]
    if channel_length <= 0 or channel_width <= 0:
        raise second.CheckError(f"{card.place}: no channel left at W = {width:g} m, L = {length:g} m")

    oxide = EPSILON_0 * card["epsroxo"] / card["toxo"]
    overlap_oxide = EPSILON_0 * card["epsroxo"] / card["toxovo"]
    channel = oxide * channel_width * channel_length
    overlap = 2 * overlap_oxide * channel_width * card["lov"]

    # Outer fringe on both sides, gate-bulk overlap
    fringe = 2 * card["cfrw"] * (width + width_shift + card["dwq"]) / micron
    bulk = card["cgbovl"] * (length + length_shift + card["dlq"]) / micron

    femto = 1e15
    return Hand(oxide * femto * micron ** 2, channel * femto, overlap * femto, (fringe + bulk) * femto)


def hand_figures(folder, bench):
    corner = corner_parameters(os.path.join(folder, CORNERS), f"mos_{CORNER}")
    cards = os.path.join(folder, CARDS)
    figures = {}
    for figure, (_, instance, model) in DEVICES.items():
        width, length = instance_size(bench, instance)
        names = dict(corner, w=width, l=length, ng=1.0, pre_layout=1.0, rfmode=0.0)
        figures[figure] = hand(Card(cards, model, names), width, length)
    return figures


# COMPARISON

def agrees(simulated, hand_ff):
    return second.within(simulated, hand_ff, TOLERANCE)


def measure(options):
    if not os.path.isfile(BENCH):
        raise second.CheckError(f"{BENCH}: no such file")
    figures = hand_figures(models_folder(), BENCH)
    found = second.simulate(options.tool, [BENCH], CORNER, [], os.path.join(options.out, "mos_cap"), jobs=1)

    simulated = {}
    for figure in DEVICES:
        simulated[figure] = second.figure(found, BENCH, figure)
        if not simulated[figure] > 0:
            raise second.CheckError(f"{BENCH}: {figure} = {simulated[figure]:g}")

    print(f"{'reading':<30} {'sg13_lv_nmos':>13} {'sg13_lv_pmos':>13}")
    rows = [("Cox, fF/um2", "oxide"), ("channel, fF", "channel"), ("overlap, both sides, fF", "overlap"),
            ("fringe and gate-bulk, fF", "edges"), ("hand total, fF", "total")]
    for label, part in rows:
        values = [getattr(figures[figure], part) for figure in DEVICES]
        print(f"{label:<30} {values[0]:>13.3f} {values[1]:>13.3f}")
    values = [simulated[figure] for figure in DEVICES]
    print(f"{'benches/mos_cap.sp, fF':<30} {values[0]:>13.3f} {values[1]:>13.3f}")

    cases = []
    for figure, (device, _, _) in DEVICES.items():
        reference = figures[figure]
        text = (f"{figure} {simulated[figure]:.2f} fF, hand {reference.total:.2f} fF at Cox "
                f"{reference.oxide:.2f} fF/um2, {second.gap(simulated[figure], reference.total):+.1%}, "
                f"limit {TOLERANCE:.0%}")
        cases.append(second.Case(f"{PREFIX}:{device}", agrees(simulated[figure], reference.total), text))
    return cases


if __name__ == "__main__":
    sys.exit(second.main(__file__, "MOS capacitor in strong inversion against Cox from the kit's model cards",
                         "fitswing_ls_typ_1p20V_25C.lib", PREFIX, measure))
