import contextlib
import io
import os
import shutil
import tempfile
import unittest

import early_point
import edges
import leakage
import liberty
import pin_capacitance
import second
import start_state
from second import Case, CheckError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.normpath(os.path.join(HERE, "..", "cases", "characterise"))


def case(name):
    return os.path.join(CASES, name)


# LIMITS

class Limits(unittest.TestCase):
    def test_within_just_past(self):
        self.assertTrue(second.within(1.1499, 1.0, 0.15))
        self.assertFalse(second.within(1.1501, 1.0, 0.15))
        self.assertTrue(second.within(0.8501, 1.0, 0.15))
        self.assertFalse(second.within(0.8499, 1.0, 0.15))

    def test_factor_of_two_caught(self):
        self.assertFalse(second.within(2.0, 1.0, pin_capacitance.TOLERANCE))
        self.assertFalse(second.within(0.5, 1.0, pin_capacitance.TOLERANCE))

    def test_zero_reference(self):
        with self.assertRaises(CheckError):
            second.gap(1.0, 0.0)

    def test_least_in_both_orders(self):
        self.assertEqual(early_point.least({-40: 0.44, 25: 0.41, 125: 0.37}), (125, 0.37))
        self.assertEqual(early_point.least({-40: 0.37, 25: 0.41, 125: 0.44}), (-40, 0.37))
        with self.assertRaises(CheckError):
            early_point.least({})

    def test_start_case_just_past(self):
        cases = start_state.start_cases({"cell_rise": (1.0, 1.0501), "cell_fall": (1.0, 0.9499)})
        self.assertEqual(cases["cell_rise"][0], True)
        self.assertAlmostEqual(cases["cell_rise"][1], 0.0501)
        self.assertEqual(cases["cell_fall"][0], True)
        cases = start_state.start_cases({"cell_rise": (1.0, 1.0499), "cell_fall": (1.0, 0.9501)})
        self.assertEqual([holds for holds, _ in cases.values()], [False, False])

    def test_start_cases_each_edge(self):
        cases = start_state.start_cases({"cell_rise": (1.0, 1.0), "cell_fall": (1.0, 0.94)})
        self.assertEqual((cases["cell_rise"][0], cases["cell_fall"][0]), (False, True))
        cases = start_state.start_cases({"cell_rise": (1.0, 0.94), "cell_fall": (1.0, 1.0)})
        self.assertEqual((cases["cell_rise"][0], cases["cell_fall"][0]), (True, False))


# GRID POINTS

class GridPoints(unittest.TestCase):
    def test_interior(self):
        self.assertEqual(second.interior([0.1, 0.25, 0.5, 1, 2.5, 6, 15], "index"), 1)
        self.assertEqual(second.interior([1, 2, 3], "index"), 2)
        with self.assertRaisesRegex(CheckError, "no interior grid point"):
            second.interior([1, 2], "index")

    def test_nearest(self):
        index = [0.001, 0.01, 0.03, 0.1, 0.3, 0.8, 2.0]
        self.assertEqual(second.nearest(index, 0.35), 0.3)
        self.assertEqual(second.nearest(index, 0.01), 0.01)
        self.assertEqual(second.nearest([0.3, 0.4], 0.35), 0.3)
        self.assertEqual(second.nearest([0.4, 0.3], 0.35), 0.3)


# LIBRARY CHECKS

class LibraryChecks(unittest.TestCase):
    def test_small(self):
        library = second.library(case("small.lib"), "typ_1p20V_25C", {"capacitive_load_unit": "1,pf"})
        self.assertEqual(library.name, "small")

    def test_units(self):
        with self.assertRaisesRegex(CheckError, "capacitive_load_unit is 1,ff"):
            second.library(case("units.lib"), "typ_1p20V_25C", {"capacitive_load_unit": "1,pf"})

    def test_supply(self):
        with self.assertRaisesRegex(CheckError, "nom_voltage 1.08 V"):
            second.library(case("supply.lib"), "typ_1p20V_25C", {})

    def test_leakage_unit(self):
        self.assertEqual(liberty.read(case("small.lib")).unit("leakage_power_unit"), "1pw")


