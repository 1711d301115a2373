import argparse
import os
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import line_spice
from line_spice import Line, LineError, Spef, routed_length, subcircuit

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "link" / "base"
EXTRACTED = ROOT / "build" / "extracted"
NETLISTS = [EXTRACTED / "fitswing_ddcd_4.spice", EXTRACTED / "fitswing_rxen_1.spice"]
CORNER = "typ_1p20V_25C"
LOAD_FF = 50
MODEL_F_UM = 0.166e-15  # m4_f_um of the link bench
MODEL_OHM_UM = 0.631  # m4_ohm_um
ROUTED_LINE_UM = -2
SUBCIRCUIT = "routed_line"
ROWS = [
    ("low_level_v", "far-end low level (V)", 4),
    ("high_level_v", "far-end high level (V)", 4),
    ("swing_frac", "swing (of VDD)", 4),
    ("worst_swing_v", "worst swing V_S (V)", 4),
    ("delay_ns", "link delay (ns)", 3),
    ("delay_idle_ns", "idle delay (ns)", 3),
]


# CHOICE OF LINE

def longest(lines):
    """The line of greatest routed length, the greater capacitance among equals, the first among equals of both."""
    if not lines:
        raise LineError("no line to choose from")
    best = lines[0]
    for candidate in lines[1:]:
        if (candidate["length_um"], candidate["total_c_ff"]) > (best["length_um"], best["total_c_ff"]):
            best = candidate
    return best


def measure_lines(spef_path, def_path, lef_path, nets):
    spef = Spef(spef_path)
    lines = []
    for net in nets:
        line = Line(spef, net)
        lengths = routed_length(def_path, lef_path, net)
        found = line_spice.figures(line, lengths)
        found.update(net=net, line=line, metal4_um=lengths.get("Metal4", 0.0))
        lines.append(found)
    return lines


# RUNS

def simulate(tool, netlists, out, label, settings, post):
    command = [str(tool), "sim", str(ROOT / "benches" / "link.sp"), "--corner", CORNER, "--jobs", "1",
               "--out", str(out / label), "--post", post, "--set", f"load_ff={LOAD_FF}"]
    for netlist in netlists:
        command += ["--netlist", str(netlist)]
    command += settings
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        said = (result.stderr.strip().splitlines() or ["no message"])[-1]
        raise LineError(f"the {label} run failed: {said}")
    figures = {}
    for text in result.stdout.splitlines():
        name, equals, value = text.rpartition(":")[2].partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise LineError(f"the {label} run printed '{text}'") from None
    if figures.get("complete") != 1:
        raise LineError(f"the {label} run printed no 'complete = 1'")
    return figures


# TABLE

def table(lines, chosen, model, routed, model_um):
    text = ["| line | wire (um) | Metal4 (um) | C (fF) | of it coupling (fF) | R near to far (ohm) |",
            "|---|---|---|---|---|---|"]
    for line in lines:
        text.append(f"| routed {line['net']} | {line['length_um']:.2f} | {line['metal4_um']:.2f} | "
                    f"{line['total_c_ff']:.2f} | {line['coupling_c_ff']:.2f} | {line['r_near_far_ohm']:.1f} |")
    text.append(f"| Metal4 model | {model_um:.2f} | {model_um:.2f} | {MODEL_F_UM * model_um * 1e15:.2f} | 0.00 | "
                f"{MODEL_OHM_UM * model_um:.1f} |")
    text += ["",
             f"The link bench at tt, 1.20 V, 25 C with {LOAD_FF} fF at the far end, on the longest line, "
             f"{chosen['net']}, and on its Metal4 model.",
             "",
             f"| figure | Metal4 model | routed {chosen['net']} | routed - model | relative |",
             "|---|---|---|---|---|"]
    missing = []
    for name, title, digits in ROWS:
        cells = []
        for figures in (model, routed):
            if name in figures:
                cells.append(f"{figures[name]:.{digits}f}")
            else:
                cells.append("lost")
                missing.append(name)
        if name in model and name in routed:
            difference = routed[name] - model[name]
            relative = f"{100 * difference / model[name]:+.1f} %" if model[name] else "-"
            cells += [f"{difference:+.{digits}f}", relative]
        else:
            cells += ["-", "-"]
        text.append(f"| {title} | " + " | ".join(cells) + " |")
    return "\n".join(text) + "\n", sorted(set(missing))


