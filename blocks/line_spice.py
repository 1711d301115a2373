import argparse
import math
import os
import re
import sys
from collections import defaultdict

C_UNITS = {"PF": 1e-12, "FF": 1e-15}
R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
TECH_LEF = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lef", "sg13g2_tech.lef")
SKIPPED = {"*PORTS", "*PHYSICAL_PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE",
           "*VARIATION_PARAMETERS"}
OTHER_NETS = {"*R_NET", "*R_PNET", "*D_PNET"}
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}


class LineError(Exception):
    pass


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def number(text, where):
    parts = text.split(":")
    if len(parts) == 3:  # min:typ:max
        text = parts[1]
    try:
        value = float(text)
    except ValueError:
        raise LineError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LineError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise LineError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LineError(f"{path}: not a text file") from None


# SPEF

class Pin:
    def __init__(self, kind, node, direction):
        self.kind = kind
        self.node = node
        self.direction = direction


class Net:
    def __init__(self, name, total):
        self.name = name
        self.total = total
        self.pins = []
        self.caps = []  # (node, other node or None, F)
        self.resistors = []  # (node, node, ohm)


class Spef:
    def __init__(self, path):
        self.path = path
        self.delimiter = ":"
        self.names = {}
        self.nets = {}
        self.c_unit = None
        self.r_unit = None
        self.read(read_text(path))

    def where(self, line):
        return f"{self.path} line {line}"

    def node(self, token, line):
        """(owner, suffix) of a node, the owner through the name map and both unescaped."""
        owner, suffix = token, None
        for index in range(len(token) - 1, 0, -1):
            if token[index] == self.delimiter and token[index - 1] != "\\":
                owner, suffix = token[:index], token[index + 1:]
                break
        match = re.fullmatch(r"\*(\d+)", owner)
        if match:
            if match.group(1) not in self.names:
                raise LineError(f"{self.where(line)}: {owner} is not in the name map")
            owner = self.names[match.group(1)]
        elif owner.startswith("*"):
            raise LineError(f"{self.where(line)}: '{token}' is no node")
        return unescape(owner), None if suffix is None else unescape(suffix)

    def read(self, text):
        lines = []
        for index, line in enumerate(text.splitlines(), 1):
            words = line.split("//")[0].split()
            if words:
                lines.append((index, words))
        if not lines or lines[0][1][0] != "*SPEF":
            raise LineError(f"{self.path}: no *SPEF line at the top")

        net = None
        section = None
        for line, words in lines[1:]:
            keyword = words[0]

            # HEADER
            if section == "other net":
                if keyword == "*END":
                    section = None
                continue
            if net is None:
                if section == "map" and re.fullmatch(r"\*\d+", keyword):
                    if len(words) != 2:
                        raise LineError(f"{self.where(line)}: unreadable name map entry")
                    self.names[keyword[1:]] = words[1]
                elif keyword == "*D_NET":
                    if self.c_unit is None or self.r_unit is None:
                        raise LineError(f"{self.where(line)}: *D_NET before *C_UNIT and *R_UNIT")
                    if len(words) != 3:
                        raise LineError(f"{self.where(line)}: unreadable *D_NET")
                    name = self.node(words[1], line)[0]
                    net = Net(name, number(words[2], self.where(line)) * self.c_unit)
                    section = None
                elif keyword.startswith("*") and keyword[1:2].isalpha():
                    if keyword == "*DELIMITER" and len(words) == 2:
                        self.delimiter = words[1]
                    elif keyword in ("*C_UNIT", "*R_UNIT"):
                        units = C_UNITS if keyword == "*C_UNIT" else R_UNITS
                        if len(words) != 3 or words[2].upper() not in units:
                            raise LineError(f"{self.where(line)}: unreadable {keyword}")
                        scale = number(words[1], self.where(line)) * units[words[2].upper()]
                        if keyword == "*C_UNIT":
                            self.c_unit = scale
                        else:
                            self.r_unit = scale
                    section = "map" if keyword == "*NAME_MAP" else "skip" if keyword in SKIPPED else None
                    if keyword in OTHER_NETS:
                        section = "other net"
                elif section != "skip":
                    raise LineError(f"{self.where(line)}: '{' '.join(words)}' outside any section")
                continue

            # NET
            if keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
                section = keyword
            elif keyword == "*END":
                if net.name in self.nets:
                    raise LineError(f"{self.where(line)}: net {net.name} is given twice")
                self.nets[net.name] = net
                net = None
                section = None
            elif section == "*CONN" and keyword in ("*I", "*P") and len(words) >= 3:
                net.pins.append(Pin(keyword, self.node(words[1], line), words[2]))
            elif section == "*CAP" and len(words) in (3, 4):
                if len(words) == 4 and re.fullmatch(r"[-+.\d:eE]+", words[2]):
                    raise LineError(f"{self.where(line)}: a capacitor with two values")
                value = number(words[-1], self.where(line)) * self.c_unit
                other = self.node(words[2], line) if len(words) == 4 else None
                net.caps.append((self.node(words[1], line), other, value))
            elif section == "*RES" and len(words) == 4:
                value = number(words[3], self.where(line)) * self.r_unit
                if value <= 0:
                    raise LineError(f"{self.where(line)}: a resistance of {words[3]}")
                net.resistors.append((self.node(words[1], line), self.node(words[2], line), value))
            elif section == "*INDUC":
                continue
            else:
                raise LineError(f"{self.where(line)}: unexpected '{' '.join(words)}' in net {net.name}")

        if net is not None:
            raise LineError(f"{self.path}: net {net.name} has no *END")
        if not self.nets:
            raise LineError(f"{self.path}: no *D_NET")


