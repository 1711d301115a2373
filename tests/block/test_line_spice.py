import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "blocks"))

import line_compare  # noqa: E402
import line_spice  # noqa: E402
from line_spice import Line, LineError, Spef  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spef"
SCRIPT = ROOT / "blocks" / "line_spice.py"
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "link" / "base"
SHIELDED_AF_UM = 107.4  # Magic, VSS shield at 1 um (doc/link.md, "Low-swing routing rule")
MODEL_AF_UM = 166.0  # m4_f_um of the link bench


def line(case, net, **pins):
    return Line(Spef(str(CASES / case)), net, **pins)


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


def ngspice(deck):
    if not shutil.which("ngspice"):
        raise AssertionError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    values = {}
    for text in result.stdout.splitlines():
        name, equals, value = text.partition("=")
        if equals:
            values[name.strip()] = float(value.split()[0])
    return values


# HAND CALCULATIONS

class Figures(unittest.TestCase):
    def test_three_segments(self):
        found = line("three_segments.spef.txt", "lane[2]")
        self.assertAlmostEqual(found.total, 55e-15, delta=1e-20)  # 1 + 20 + 30 + 4 fF
        self.assertAlmostEqual(found.resistance, 750.0, places=9)  # 100 + 250 + 400 ohm
        self.assertEqual(found.coupling, 0.0)
        self.assertEqual((found.near, found.far), (("driver_2", "X"), ("receiver_2", "A")))

    def test_escaped_name_is_the_same_net(self):
        found = line("three_segments.spef.txt", "lane\\[2\\]")
        self.assertEqual(found.net, "lane[2]")

    def test_parallel_paths_and_a_stub(self):
        found = line("branched.spef.txt", "line")
        # 100 ohm, then 300 || (200 + 400) ohm, and the 1 kohm stub carries no current
        self.assertAlmostEqual(found.resistance, 300.0, places=9)
        self.assertAlmostEqual(found.total, 31e-15, delta=1e-20)

    def test_coupling_counts_in_the_total_in_either_order(self):
        for case in ("coupled.spef.txt", "coupled_swapped.spef.txt"):
            with self.subTest(case=case):
                found = line(case, "victim")
                self.assertAlmostEqual(found.ground, 50e-15, delta=1e-20)
                self.assertAlmostEqual(found.coupling, 10e-15, delta=1e-20)  # 7 fF and 3 fF
                self.assertAlmostEqual(found.total, 60e-15, delta=1e-20)
                self.assertAlmostEqual(found.resistance, 600.0, places=9)

    def test_named_pins(self):
        found = line("three_segments.spef.txt", "lane[2]", near="driver_2:X", far="receiver_2:A")
        self.assertAlmostEqual(found.resistance, 750.0, places=9)


# SUBCIRCUIT IN NGSPICE

class Subcircuit(unittest.TestCase):
    def deck(self, case, net, body):
        text = line_spice.subcircuit(line(case, net), "routed_line")
        return f"subcircuit check\n{text}{body}\n.end\n"

    def test_resistance_near_to_far(self):
        values = ngspice(self.deck("three_segments.spef.txt", "lane[2]", """
xline near far routed_line
inear 0 near 1m
vfar far 0 0
.control
op
print v(near)
.endc"""))
        self.assertAlmostEqual(values["v(near)"] / 1e-3, 750.0, places=6)

    def test_coupling_is_grounded(self):
        for case in ("coupled.spef.txt", "coupled_swapped.spef.txt"):
            with self.subTest(case=case):
                values = ngspice(self.deck(case, "victim", """
xline near far routed_line
vnear near 0 dc 0 ac 1
.control
ac lin 1 1k 1k
let c = -imag(i(vnear)) / (2 * pi * 1k)
print c
.endc"""))
                self.assertAlmostEqual(values["c"] / 60e-15, 1.0, places=6)

    def test_comment_says_coupling_is_grounded(self):
        text = line_spice.subcircuit(line("coupled.spef.txt", "victim"), "routed_line")
        self.assertIn("coupling to other nets (10 fF) is grounded", text)
        self.assertIn(".subckt routed_line near far", text)


