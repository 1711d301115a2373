"""Counts the cells of a synthesised and a repaired gate-level netlist, and the buffers OpenROAD may pick."""

import argparse
import re
import sys
from collections import Counter

OUR_PREFIX = "fitswing_"
DECLARATIONS = {"input", "output", "inout", "wire", "assign", "supply0", "supply1"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.:=#]")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def tokens(text, path):
    text = re.sub(r"/\*.*?\*/", lambda comment: "\n" * comment.group(0).count("\n"), text, flags=re.S)
    found = []
    for line_number, line in enumerate(text.splitlines(), 1):
        for chunk in line.split("//", 1)[0].split():
            at = 0
            while at < len(chunk):
                piece = TOKEN.match(chunk, at)
                if not piece:
                    raise ReportError(f"{path} line {line_number}: cannot read '{chunk[at:]}'")
                found.append((piece.group(0), line_number))
                at = piece.end()
    return found


def read_netlist(path):
    """Instance name to master name, for the one module of a flat netlist."""
    found = tokens(read_text(path), path)
    modules = []
    instances = {}
    inside = False
    index = 0
    while index < len(found):
        word, line = found[index]
        where = f"{path} line {line}"
        if word == "module":
            if inside:
                raise ReportError(f"{where}: module inside a module")
            inside = True
            modules.append(found[index + 1][0] if index + 1 < len(found) else "")
            index = skip_statement(found, index, where)
        elif word == "endmodule":
            if not inside:
                raise ReportError(f"{where}: endmodule without module")
            inside = False
            index += 1
        elif not inside:
            raise ReportError(f"{where}: '{word}' outside a module")
        elif word in DECLARATIONS:
            index = skip_statement(found, index, where)
        else:
            if index + 2 >= len(found) or found[index + 2][0] != "(" or not is_name(word) \
                    or not is_name(found[index + 1][0]):
                raise ReportError(f"{where}: '{word}' is neither a declaration nor an instance")
            name = found[index + 1][0]
            if name in instances:
                raise ReportError(f"{where}: instance {name} appears twice")
            instances[name] = word
            index = skip_statement(found, index, where)
    if inside:
        raise ReportError(f"{path}: no endmodule")
    if len(modules) != 1:
        raise ReportError(f"{path}: {len(modules)} modules where one flat module was expected")
    if not instances:
        raise ReportError(f"{path}: no instance")
    return instances


def is_name(word):
    return word[0] == "\\" or word[0].isalpha() or word[0] == "_"


def skip_statement(found, index, where):
    depth = 0
    for at in range(index, len(found)):
        word = found[at][0]
        if word == "(":
            depth += 1
        elif word == ")":
            depth -= 1
            if depth < 0:
                raise ReportError(f"{where}: unbalanced parentheses")
        elif word == ";" and depth == 0:
            return at + 1
    raise ReportError(f"{where}: statement without ';'")


def read_buffers(path):
    """Buffer cells that OpenROAD's report_buffers lists as usable, in the order given."""
    lines = read_text(path).splitlines()
    stated = None
    for line in lines:
        match = re.match(r"\s*There are (\d+) buffers that are not marked as dont-use", line)
        if match:
            stated = int(match.group(1))
            break
    if stated is None:
        raise ReportError(f"{path}: no buffer count")
    header = next((at for at, line in enumerate(lines) if re.match(r"Cell\s+Drive\s+Drive", line)), None)
    if header is None or header + 2 >= len(lines) or not re.fullmatch(r"-{20,}", lines[header + 2].strip()):
        raise ReportError(f"{path}: no buffer table")
    cells = []
    for line in lines[header + 3:]:
        if not line.strip():
            break
        words = line.split()
        if len(words) != 7 or not is_name(words[0]):
            raise ReportError(f"{path}: cannot read buffer row '{line.strip()}'")
        for value in words[1:5]:
            try:
                float(value)
            except ValueError as error:
                raise ReportError(f"{path}: '{value}' is not a number in row '{line.strip()}'") from error
        cells.append(words[0])
    if len(cells) != stated:
        raise ReportError(f"{path}: {len(cells)} buffer rows where the report states {stated}")
    return cells


def ours(masters):
    return Counter(master for master in masters if master.startswith(OUR_PREFIX))


def listing(counts):
    return ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "none"


def check(synthesised_path, repaired_path, buffers_path):
    synthesised = read_netlist(synthesised_path)
    repaired = read_netlist(repaired_path)
    buffers = read_buffers(buffers_path)

    kit_buffers = {cell for cell in buffers if not cell.startswith(OUR_PREFIX)}
    inserted = {name: master for name, master in repaired.items() if name not in synthesised}
    changed = {name: master for name, master in repaired.items()
               if name in synthesised and synthesised[name] != master}
    return {
        "synthesised": ours(synthesised.values()),
        "repaired": ours(repaired.values()),
        "repair_added": ours(list(inserted.values()) + list(changed.values())),
        "kit_buffers_inserted": Counter(master for master in inserted.values() if master in kit_buffers),
        "our_buffer_candidates": sorted(cell for cell in buffers if cell.startswith(OUR_PREFIX)),
        "instances": (len(synthesised), len(repaired)),
    }


def faults_of(result):
    faults = []
    if result["synthesised"]:
        faults.append(f"synthesis used {listing(result['synthesised'])}")
    if result["repaired"]:
        faults.append(f"the repaired design holds {listing(result['repaired'])}")
    if result["our_buffer_candidates"]:
        faults.append(f"OpenROAD lists {', '.join(result['our_buffer_candidates'])} as a usable buffer")
    if not result["kit_buffers_inserted"]:
        faults.append("repair inserted no kit buffer, so the check proves nothing")
    return faults


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("synthesised")
    parser.add_argument("repaired")
    parser.add_argument("buffers", help="output of report_buffers")
    parser.add_argument("--probe", action="store_true", help="print the counts and pass whatever they are")
    options = parser.parse_args(arguments)
    try:
        result = check(options.synthesised, options.repaired, options.buffers)
    except ReportError as error:
        print(f"check_cells: {error}", file=sys.stderr)
        return 2

    synthesised_count, repaired_count = result["instances"]
    print(f"synthesised netlist: {synthesised_count} instances, fitswing cells: {listing(result['synthesised'])}")
    print(f"repaired design: {repaired_count} instances, fitswing cells: {listing(result['repaired'])}"
          f" (added by repair: {listing(result['repair_added'])})")
    print(f"kit buffers inserted by repair: {sum(result['kit_buffers_inserted'].values())}"
          f" ({listing(result['kit_buffers_inserted'])})")
    print(f"fitswing cells among OpenROAD's usable buffers: {', '.join(result['our_buffer_candidates']) or 'none'}")
    print(f"summary synthesised={sum(result['synthesised'].values())} repaired={sum(result['repaired'].values())}"
          f" added_by_repair={sum(result['repair_added'].values())}"
          f" kit_buffers_inserted={sum(result['kit_buffers_inserted'].values())}"
          f" buffer_candidates={len(result['our_buffer_candidates'])}")
    if options.probe:
        return 0
    faults = faults_of(result)
    for fault in faults:
        print(f"FAIL {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
