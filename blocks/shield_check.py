import argparse
import math
import os
import sys
from fractions import Fraction

import odb

TOLERANCE = 0.005  # um, on the spacing
WINDOW = 20.0  # um, search radius for foreign wires


def fail(message):
    print(f"shield_check: {message}", file=sys.stderr)
    sys.exit(2)


# READING

def load(db, args):
    if args.db:
        odb.read_db(db, args.db)
    else:
        for lef in args.lef:
            odb.read_lef(db, lef)
        odb.read_def(db.getTech(), args.def_file)
    chip = db.getChip()
    return chip.getBlock() if chip else None


# The readers abort the whole process on a garbled file instead of raising, so a forked child reads it first.
def readable(args):
    pid = os.fork()
    if pid == 0:
        null = os.open(os.devnull, os.O_WRONLY)
        os.dup2(null, 1)
        os.dup2(null, 2)
        os._exit(0 if load(odb.dbDatabase.create(), args) else 1)
    _, status = os.waitpid(pid, 0)
    return os.waitstatus_to_exitcode(status) == 0


def open_block(args):
    for path in [args.db or args.def_file] + (args.lef or []):
        if not os.path.isfile(path) or not os.access(path, os.R_OK):
            fail(f"cannot open {path}")
    if not readable(args):
        fail(f"cannot read {args.db or args.def_file}")
    return load(odb.dbDatabase.create(), args)


def find_net(block, name):
    escaped = name.replace("[", "\\[").replace("]", "\\]")
    return block.findNet(name) or block.findNet(escaped)


# SHAPES
# Each shape is (layer name, (x0, y0, x1, y1), is a wire segment); via boxes give their metal only.

def via_shapes(via, origin):
    x, y = origin
    for box in via.getBoxes():
        layer = box.getTechLayer()
        if layer.getType() == "ROUTING":
            yield layer.getName(), (box.xMin() + x, box.yMin() + y, box.xMax() + x, box.yMax() + y), False


def net_shapes(net):
    wire = net.getWire()
    if wire:
        paths = odb.dbWirePathItr()
        paths.begin(wire)
        path = odb.dbWirePath()
        item = odb.dbWirePathShape()
        while paths.getNextPath(path):
            while paths.getNextShape(item):
                shape = item.shape
                if shape.isVia():
                    yield from via_shapes(shape.getTechVia() or shape.getVia(), (item.point.x(), item.point.y()))
                else:
                    yield shape.getTechLayer().getName(), (shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()), True
    for swire in net.getSWires():
        for box in swire.getWires():
            if box.isVia():
                yield from via_shapes(box.getTechVia() or box.getBlockVia(), box.getViaXY())
            else:
                yield box.getTechLayer().getName(), (box.xMin(), box.yMin(), box.xMax(), box.yMax()), True


# INTERVALS

def subtract(interval, cuts):
    pieces = [interval]
    for low, high in cuts:
        pieces = [part for start, end in pieces
                  for part in ((start, min(end, low)), (max(start, high), end)) if part[0] < part[1]]
    return pieces


def merged_length(pieces):
    total, reach = 0, None
    for start, end in sorted(pieces):
        if reach is not None and start < reach:
            start = reach
        if end > start:
            total += end - start
            reach = end
    return total


def distance(first, second):
    dx = max(0, first[0] - second[2], second[0] - first[2])
    dy = max(0, first[1] - second[3], second[1] - first[3])
    return math.hypot(dx, dy)


def nearest_foreign(line, layer_nets, excluded):
    return min(((distance(mine, rect), other) for net_id, (other, rects) in layer_nets.items()
                if net_id not in excluded for rect in rects for mine in line), default=None)


# COVERAGE
# Rectangles are turned so that the first axis runs across the segment; side -1 is left (or below).

def covered(segment, side, shields, foreign, limit):
    vertical = segment[3] - segment[1] >= segment[2] - segment[0]

    def across(rect):
        return rect if vertical else (rect[1], rect[0], rect[3], rect[2])

    line = across(segment)
    pieces = []
    for shield in map(across, shields):
        gap = line[0] - shield[2] if side < 0 else shield[0] - line[2]
        if not 0 < gap <= limit:
            continue
        low, high = (shield[2], line[0]) if side < 0 else (line[2], shield[0])
        cuts = [(other[1], other[3]) for other in map(across, foreign) if other[0] < high and other[2] > low]
        start, end = max(line[1], shield[1]), min(line[3], shield[3])
        if start < end:
            pieces += subtract((start, end), cuts)
    return merged_length(pieces)


def check(block, name, layer, adjacent, shapes_by_layer, shield_id, limit):
    net = find_net(block, name)
    if not net:
        return dict(net=name, missing=True)
    shapes = list(net_shapes(net))
    lengths = {}
    for layer_name, rect, segment in shapes:
        if segment:
            lengths[layer_name] = lengths.get(layer_name, 0) + max(rect[2] - rect[0], rect[3] - rect[1])
    segments = [rect for layer_name, rect, segment in shapes if segment and layer_name == layer]
    line = [rect for layer_name, rect, _ in shapes if layer_name == layer]
    layer_nets = shapes_by_layer[layer]
    excluded = (net.getId(), shield_id)
    shields = layer_nets.get(shield_id, ("", []))[1]
    foreign_rects = [rect for net_id, (_, rects) in layer_nets.items() if net_id not in excluded for rect in rects]

    total = sum(max(rect[2] - rect[0], rect[3] - rect[1]) for rect in segments)
    result = dict(net=name, missing=False, lengths=lengths, total=total)
    for side, label in ((-1, "left"), (1, "right")):
        cover = sum(covered(segment, side, shields, foreign_rects, limit) for segment in segments)
        result[label] = Fraction(cover, total) if total else None
    result["nearest"] = nearest_foreign(line, layer_nets, excluded)
    result["adjacent"] = {name: nearest_foreign(line, shapes_by_layer[name], excluded) for name in adjacent}
    return result