# NETLISTS

class Netlists(unittest.TestCase):
    def test_no_subckt(self):
        with self.assertRaisesRegex(CheckError, "no .subckt fitswing_ddcd_4"):
            second.ports(case("no_subckt.spice"), "fitswing_ddcd_4")

    def test_ports(self):
        self.assertEqual(second.ports(case("no_subckt.spice"), "other_cell"), ["A", "X", "VDD", "VSS"])

    def test_missing_netlist(self):
        with self.assertRaisesRegex(CheckError, "no such netlist"):
            second.netlist(CASES, "fitswing_ddcd_4")

    def test_instance(self):
        line = second.instance("x1", "cell", ["A", "X", "VDD", "VSS"], {"X": "x", "A": "a", "VDD": "p", "VSS": "g"})
        self.assertEqual(line, "x1 a x p g cell")
        with self.assertRaisesRegex(CheckError, r"unconnected \['VSS'\]"):
            second.instance("x1", "cell", ["A", "X", "VDD", "VSS"], {"X": "x", "A": "a", "VDD": "p"})
        with self.assertRaisesRegex(CheckError, r"unknown \['EN'\]"):
            second.instance("x1", "cell", ["A", "X", "VDD", "VSS"],
                            {"X": "x", "A": "a", "VDD": "p", "VSS": "g", "EN": "e"})


# TOOL OUTPUT

class ToolOutput(unittest.TestCase):
    def test_figures(self):
        found = second.figures("a.sp: complete = 1\na.sp: delay = 4.15e-10\nb.sp: complete = 1\n", ["a.sp", "b.sp"])
        self.assertEqual(found["a.sp"]["delay"], 4.15e-10)
        self.assertEqual(second.figure(found, "a.sp", "delay"), 4.15e-10)
        with self.assertRaisesRegex(CheckError, "no figure slew"):
            second.figure(found, "a.sp", "slew")

    def test_unparsed_line(self):
        with self.assertRaisesRegex(CheckError, "unparsed line"):
            second.figures("a.sp: complete = 1\nwarning: something\n", ["a.sp"])
        with self.assertRaisesRegex(CheckError, "unparsed line"):
            second.figures("c.sp: complete = 1\n", ["a.sp"])

    def test_garbled_value(self):
        with self.assertRaisesRegex(CheckError, "garbled figure"):
            second.figures("a.sp: complete = 1\na.sp: delay = 4.1x\n", ["a.sp"])

    def test_incomplete(self):
        with self.assertRaisesRegex(CheckError, "no 'complete = 1'"):
            second.figures("a.sp: complete = 1\nb.sp: delay = 1\n", ["a.sp", "b.sp"])
        with self.assertRaisesRegex(CheckError, "no 'complete = 1'"):
            second.figures("a.sp: complete = 0\n", ["a.sp"])

    def test_missing_tool(self):
        with self.assertRaisesRegex(CheckError, "no such tool"):
            second.simulate(os.path.join(CASES, "fitswing"), ["a.sp"], "typ_1p20V_25C", [], "unused")

    def fake_tool(self, body):
        folder = tempfile.mkdtemp(prefix="second_tool_")
        self.addCleanup(shutil.rmtree, folder)
        path = os.path.join(folder, "fitswing")
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\n" + body + "\n")
        os.chmod(path, 0o755)
        return path, folder

    def test_tool_fails(self):
        tool, folder = self.fake_tool('echo "a.sp: complete = 1"\necho "a.sp: void run" >&2\nexit 3')
        with self.assertRaisesRegex(CheckError, "exited with 3: a.sp: void run"):
            second.simulate(tool, ["a.sp"], "typ_1p20V_25C", [], os.path.join(folder, "runs"))

    def test_tool_runs(self):
        tool, folder = self.fake_tool('echo "a.sp: complete = 1"\necho "a.sp: delay = 2e-10"')
        stale = os.path.join(folder, "runs", "a", "worker2")
        os.makedirs(stale)
        found = second.simulate(tool, ["a.sp"], "typ_1p20V_25C", [], os.path.join(folder, "runs"))
        self.assertEqual(found, {"a.sp": {"complete": 1.0, "delay": 2e-10}})
        self.assertFalse(os.path.exists(stale))

    def test_run_log(self):
        folder = tempfile.mkdtemp(prefix="second_runs_")
        self.addCleanup(shutil.rmtree, folder)
        os.makedirs(os.path.join(folder, "deck", "worker2"))
        with open(os.path.join(folder, "deck", "worker2", "run.log"), "w") as handle:
            handle.write("point 0 1e-15\n")
        self.assertEqual(second.run_log(folder, "/somewhere/deck.sp"), "point 0 1e-15\n")
        os.makedirs(os.path.join(folder, "deck", "worker1"))
        open(os.path.join(folder, "deck", "worker1", "run.log"), "w").close()
        with self.assertRaisesRegex(CheckError, "2 run logs"):
            second.run_log(folder, "deck.sp")
        with self.assertRaisesRegex(CheckError, "0 run logs"):
            second.run_log(folder, "other.sp")