# LINE

class Line:
    def __init__(self, spef, name, near=None, far=None):
        wanted = unescape(name)
        if wanted not in spef.nets:
            raise LineError(f"{spef.path}: no net {wanted}")
        net = spef.nets[wanted]
        self.net = net.name
        self.source = spef.path
        self.near = self.pin(net, "O", near, "driver", "near")
        self.far = self.pin(net, "I", far, "receiver", "far")
        pins = {pin.node for pin in net.pins}

        def own(node):
            return node in pins or (node[0] == net.name and node[1] is not None)

        self.resistors = []
        for a, b, ohm in net.resistors:
            if not (own(a) and own(b)):
                raise LineError(f"{spef.path}: net {net.name} has a resistor to another net")
            self.resistors.append((a, b, ohm))

        self.caps = []  # (node, node or None for ground, F)
        self.ground = self.coupling = 0.0
        for a, b, farad in net.caps:
            if b is not None and not own(a):
                a, b = b, a
            if not own(a):
                raise LineError(f"{spef.path}: net {net.name} has a capacitor between two other nets")
            if b is None:
                self.ground += farad
                self.caps.append((a, None, farad))
            elif own(b):
                self.ground += farad
                self.caps.append((a, b, farad))
            else:
                self.coupling += farad
                self.caps.append((a, None, farad))
        self.total = self.ground + self.coupling
        if abs(self.total - net.total) > 1e-3 * max(net.total, self.total) + 1e-18:
            raise LineError(f"{spef.path}: net {net.name} totals {net.total * 1e15:g} fF, "
                            f"its capacitors {self.total * 1e15:g} fF")

        self.check_connected()
        self.resistance = near_far_resistance(self.resistors, self.near, self.far)

    def pin(self, net, direction, given, role, port):
        if given:
            wanted = tuple(unescape(part) for part in given.rsplit(":", 1))
            if len(wanted) != 2 or wanted not in {pin.node for pin in net.pins}:
                raise LineError(f"net {net.name} has no pin {given}")
            return wanted
        found = [pin.node for pin in net.pins if pin.kind == "*I" and pin.direction == direction]
        if not found:
            raise LineError(f"net {net.name} has no {role} pin (an instance pin of direction {direction})")
        if len(found) > 1:
            raise LineError(f"net {net.name} has {len(found)} {role} pins; name one with --{port}")
        return found[0]

    def check_connected(self):
        links = defaultdict(set)
        for a, b, _ in self.resistors:
            links[a].add(b)
            links[b].add(a)
        reached = {self.near}
        waiting = [self.near]
        while waiting:
            for other in links[waiting.pop()] - reached:
                reached.add(other)
                waiting.append(other)
        if self.far not in reached:
            raise LineError(f"net {self.net} has no resistive path from {label(self.near)} to {label(self.far)}")
        for a, b, _ in self.caps:
            for node in (a, b):
                if node is not None and node not in reached:
                    raise LineError(f"net {self.net}: node {label(node)} has no resistive path to {label(self.near)}")

    def nodes(self):
        order = [self.near, self.far]
        for a, b, _ in self.resistors:
            order += [a, b]
        for a, b, _ in self.caps:
            order += [a] if b is None else [a, b]
        return list(dict.fromkeys(order))