# REPORT

def percent(share):
    # Exact and rounded down, so that a line short of full cover never reads 100.00
    return "none" if share is None else f"{math.floor(share * 10000) / 100:.2f}"


def within_window(nearest, dbu):
    return nearest is not None and nearest[0] <= WINDOW * dbu


def report(results, args, adjacent, dbu):
    layer = args.layer
    clearance = round((args.spacing - TOLERANCE) * dbu)
    heads = ["Net", f"{layer} um", "Other layers um", "Left %", "Right %", "Nearest foreign um", "Foreign net"]
    heads += [f"Nearest on {name} um (net)" for name in adjacent]
    lines = ["| " + " | ".join(heads) + " |",
             "| --- | ---: | --- | ---: | ---: | ---: | --- |" + " ---: |" * len(adjacent)]
    shares = []
    crowded = False
    for result in results:
        if result["missing"]:
            lines.append(f"| {result['net']} | missing | | | | | |" + " |" * len(adjacent))
            continue
        others = ", ".join(f"{name} {length / dbu:.2f}" for name, length in sorted(result["lengths"].items())
                           if name != layer) or "none"
        nearest = result["nearest"]
        if within_window(nearest, dbu):
            foreign = f"{nearest[0] / dbu:.3f} | {nearest[1]}"
        else:
            foreign = "none | none"
        adjacent_cells = ""
        for name in adjacent:
            closest = result["adjacent"][name]
            adjacent_cells += f" {closest[0] / dbu:.3f} ({closest[1]}) |" if within_window(closest, dbu) else " none |"
            crowded |= closest is not None and closest[0] < clearance
        lines.append(f"| {result['net']} | {result['total'] / dbu:.2f} | {others} | {percent(result['left'])} | "
                     f"{percent(result['right'])} | {foreign} |{adjacent_cells}")
        shares += [(result[side], result["net"], side) for side in ("left", "right") if result[side] is not None]

    worst = min(shares, default=None)
    passed = not crowded and all(not result["missing"] and result["left"] == 1 and result["right"] == 1
                                 for result in results)
    lines += ["",
              f"Shield net {args.shield} on {layer}, gap at most {args.spacing:.3f} um edge to edge with "
              f"{TOLERANCE * 1000:.0f} nm tolerance. Foreign wires are searched within {WINDOW:.0f} um.",
              "Left and right read as below and above for a horizontal segment. Foreign shapes are other nets' "
              "wires, special wires and via metal. Block obstructions, block pins and instance shapes are not counted.",
              f"Nearest on {' and '.join(adjacent)} is the least distance in plan view from a foreign shape on that "
              f"layer to the line's {layer}, and 0 where they cross or overlap. It must be at least "
              f"{args.spacing:.3f} um with the same tolerance. Shapes of the shield net do not count there either.",
              "",
              f"Worst coverage: {percent(worst[0])} % ({worst[1]}, {worst[2]})" if worst else "Worst coverage: none",
              f"Result: {'PASS' if passed else 'FAIL'}"]
    return "\n".join(lines) + "\n", passed


# MAIN

def main():
    parser = argparse.ArgumentParser(prog="shield_check")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--db")
    source.add_argument("--def", dest="def_file")
    parser.add_argument("--lef", action="append")
    parser.add_argument("--net", action="append", required=True)
    parser.add_argument("--shield", default="VSS")
    parser.add_argument("--layer", default="Metal4")
    parser.add_argument("--spacing", type=float, default=1.0)
    parser.add_argument("--adjacent", default="Metal3,Metal5")
    parser.add_argument("--report")
    args = parser.parse_args()
    if args.def_file and not args.lef:
        fail("--def needs at least one --lef")

    block = open_block(args)
    adjacent = args.adjacent.split(",")
    for name in [args.layer] + adjacent:
        if not block.getTech().findLayer(name):
            fail(f"unknown layer {name}" if name else f"empty layer name in --adjacent {args.adjacent}")
    shield = find_net(block, args.shield)
    if not shield:
        fail(f"unknown shield net {args.shield}")

    dbu = block.getDbUnitsPerMicron()
    limit = round((args.spacing + TOLERANCE) * dbu)
    shapes_by_layer = {name: {} for name in [args.layer] + adjacent}
    for net in block.getNets():
        for layer_name, rect, _ in net_shapes(net):
            if layer_name in shapes_by_layer:
                shapes_by_layer[layer_name].setdefault(net.getId(), (net.getName(), []))[1].append(rect)
    results = [check(block, name, args.layer, adjacent, shapes_by_layer, shield.getId(), limit) for name in args.net]

    text, passed = report(results, args, adjacent, dbu)
    print(text, end="")
    if args.report:
        with open(args.report, "w") as file:
            file.write(text)
    sys.exit(0 if passed else 1)


main()