# LISTED MISSES

class ListedMisses(unittest.TestCase):
    PREFIX = "tests:second_measurement:capacitance"
    KEY = PREFIX + ":fitswing_ddcd_4:A"

    def test_rows(self):
        rows = second.pending_rows(case("pending_rows"), self.PREFIX)
        self.assertEqual(list(rows), [self.KEY])
        self.assertIn("0.25 pF", rows[self.KEY])
        self.assertEqual(list(second.pending_rows(case("pending_rows"), "tests:start_state")), ["tests:start_state"])

    def test_no_reason(self):
        with self.assertRaisesRegex(CheckError, "without a reason"):
            second.pending_rows(case("pending_no_reason"), "tests:second_measurement:leakage")

    def test_twice(self):
        with self.assertRaisesRegex(CheckError, "listed twice"):
            second.pending_rows(case("pending_twice"), "tests:start_state")

    def test_missing_file(self):
        with self.assertRaisesRegex(CheckError, "cannot read"):
            second.pending_rows(case("absent"), "tests:start_state")

    def verdicts(self, cases, rows):
        return [(status, failed) for status, failed, _ in second.judge(cases, rows)]

    def test_pass(self):
        self.assertEqual(self.verdicts([Case(self.KEY, True, "")], {}), [("ok", False)])

    def test_listed_miss(self):
        self.assertEqual(self.verdicts([Case(self.KEY, False, "")], {self.KEY: "why"}), [("listed", False)])

    def test_miss_without_row(self):
        self.assertEqual(self.verdicts([Case(self.KEY, False, "")], {}), [("FAIL", True)])

    def test_row_that_no_longer_misses(self):
        self.assertEqual(self.verdicts([Case(self.KEY, True, "")], {self.KEY: "why"}), [("FAIL", True)])

    def test_row_of_no_case(self):
        verdicts = self.verdicts([Case(self.KEY, True, "")], {self.PREFIX + ":fitswing_rxen_1:B": "why"})
        self.assertEqual(verdicts, [("ok", False), ("FAIL", True)])

    def test_two_cases_of_one_key(self):
        with self.assertRaisesRegex(CheckError, "two cases"):
            second.judge([Case(self.KEY, True, ""), Case(self.KEY, False, "")], {})

    def test_report(self):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(second.report([Case(self.KEY, False, "0.1 pF")], {self.KEY: "why"}, self.PREFIX), 0)
            self.assertEqual(second.report([Case(self.KEY, False, "0.1 pF")], {}, self.PREFIX), 1)
        self.assertIn("no row", printed.getvalue())
        with self.assertRaisesRegex(CheckError, "no case"):
            second.report([], {}, self.PREFIX)

    def test_main_refuses(self):
        def never(options):
            raise AssertionError("measured after a refusal")

        arguments = [["--pending", case("pending_no_reason")], ["--pending", case("absent")]]
        for argv in arguments:
            with self.subTest(argv=argv):
                with contextlib.redirect_stderr(io.StringIO()) as said:
                    self.assertEqual(second.main("test.py", "test", "small.lib", "tests:second_measurement:leakage",
                                                 never, argv), 1)
                self.assertIn("test.py: ", said.getvalue())

    def test_main_missing_liberty(self):
        argv = ["--pending", case("pending_rows"), "--liberty", case("absent.lib"), "--out", "unused"]
        with contextlib.redirect_stderr(io.StringIO()) as said:
            self.assertEqual(second.main("pin_capacitance.py", "test", "x.lib", pin_capacitance.PREFIX,
                                         pin_capacitance.measure, argv), 1)
        self.assertIn("cannot read", said.getvalue())