def label(node):
    owner, suffix = node
    return owner if suffix is None else f"{owner}:{suffix}"


def near_far_resistance(resistors, near, far):
    """Effective resistance between two nodes, every other node eliminated (Kron reduction)."""
    graph = defaultdict(lambda: defaultdict(float))
    for a, b, ohm in resistors:
        if a != b:
            graph[a][b] += 1 / ohm
            graph[b][a] += 1 / ohm
    inner = set(graph) - {near, far}

    # Least connected node first, so that a tree reduces leaf by leaf
    while inner:
        node = min(inner, key=lambda candidate: len(graph[candidate]))
        inner.remove(node)
        neighbours = graph.pop(node)
        total = sum(neighbours.values())
        for other in neighbours:
            del graph[other][node]
        for a, ga in neighbours.items():
            for b, gb in neighbours.items():
                if a != b:
                    graph[a][b] += ga * gb / total

    conductance = graph[near].get(far, 0.0)
    if conductance <= 0:
        raise LineError(f"no resistive path from {label(near)} to {label(far)}")
    return 1 / conductance


# SPICE

def spice_names(line):
    names = {line.near: "near", line.far: "far"}
    used = {"near", "far", "0"}
    for node in line.nodes():
        if node in names:
            continue
        owner, suffix = node
        if owner == line.net and suffix is not None:
            base = "n" + suffix
        else:
            base = label(node)
        base = re.sub(r"\W", "_", base)
        if not base[0].isalpha():
            base = "n" + base
        name = base
        count = 1
        while name.lower() in used:
            count += 1
            name = f"{base}_{count}"
        used.add(name.lower())
        names[node] = name
    return names


def subcircuit(line, name):
    names = spice_names(line)
    text = [f"* {line.net} from {os.path.basename(line.source)}, near {label(line.near)}, far {label(line.far)}",
            f"* The coupling to other nets ({line.coupling * 1e15:.6g} fF) is grounded. "
            f"Total {line.total * 1e15:.6g} fF, {line.resistance:.6g} ohm from near to far.",
            f".subckt {name} near far"]
    for index, (a, b, ohm) in enumerate(line.resistors, 1):
        text.append(f"r{index} {names[a]} {names[b]} {ohm:.9g}")
    caps = [cap for cap in line.caps if cap[2] != 0]
    for index, (a, b, farad) in enumerate(caps, 1):
        text.append(f"c{index} {names[a]} {'0' if b is None else names[b]} {farad:.9g}")
    text.append(".ends")
    return "\n".join(text) + "\n"


# LENGTH FROM DEF

def lef_vias(path):
    """The routing layers of each via of a technology LEF, and the set of routing layers."""
    routing = set()
    vias = {}
    block = None
    kind = None
    for line in read_text(path).splitlines():
        words = line.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        head = words[0].upper()
        if block is None:
            if head in ("LAYER", "VIA") and (len(words) == 2 or (head == "VIA" and len(words) == 3)):
                block, kind = words[1], head
                if head == "VIA":
                    vias[block] = []
            continue
        if head == "END" and len(words) == 2 and words[1] == block:
            block = None
        elif kind == "LAYER" and head == "TYPE" and len(words) >= 2 and words[1].upper() == "ROUTING":
            routing.add(block)
        elif kind == "VIA" and head == "LAYER" and len(words) >= 2:
            vias[block].append(words[1])
    return {via: [layer for layer in layers if layer in routing] for via, layers in vias.items()}, routing


def statements(words, start, stop):
    """DEF statements between the section words, each from '-' to ';'."""
    found = []
    current = None
    for word in words[start:stop]:
        if word == "-" and current is None:
            current = []
        elif word == ";" and current is not None:
            found.append(current)
            current = None
        elif current is not None:
            current.append(word)
    return found


def section(words, name):
    try:
        start = words.index(name)
        stop = words.index("END", start)
        while words[stop + 1] != name:
            stop = words.index("END", stop + 1)
    except (ValueError, IndexError):
        return None
    return start, stop