def compare(options):
    lines = measure_lines(options.spef, options.def_file, options.lef, options.net)
    chosen = longest(lines)
    model_um = chosen["metal4_um"]
    if model_um <= 0:
        raise LineError(f"{chosen['net']} has no Metal4")

    out = Path(options.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / f"{SUBCIRCUIT}.spice"
    netlist.write_text(subcircuit(chosen["line"], SUBCIRCUIT), encoding="utf-8")
    netlists = [Path(path).resolve() for path in options.netlist] or NETLISTS

    # Two runs at a time at most, each ngspice on one thread through fitswing sim --jobs 1
    runs = {
        "model": (["--set", f"line_um={model_um:.6g}"], "python3 benches/post/link.py"),
        "routed": (["--set", f"line_um={ROUTED_LINE_UM}", "--netlist", str(netlist)],
                   f"python3 blocks/line_compare.py measure {shlex.quote(str(netlist))}"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(simulate, options.tool, netlists, out, label, settings, post)
                   for label, (settings, post) in runs.items()}
        figures = {label: future.result() for label, future in futures.items()}

    text, missing = table(lines, chosen, figures["model"], figures["routed"], model_um)
    (out / "compare.md").write_text(text, encoding="utf-8")
    print(text, end="")
    if missing:
        raise LineError(f"lost edges leave {', '.join(missing)} without a value")


# POST-PROCESSING OF THE ROUTED RUN

def node_capacitances(path):
    """Grounded capacitance of each node of the routed_line subcircuit, ports included."""
    found = {"near": 0.0, "far": 0.0}
    inside = False
    for text in Path(path).read_text(encoding="utf-8").splitlines():
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == SUBCIRCUIT
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(words) != 4:
                raise LineError(f"{path}: unreadable capacitor '{text}'")
            a, b = words[1].lower(), words[2].lower()
            if a != "0" and b != "0":
                raise LineError(f"{path}: {words[0]} joins two line nodes, which equation 1 cannot take")
            node = b if a == "0" else a
            try:
                found[node] = found.get(node, 0.0) + float(words[3])
            except ValueError:
                raise LineError(f"{path}: unreadable capacitor '{text}'") from None
    return found


def measure(subckt, folder):
    sys.path.insert(0, str(ROOT / "benches" / "post"))
    import link
    import script
    from waves import MeasureError

    if folder:
        os.environ["SIGNOFF_DIR"] = folder
    elif not os.environ.get("SIGNOFF_DIR"):
        raise LineError("give the run folder or SIGNOFF_DIR")
    capacitances = node_capacitances(subckt)

    def compute(dc, tran, everything):
        if link.parameter(tran, "line") != ROUTED_LINE_UM:
            raise MeasureError(f"line_um is not {ROUTED_LINE_UM}, so this is no routed run")
        far_c = link.parameter(tran, "far_c")
        line = {"time": everything["time"]}
        values = []
        for node, farad in capacitances.items():
            name = {"near": "v(x1)", "far": "v(far1)"}.get(node, f"v(xline1.xnet.{node})")
            if name not in everything:
                raise MeasureError(f"{link.LINE_FILE}: no {name}")
            line[name] = everything[name]
            values.append(farad + (far_c if node == "far" else 0.0))

        # link.py knows the nodes of its own three lines only, so the routed line's are put in their place.
        def routed_capacitances(line_um, wire_c, far_c, count):
            if count != len(values):
                raise MeasureError(f"{count} line nodes, {len(values)} expected for the routed line")
            return values

        link.line_capacitances = routed_capacitances
        return link.link_figures(dc, tran, line)

    return script.run("line_compare.py", [link.THRESHOLD_FILE, link.TRAN_FILE, link.LINE_FILE], compute)


# COMMAND

def main(arguments=None):
    parser = argparse.ArgumentParser(description="The link bench on the longest routed line and on its Metal4 model")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="both runs and the table")
    run.add_argument("--spef", default=str(RESULTS / "6_final.spef"))
    run.add_argument("--def", dest="def_file", default=str(RESULTS / "6_final.def"))
    run.add_argument("--lef", default=line_spice.TECH_LEF)
    run.add_argument("--net", action="append", help="a candidate line, line[0] and line[1] by default")
    run.add_argument("--netlist", action="append", default=[], help="cell netlists, the extracted ones by default")
    run.add_argument("--tool", default=str(ROOT / "build" / "tool" / "fitswing"))
    run.add_argument("--out", default=str(ROOT / "build" / "line"))
    post = commands.add_parser("measure", help="the link figures of a routed run, as its post command")
    post.add_argument("subckt")
    post.add_argument("folder", nargs="?", help="run folder, SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)

    try:
        if options.command == "measure":
            return measure(options.subckt, options.folder)
        options.net = options.net or ["line[0]", "line[1]"]
        compare(options)
    except (LineError, OSError) as error:
        print(f"line_compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