# REFUSALS

class Refusals(unittest.TestCase):
    def assertRefused(self, *args, says):
        result = run(*args)
        self.assertEqual(result.returncode, 1, result.stderr)
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn(says, result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_file(self):
        self.assertRefused(str(CASES / "absent.spef.txt"), "--net", "lane[2]", says="cannot read")

    def test_missing_net(self):
        self.assertRefused(str(CASES / "three_segments.spef.txt"), "--net", "lane[3]", says="no net lane[3]")

    def test_garbled_value(self):
        self.assertRefused(str(CASES / "garbled_value.spef.txt"), "--net", "lane[2]", says="'0.03x' is not a number")

    def test_net_without_end(self):
        self.assertRefused(str(CASES / "truncated.spef.txt"), "--net", "lane[2]", says="has no *END")

    def test_total_that_disagrees(self):
        self.assertRefused(str(CASES / "wrong_total.spef.txt"), "--net", "lane[2]", says="totals 65 fF")

    def test_total_just_past_the_tolerance(self):
        # 55.06 fF against 55 fF of capacitors, 0.11 % where 0.1 % is allowed
        self.assertRefused(str(CASES / "total_just_past.spef.txt"), "--net", "lane[2]", says="totals 55.06 fF")

    def test_total_just_within_the_tolerance(self):
        result = run(str(CASES / "total_just_within.spef.txt"), "--net", "lane[2]")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("total_c_ff = 55\n", result.stdout)

    def test_not_a_spef(self):
        self.assertRefused(str(CASES / "tech.lef"), "--net", "lane[2]", says="no *SPEF line")

    def test_net_without_far_pin(self):
        self.assertRefused(str(CASES / "no_far_pin.spef.txt"), "--net", "lane[2]", says="has no receiver pin")

    def test_far_pin_without_path(self):
        self.assertRefused(str(CASES / "open_far.spef.txt"), "--net", "lane[2]", says="no resistive path")

    def test_pin_that_is_not_on_the_net(self):
        self.assertRefused(str(CASES / "three_segments.spef.txt"), "--net", "lane[2]", "--far", "receiver_9:A",
                           says="no pin receiver_9:A")

    def test_unknown_via_in_def(self):
        self.assertRefused(str(CASES / "three_segments.spef.txt"), "--net", "lane[2]",
                           "--def", str(CASES / "unknown_via.def.txt"), "--lef", str(CASES / "tech.lef"),
                           says="via Via9_XX is not known")


# LENGTH

class Length(unittest.TestCase):
    def test_layers_of_a_path_with_vias(self):
        lengths = line_spice.routed_length(str(CASES / "three_segments.def.txt"), str(CASES / "tech.lef"), "lane[2]")
        self.assertAlmostEqual(lengths["Metal3"], 3.0)
        self.assertAlmostEqual(lengths["Metal4"], 7.5)  # 3.0 after the generated via, then 4.5
        self.assertNotIn("Metal2", lengths)

    def test_command_prints_every_figure(self):
        result = run(str(CASES / "three_segments.spef.txt"), "--net", "lane[2]",
                     "--def", str(CASES / "three_segments.def.txt"), "--lef", str(CASES / "tech.lef"))
        self.assertEqual(result.returncode, 0, result.stderr)
        for text in ("total_c_ff = 55", "r_near_far_ohm = 750", "length_um = 10.5", "length_Metal4_um = 7.5"):
            self.assertIn(text, result.stdout)


# ROUTED RUN

class NodeCapacitances(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_every_node_with_its_capacitors(self):
        path = self.write(line_spice.subcircuit(line("three_segments.spef.txt", "lane[2]"), "routed_line"))
        found = line_compare.node_capacitances(path)
        expected = {"near": 1e-15, "n1": 20e-15, "n2": 30e-15, "far": 4e-15}
        self.assertEqual(set(found), set(expected))
        for node, farad in expected.items():
            self.assertAlmostEqual(found[node], farad, delta=1e-21)

    def test_ports_without_capacitors_are_kept(self):
        found = line_compare.node_capacitances(self.write(".subckt routed_line near far\nr1 near far 10\n.ends\n"))
        self.assertEqual(found, {"near": 0.0, "far": 0.0})

    def test_capacitor_between_line_nodes_is_refused(self):
        path = self.write(".subckt routed_line near far\nr1 near far 10\nc1 near far 1e-15\n.ends\n")
        with self.assertRaises(LineError):
            line_compare.node_capacitances(path)


# CHOICE OF LINE

class Longest(unittest.TestCase):
    def test_longer_wins_in_either_order(self):
        short = {"net": "short", "length_um": 999.0, "total_c_ff": 200.0}
        long = {"net": "long", "length_um": 1000.0, "total_c_ff": 100.0}
        self.assertEqual(line_compare.longest([short, long])["net"], "long")
        self.assertEqual(line_compare.longest([long, short])["net"], "long")

    def test_equal_lengths_take_the_greater_capacitance_in_either_order(self):
        light = {"net": "light", "length_um": 1000.0, "total_c_ff": 104.703}
        heavy = {"net": "heavy", "length_um": 1000.0, "total_c_ff": 104.712}
        self.assertEqual(line_compare.longest([light, heavy])["net"], "heavy")
        self.assertEqual(line_compare.longest([heavy, light])["net"], "heavy")

    def test_no_line(self):
        with self.assertRaises(LineError):
            line_compare.longest([])


# ROUTED BLOCK

class RoutedLine(unittest.TestCase):
    """The routed lines of a fresh make block, per um of Metal4.

    They land near the shielded figure and 37 % under the 0.166 fF/um of the link bench's Metal4 model. That
    value is the ORFS setRC fit for Metal4 over routed digital designs, where a wire has neighbours at close
    pitch and crossing wires above and below. The routed line has a VSS shield 1 um away on each side and no
    Metal2, Metal3 or Metal5 wire over the channel, so its capacitance is the shielded line's.
    """

    def test_capacitance_per_um_is_the_shielded_figure(self):
        spef = RESULTS / "6_final.spef"
        def_file = RESULTS / "6_final.def"
        for path in (spef, def_file):
            self.assertTrue(path.is_file(), f"{path} is missing; make block writes it")
        parsed = Spef(str(spef))
        for net in ("line[0]", "line[1]"):
            with self.subTest(net=net):
                found = Line(parsed, net)
                metal4 = line_spice.routed_length(str(def_file), line_spice.TECH_LEF, net).get("Metal4", 0.0)
                self.assertGreater(metal4, 0.0, f"{net} has no Metal4")
                per_um = found.total / metal4 * 1e18
                gap = (per_um - MODEL_AF_UM) / MODEL_AF_UM
                self.assertLess(abs(per_um - SHIELDED_AF_UM) / SHIELDED_AF_UM, 0.20,
                                f"{net}: {per_um:.1f} aF/um against {SHIELDED_AF_UM} aF/um shielded, "
                                f"{100 * gap:+.0f} % from the model's {MODEL_AF_UM:.0f} aF/um")
                print(f"{net}: {per_um:.1f} aF/um over {metal4:.2f} um of Metal4, "
                      f"{100 * (per_um / SHIELDED_AF_UM - 1):+.1f} % from {SHIELDED_AF_UM} aF/um, "
                      f"{100 * gap:+.1f} % from {MODEL_AF_UM:.0f} aF/um", file=sys.stderr)


if __name__ == "__main__":
    unittest.main()