# PIN CAPACITANCE

class Capacitance(unittest.TestCase):
    def test_sweep(self):
        self.assertEqual(pin_capacitance.sweep(1.2, (0.0, 1.0)), (0.0, 1201))
        start, count = pin_capacitance.sweep(1.2, (0.4, 0.6))
        self.assertAlmostEqual(start, 0.48)
        self.assertEqual(count, 241)

    def test_average_is_charge_over_swing(self):
        # C = 1 + V on 0 to 1 V holds a charge of 1.5
        values = [1 + index / 100 for index in range(101)]
        self.assertAlmostEqual(pin_capacitance.average(values), 1.5)
        with self.assertRaises(CheckError):
            pin_capacitance.average([1.0])

    def test_points(self):
        log = "Circuit: x\npoint 0.5 2e-15\npoint 0.501 3E-15\nsupply_v = 1.2\n"
        self.assertEqual(pin_capacitance.points(log, 0.5, 2, "deck"), [2e-15, 3e-15])

    def test_points_count(self):
        with self.assertRaisesRegex(CheckError, "2 points, 3 expected"):
            pin_capacitance.points("point 0.5 2e-15\npoint 0.501 3e-15\n", 0.5, 3, "deck")

    def test_points_grid(self):
        with self.assertRaisesRegex(CheckError, "point 2 at 0.502 V"):
            pin_capacitance.points("point 0.5 2e-15\npoint 0.502 3e-15\n", 0.5, 2, "deck")

    def test_points_garbled(self):
        with self.assertRaisesRegex(CheckError, "unparsed line"):
            pin_capacitance.points("point 0.5 2e-15 x\n", 0.5, 1, "deck")
        with self.assertRaisesRegex(CheckError, "unparsed line"):
            pin_capacitance.points("point 0.5 nine\n", 0.5, 1, "deck")

    def test_deck(self):
        text = pin_capacitance.deck("fitswing_rxen_1", ["A", "EN", "Y", "VDD", "VSS"], "A", "Y", {"EN": 1.2},
                                    0.001, 0.48, 241)
        self.assertIn("xcell a en y vdd vss fitswing_rxen_1", text)
        self.assertIn("vpin a 0 dc 0.48 ac 1", text)
        self.assertIn("vother_en en 0 1.2", text)
        self.assertIn("cload y 0 0.001p", text)
        self.assertIn("while index < 241", text)


# LEAKAGE

