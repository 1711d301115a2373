#!/usr/bin/env python3

import json
import math
import sys
from collections import Counter
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    print(f"gds_readback: cannot import klayout.db: {error}", file=sys.stderr)
    sys.exit(1)

DBU_UM = 0.001


class Unreadable(Exception):
    pass


def nm(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Unreadable(f"{where}: {value!r} is not a finite number")
    scaled = value / DBU_UM
    rounded = round(scaled)
    if abs(scaled - rounded) > 1e-6:
        raise Unreadable(f"{where}: {value} um is off the 1 nm grid")
    return int(rounded)


def layer_of(entry, where):
    layer, datatype = entry.get("layer"), entry.get("datatype")
    for name, value in (("layer", layer), ("datatype", datatype)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise Unreadable(f"{where}: {name} {value!r} is not an integer")
    return layer, datatype


def outline_key(layer, datatype, polygon):
    kind = "box" if polygon.is_box() else "polygon"
    return (kind, layer, datatype, str(polygon))


def label_key(layer, datatype, text, x, y):
    return ("label", layer, datatype, text, x, y)


def describe(key):
    if key[0] == "label":
        _, layer, datatype, text, x, y = key
        return f"label {layer}/{datatype} '{text}' at ({x * DBU_UM:g}, {y * DBU_UM:g})"
    kind, layer, datatype, outline = key
    return f"{kind} {layer}/{datatype} {outline} nm"


# JSON SIDE
def json_keys(path, cell_name):
    try:
        with open(path, encoding="utf-8") as stream:
            data = json.load(stream)
    except OSError as error:
        raise Unreadable(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise Unreadable(f"{path} is not valid JSON: {error}")
    if not isinstance(data, dict):
        raise Unreadable(f"{path}: the top level is not an object")
    if data.get("cell") != cell_name:
        raise Unreadable(f"{path}: names cell {data.get('cell')!r}, not {cell_name!r}")
    for section in ("shapes", "polygons", "labels"):
        if not isinstance(data.get(section), list):
            raise Unreadable(f"{path}: '{section}' is missing or not a list")

    keys = Counter()
    for index, entry in enumerate(data["shapes"]):
        where = f"{path}: shapes[{index}]"
        if not isinstance(entry, dict):
            raise Unreadable(f"{where} is not an object")
        layer, datatype = layer_of(entry, where)
        box = entry.get("box")
        if not isinstance(box, list) or len(box) != 4:
            raise Unreadable(f"{where}: box is not four numbers")
        x1, y1, x2, y2 = (nm(v, where) for v in box)
        keys[outline_key(layer, datatype, db.Polygon(db.Box(x1, y1, x2, y2)))] += 1

    for index, entry in enumerate(data["polygons"]):
        where = f"{path}: polygons[{index}]"
        if not isinstance(entry, dict):
            raise Unreadable(f"{where} is not an object")
        layer, datatype = layer_of(entry, where)
        points = entry.get("points")
        if not isinstance(points, list) or len(points) < 3:
            raise Unreadable(f"{where}: points is not a list of at least three points")
        hull = []
        for point in points:
            if not isinstance(point, list) or len(point) != 2:
                raise Unreadable(f"{where}: {point!r} is not an [x, y] pair")
            hull.append(db.Point(nm(point[0], where), nm(point[1], where)))
        keys[outline_key(layer, datatype, db.Polygon(hull))] += 1

    for index, entry in enumerate(data["labels"]):
        where = f"{path}: labels[{index}]"
        if not isinstance(entry, dict):
            raise Unreadable(f"{where} is not an object")
        layer, datatype = layer_of(entry, where)
        text = entry.get("text")
        if not isinstance(text, str):
            raise Unreadable(f"{where}: text is not a string")
        keys[label_key(layer, datatype, text, nm(entry.get("x"), where), nm(entry.get("y"), where))] += 1
    return keys


# GDS SIDE
def gds_keys(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise Unreadable(f"cannot read {path}: {error}")
    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise Unreadable(f"{path}: database unit {layout.dbu} um, expected {DBU_UM} um")
    if not layout.has_cell(cell_name):
        raise Unreadable(f"{path} has no cell {cell_name}")
    cell = layout.cell(cell_name)

    keys = Counter()
    extra = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        for shape in cell.shapes(layer_index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                keys[outline_key(info.layer, info.datatype, shape.polygon)] += 1
            elif shape.is_text():
                text = shape.text
                keys[label_key(info.layer, info.datatype, text.string, text.x, text.y)] += 1
            else:
                extra.append(f"{info.layer}/{info.datatype} {shape}, a kind the JSON cannot list")
    for instance in cell.each_inst():
        extra.append(f"instance of {instance.cell.name} at {instance.trans}, which the JSON cannot list")
    return keys, extra


def compare(shapes_dir, gds_path):
    cell_name = gds_path.stem
    try:
        from_json = json_keys(shapes_dir / f"{cell_name}.json", cell_name)
        from_gds, extra = gds_keys(gds_path, cell_name)
    except Unreadable as error:
        print(f"{cell_name}: FAIL: {error}")
        return False

    differences = [f"only in GDS: {describe(key)}" for key, count in (from_gds - from_json).items()
                   for _ in range(count)]
    differences += [f"only in JSON: {describe(key)}" for key, count in (from_json - from_gds).items()
                    for _ in range(count)]
    differences += [f"only in GDS: {item}" for item in extra]

    if differences:
        for line in sorted(differences):
            print(f"  {cell_name}: {line}")
        print(f"{cell_name}: FAIL: {len(differences)} difference{'' if len(differences) == 1 else 's'}")
        return False

    kinds = Counter(key[0] for key in from_gds.elements())
    print(f"{cell_name}: ok, {kinds['box']} boxes, {kinds['polygon']} polygons, {kinds['label']} labels")
    return True


def main(arguments):
    if len(arguments) < 2:
        print("usage: gds_readback.py SHAPES_DIR GDS_FILE [GDS_FILE...]", file=sys.stderr)
        return 1
    shapes_dir = Path(arguments[0])
    results = [compare(shapes_dir, Path(name)) for name in arguments[1:]]
    return 0 if all(results) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