def routed_length(def_path, lef_path, net_name):
    """Centre-line wire length of a net per routing layer, in um."""
    words = read_text(def_path).split()
    try:
        scale = float(words[words.index("MICRONS", words.index("UNITS")) + 1])
    except (ValueError, IndexError):
        raise LineError(f"{def_path}: no UNITS DISTANCE MICRONS") from None
    vias, routing = lef_vias(lef_path)
    if not routing:
        raise LineError(f"{lef_path}: no routing layer")

    found = section(words, "VIAS")
    if found:
        for statement in statements(words, *found):
            layers = []
            for index, word in enumerate(statement[:-1]):
                if word == "LAYERS":
                    layers += statement[index + 1:index + 4]
                elif word in ("RECT", "POLYGON"):
                    layers.append(statement[index + 1])
            vias[statement[0]] = list(dict.fromkeys(layer for layer in layers if layer in routing))

    found = section(words, "NETS")
    if not found:
        raise LineError(f"{def_path}: no NETS section")
    wanted = unescape(net_name)
    for statement in statements(words, *found):
        if statement and unescape(statement[0]) == wanted:
            return wire_lengths(statement, vias, scale, def_path, wanted)
    raise LineError(f"{def_path}: no net {wanted}")


def wire_lengths(statement, vias, scale, path, net):
    lengths = defaultdict(float)
    index = 0
    layer = None
    point = None

    def fail(what):
        raise LineError(f"{path}: net {net}: {what}")

    while index < len(statement):
        word = statement[index]
        if word == "+" and index + 1 < len(statement):
            wiring = statement[index + 1] in ("ROUTED", "FIXED", "COVER", "NOSHIELD")
            if wiring:
                layer, point = statement[index + 2], None
                index += 3
                continue
            layer = None
            index += 2
            continue
        if layer is None:
            index += 1
            continue
        if word == "NEW":
            layer, point = statement[index + 1], None
            index += 2
        elif word in ("TAPER",):
            index += 1
        elif word in ("TAPERRULE", "STYLE", "MASK"):
            index += 2
        elif word == "RECT":
            index += 7
        elif word in ("(", "VIRTUAL"):
            virtual = word == "VIRTUAL"
            index += 1 if virtual else 0
            if statement[index] != "(":
                fail("unreadable point")
            close = statement.index(")", index)
            values = statement[index + 1:close]
            if len(values) not in (2, 3):
                fail("unreadable point")
            try:
                x = point[0] if values[0] == "*" else float(values[0])
                y = point[1] if values[1] == "*" else float(values[1])
            except (TypeError, ValueError):
                fail(f"unreadable point ( {' '.join(values)} )")
            if point is not None and not virtual:
                lengths[layer] += math.hypot(x - point[0], y - point[1]) / scale
            point = (x, y)
            index = close + 1
        elif word in ORIENTS:
            index += 1
        else:
            if word not in vias or len(vias[word]) != 2:
                fail(f"via {word} is not known with two routing layers")
            if layer not in vias[word]:
                fail(f"via {word} does not touch {layer}")
            layer = [other for other in vias[word] if other != layer][0]
            index += 1
    return dict(lengths)


# COMMAND

def figures(line, lengths=None):
    found = {
        "total_c_ff": line.total * 1e15,
        "ground_c_ff": line.ground * 1e15,
        "coupling_c_ff": line.coupling * 1e15,
        "r_near_far_ohm": line.resistance,
    }
    if lengths is not None:
        found["length_um"] = sum(lengths.values())
        for layer in sorted(lengths):
            found[f"length_{layer}_um"] = lengths[layer]
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description="One net of a SPEF as a SPICE subcircuit with ports near and far")
    parser.add_argument("spef")
    parser.add_argument("--net", required=True, help="as in the netlist, for example line[1]")
    parser.add_argument("--out", help="subcircuit file; none written without it")
    parser.add_argument("--name", default="routed_line", help="subcircuit name")
    parser.add_argument("--near", help="driver pin INSTANCE:PIN, by default the net's only output pin")
    parser.add_argument("--far", help="receiver pin INSTANCE:PIN, by default the net's only input pin")
    parser.add_argument("--def", dest="def_file", help="routed DEF, for the wire length")
    parser.add_argument("--lef", default=TECH_LEF, help="technology LEF with the vias of the DEF")
    options = parser.parse_args(arguments)

    try:
        line = Line(Spef(options.spef), options.net, options.near, options.far)
        lengths = routed_length(options.def_file, options.lef, options.net) if options.def_file else None
        if options.out:
            folder = os.path.dirname(options.out)
            if folder:
                os.makedirs(folder, exist_ok=True)
            with open(options.out, "w", encoding="utf-8") as handle:
                handle.write(subcircuit(line, options.name))
    except (LineError, OSError) as error:
        print(f"line_spice: {error}", file=sys.stderr)
        return 1

    print(f"net = {line.net}, near {label(line.near)}, far {label(line.far)}")
    for name, value in figures(line, lengths).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