class Leakage(unittest.TestCase):
    PINS = ["A", "EN"]

    def test_state(self):
        self.assertEqual(leakage.state("!A&EN", self.PINS), {"A": 0, "EN": 1})
        self.assertEqual(leakage.state("A & !EN", self.PINS), {"A": 1, "EN": 0})

    def test_bad_states(self):
        for when in ("A|EN", "!A", "A&A", "A&B", "(A)&EN", "A&&EN"):
            with self.subTest(when=when):
                with self.assertRaises(CheckError):
                    leakage.state(when, self.PINS)

    def test_states(self):
        groups = [("!A&!EN", 1.0), ("!A&EN", 2.0), ("A&!EN", 3.0), ("A&EN", 4.0)]
        listed = leakage.states("cell", groups, self.PINS)
        self.assertEqual([leakage.label(levels, self.PINS) for _, levels, _ in listed],
                         ["A0_EN0", "A0_EN1", "A1_EN0", "A1_EN1"])
        with self.assertRaisesRegex(CheckError, "no leakage_power for state A1_EN1"):
            leakage.states("cell", groups[:3], self.PINS)
        with self.assertRaisesRegex(CheckError, "state A0_EN1 listed twice"):
            leakage.states("cell", groups + [("EN&!A", 5.0)], self.PINS)

    def test_deck(self):
        listed = leakage.states("fitswing_rxen_1", [("!A&EN", 2.0), ("!A&!EN", 1.0), ("A&!EN", 3.0),
                                                    ("A&EN", 4.0)], self.PINS)
        text = leakage.deck("fitswing_rxen_1", ["A", "EN", "Y", "VDD", "VSS"], 1.2, listed)
        self.assertIn("vin_1_a a_1 0 0.48", text)
        self.assertIn("vin_1_en en_1 0 1.2", text)
        self.assertIn("vin_4_a a_4 0 0.72", text)
        self.assertIn("x_2 a_2 en_2 out_2 vdd_2 vss fitswing_rxen_1", text)
        self.assertIn("let watts_3 = -(v(vdd_3) * i(vdd_3) + v(a_3) * i(vin_3_a) + v(en_3) * i(vin_3_en))", text)


# EDGES

class Edges(unittest.TestCase):
    def setUp(self):
        self.library = liberty.read(case("small.lib"))

    def test_ramp(self):
        self.assertAlmostEqual(edges.ramp(self.library, 1.0, "fall"), 1.66667, places=5)
        with self.assertRaisesRegex(liberty.LibertyError, "slew_lower_threshold_pct_rise"):
            edges.ramp(self.library, 1.0, "rise")

    def test_thresholds(self):
        self.assertEqual(edges.thresholds(self.library, "rise"), (0.5, 0.4))
        with self.assertRaisesRegex(liberty.LibertyError, "input_threshold_pct_fall"):
            edges.thresholds(self.library, "fall")

    def test_waveform_dc(self):
        points, edge = edges.waveform(1.2, "fall", 0.5, "dc")
        self.assertEqual(points, [(0.0, 1.2), (1.0, 1.2), (1.5, 0.0)])
        self.assertEqual(edge, 1.0)

    def test_waveform_bit(self):
        points, edge = edges.waveform(1.2, "rise", 0.5, "bit")
        self.assertEqual(edge, 11.1)
        self.assertEqual(points[:3], [(0.0, 1.2), (1.0, 1.2), (1.1, 0.0)])
        self.assertEqual(points[3:], [(11.1, 0.0), (11.6, 1.2)])
        with self.assertRaises(CheckError):
            edges.waveform(1.2, "rise", 0.5, "idle")

    def test_deck(self):
        text = edges.deck("fitswing_ddcd_4", ["A", "X", "VDD", "VSS"], 1.2, "fall", 1.66667, 0.1, "bit", (0.5, 0.5))
        self.assertIn("vin a 0 pwl(0n 0 1n 0 1.1n 1.2 11.1n 1.2 12.7667n 0)", text)
        self.assertIn("meas tran delay trig v(a) val=0.6 fall=1 td=11.1n targ v(x) val=0.6 fall=1 td=11.1n", text)
        self.assertIn("cload x 0 0.1p", text)

    def test_delay(self):
        found = {"d.sp": {"supply_v": 1.2, "out_start": 1.15, "out_end": 0.2, "delay": 4.2e-10, "complete": 1}}
        self.assertAlmostEqual(edges.delay(found, "d.sp", 1.2, "fall", 0.5), 0.42)
        with self.assertRaisesRegex(CheckError, "not a rise"):
            edges.delay(found, "d.sp", 1.2, "rise", 0.5)
        found["d.sp"]["out_end"] = 0.7
        with self.assertRaisesRegex(CheckError, "not a fall"):
            edges.delay(found, "d.sp", 1.2, "fall", 0.5)
        found["d.sp"]["supply_v"] = 1.08
        with self.assertRaisesRegex(CheckError, "ran at 1.08 V"):
            edges.delay(found, "d.sp", 1.2, "fall", 0.5)


if __name__ == "__main__":
    unittest.main()
