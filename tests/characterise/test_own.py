import argparse
import contextlib
import io
import os
import shutil
import tempfile
import unittest

import energy
import liberty
import receiver_a
import second
from second import CheckError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.normpath(os.path.join(HERE, "..", "cases", "characterise"))
OWN = os.path.join(CASES, "own")
TYPICAL = os.path.join(OWN, "fitswing_ls_typ_1p20V_25C.lib")
WAVES = " time            v(a)            v(x)            i(vdd)\n 0.0  0.0  0.1  -1e-6\n 1e-9  0.6  0.5  -2e-6\n"


def case(name):
    return os.path.join(CASES, name)


def temporary(test):
    folder = tempfile.mkdtemp(prefix="own_")
    test.addCleanup(shutil.rmtree, folder)
    return folder


# WAVEFORMS

class Waves(unittest.TestCase):
    def test_read(self):
        waves = energy.read_waves(WAVES, "w")
        self.assertEqual(waves["time"], [0.0, 1e-9])
        self.assertEqual(waves["i(vdd)"], [-1e-6, -2e-6])
        self.assertEqual(energy.column(waves, "v(x)", "w"), [0.1, 0.5])
        with self.assertRaisesRegex(CheckError, "no vector v\\(y\\)"):
            energy.column(waves, "v(y)", "w")

    def test_garbled(self):
        texts = {
            "": "no header",
            "v(a) time\n0 1\n1 2\n": "no header",
            "time\n0\n1\n": "no header",
            "time v(a) v(a)\n0 1 1\n1 2 2\n": "named twice",
            "time v(a)\n0 1\n1\n": "1 values for 2 vectors",
            "time v(a)\n0 1\n1e-9 1.0x\n": "garbled values",
            "time v(a)\n0 1\n1e-9 nan\n": "not finite",
            "time v(a)\n0 1\n0 2\n": "does not increase",
            "time v(a)\n1 1\n0 2\n": "does not increase",
            "time v(a)\n0 1\n": "fewer than two",
        }
        for text, message in texts.items():
            with self.subTest(text=text):
                with self.assertRaisesRegex(CheckError, message):
                    energy.read_waves(text, "w")

    def test_waves_file(self):
        folder = temporary(self)
        os.makedirs(os.path.join(folder, "deck", "worker1"))
        with open(os.path.join(folder, "deck", "worker1", energy.WAVES), "w") as handle:
            handle.write(WAVES)
        self.assertEqual(energy.waves_file(folder, "/decks/deck.sp")["v(a)"], [0.0, 0.6])
        with self.assertRaisesRegex(CheckError, "0 files"):
            energy.waves_file(folder, "other.sp")
        os.makedirs(os.path.join(folder, "deck", "worker2"))
        open(os.path.join(folder, "deck", "worker2", energy.WAVES), "w").close()
        with self.assertRaisesRegex(CheckError, "2 files"):
            energy.waves_file(folder, "deck.sp")

    def test_value_at(self):
        time, values = [0.0, 1.0, 3.0], [0.0, 2.0, 0.0]
        self.assertEqual(energy.value_at(time, values, 1.0), 2.0)
        self.assertAlmostEqual(energy.value_at(time, values, 2.5), 0.5)
        self.assertEqual(energy.value_at(time, values, 0.0), 0.0)
        self.assertEqual(energy.value_at(time, values, 3.0), 0.0)
        for at in (-0.1, 3.1):
            with self.assertRaisesRegex(CheckError, "outside the run"):
                energy.value_at(time, values, at)

    def test_crossing(self):
        time, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0]
        self.assertAlmostEqual(energy.crossing(time, values, 0.5, "rise", 0.0), 0.5)
        self.assertAlmostEqual(energy.crossing(time, values, 0.5, "rise", 0.6), 2.5)
        self.assertAlmostEqual(energy.crossing(time, values, 0.5, "fall", 0.0), 1.5)
        self.assertAlmostEqual(energy.crossing(time, values, 0.25, "fall", 1.8), 3.75)
        with self.assertRaisesRegex(CheckError, "never rises through 1.5"):
            energy.crossing(time, values, 1.5, "rise", 0.0)
        with self.assertRaisesRegex(CheckError, "never rises"):
            energy.crossing(time, values, 0.5, "rise", 2.6)

    def test_integral(self):
        time, values = [0.0, 1.0, 3.0], [0.0, 2.0, 2.0]
        self.assertAlmostEqual(energy.integral(time, values, 0.0, 3.0), 5.0)
        self.assertAlmostEqual(energy.integral(time, values, 0.5, 2.0), 0.75 + 2.0)
        self.assertAlmostEqual(energy.integral(time, values, 1.0, 1.0), 0.0)
        with self.assertRaisesRegex(CheckError, "outside the run"):
            energy.integral(time, values, 0.0, 3.5)
        with self.assertRaisesRegex(CheckError, "back to"):
            energy.integral(time, values, 2.0, 1.0)


# ENERGY

class Energy(unittest.TestCase):
    def test_window_end_either_way(self):
        self.assertAlmostEqual(energy.window_end(1e-9, 2e-9), 11e-9)
        self.assertAlmostEqual(energy.window_end(1e-9, 10.5e-9), 11.5e-9)
        self.assertAlmostEqual(energy.window_end(1e-9, 10e-9), 11e-9)

    def test_internal_energy(self):
        # 1 uW drawn for 10 ns at 1 V, the output swung 1 V into 1 fF
        time = [0.0, 1e-9, 11e-9]
        output = [0.0, 0.0, 1.0]
        current = [-1e-6] * 3
        args = (time, output, current, 1.0, 1e-15, 1e-9, 11e-9)
        self.assertAlmostEqual(energy.internal_energy(*args, 6e-9, 0.0, 0.0) * 1e15, 9.5)
        self.assertAlmostEqual(energy.internal_energy(*args, 6e-9, 1e-6, 1e-6) * 1e15, -0.5)

    def test_standing_power_either_way(self):
        time, output, current = [0.0, 11e-9], [0.0, 0.0], [0.0, 0.0]
        args = (time, output, current, 1.0, 0.0, 1e-9, 11e-9)
        self.assertAlmostEqual(energy.internal_energy(*args, 3e-9, 2e-6, 0.0) * 1e15, -4.0)
        self.assertAlmostEqual(energy.internal_energy(*args, 3e-9, 0.0, 2e-6) * 1e15, -16.0)
        self.assertAlmostEqual(energy.internal_energy(*args, 20e-9, 2e-6, 0.0) * 1e15, -20.0)
        self.assertAlmostEqual(energy.internal_energy(*args, 0.0, 2e-6, 0.0) * 1e15, 0.0)

    def waves(self, rise_at, stop):
        """The output rises from 0 to 1.2 V over 0.1 ns at rise_at ns, with 1 uA drawn throughout."""
        time = [0.0, 1e-9, rise_at * 1e-9, (rise_at + 0.1) * 1e-9, stop * 1e-9]
        return {"time": time, "v(x)": [0.0, 0.0, 0.0, 1.2, 1.2], "i(vdd)": [-1e-6] * 5}

    def test_edge_figures(self):
        thresholds = (0.45, 0.55)
        figures = energy.edge_figures(self.waves(1.5, 12.0), "w", "x", 1.2, 1e-15, 1e-9, "rise", (0.0, 0.0),
                                      thresholds)
        self.assertAlmostEqual(figures["end"], 11e-9)
        self.assertAlmostEqual(figures["energy"] * 1e15, 12.0 - 0.5 * 1.2 * 1.2)
        self.assertAlmostEqual(figures["first_ns"] * 1e15, 1.2 - 0.5 * 1.2 * 1.2)
        self.assertAlmostEqual(figures["tail"] * 1e6, 1.2)
        figures = energy.edge_figures(self.waves(11.0, 13.0), "w", "x", 1.2, 1e-15, 1e-9, "rise", (0.0, 1e-6),
                                      thresholds)
        self.assertAlmostEqual(figures["end"], 12.055e-9)
        self.assertAlmostEqual(figures["tail"] * 1e6, 0.2)

    def test_edge_figures_refused(self):
        thresholds = (0.45, 0.55)
        with self.assertRaisesRegex(CheckError, "past the run"):
            energy.edge_figures(self.waves(1.5, 10.9), "w", "x", 1.2, 1e-15, 1e-9, "rise", (0.0, 0.0), thresholds)
        with self.assertRaisesRegex(CheckError, "never falls"):
            energy.edge_figures(self.waves(1.5, 12.0), "w", "x", 1.2, 1e-15, 1e-9, "fall", (0.0, 0.0), thresholds)
        waves = self.waves(1.5, 12.0)
        waves["v(x)"][-1] = 0.6
        with self.assertRaisesRegex(CheckError, "short of 0.66"):
            energy.edge_figures(waves, "w", "x", 1.2, 1e-15, 1e-9, "rise", (0.0, 0.0), thresholds)

    def test_limit_just_past(self):
        self.assertTrue(second.within(1.0999, 1.0, energy.TOLERANCE))
        self.assertFalse(second.within(1.1001, 1.0, energy.TOLERANCE))
        self.assertTrue(second.within(0.9001, 1.0, energy.TOLERANCE))
        self.assertFalse(second.within(0.8999, 1.0, energy.TOLERANCE))

    def test_internal_power(self):
        library = liberty.read(TYPICAL)
        y = liberty.pin(library.cell("fitswing_rxen_1"), "Y")
        group = energy.internal_power(y, "EN")
        self.assertAlmostEqual(library.table(group.only("fall_power")).at(0.2, 0.02), 0.002)
        with self.assertRaisesRegex(liberty.LibertyError, "0 internal_power groups from B"):
            energy.internal_power(y, "B")
        twice = liberty.parse('library (l) { cell (c) { pin (Y) { internal_power () { related_pin : "A"; } '
                              'internal_power () { related_pin : "A"; } } } }')
        with self.assertRaisesRegex(liberty.LibertyError, "2 internal_power groups"):
            energy.internal_power(liberty.pin(twice.cell("c"), "Y"), "A")

    def test_negative(self):
        library = liberty.read(TYPICAL)
        self.assertFalse(energy.negative(liberty.timing(liberty.pin(library.cell("fitswing_ddcd_4"), "X"), "A")))
        self.assertTrue(energy.negative(liberty.timing(liberty.pin(library.cell("fitswing_rxen_1"), "Y"), "EN")))
        odd = liberty.parse('library (l) { cell (c) { pin (Y) { timing () { related_pin : "A"; '
                            'timing_sense : non_unate; } } } }')
        with self.assertRaisesRegex(CheckError, "non_unate"):
            energy.negative(liberty.timing(liberty.pin(odd.cell("c"), "Y"), "A"))

    def test_corner_liberty(self):
        self.assertEqual(energy.corner_liberty("/x/lib/fitswing_ls_typ_1p20V_25C.lib", "slow_1p08V_125C"),
                         "/x/lib/fitswing_ls_slow_1p08V_125C.lib")

    def test_when(self):
        self.assertEqual(energy.when({"A": 1, "EN": 0}), "A&!EN")
        self.assertEqual(energy.when({"A": 0}), "!A")

    def test_deck(self):
        text, edge = energy.deck("fitswing_rxen_1", ["A", "EN", "Y", "VDD", "VSS"], "EN", "Y", {"A": 0.72}, 1.2,
                                 "fall", 0.031, 0.001)
        self.assertEqual(edge, 1.0)
        self.assertIn("vin en 0 pwl(0n 1.2 1n 1.2 1.031n 0)", text)
        self.assertIn("vside_a a 0 0.72", text)
        self.assertIn("xcell a en y vdd vss fitswing_rxen_1", text)
        self.assertIn("cload y 0 0.001p", text)
        self.assertIn("tran 0.002n 15.031n", text)
        self.assertIn("wrdata waves.txt v(en) v(y) i(vdd)", text)

    def test_plan(self):
        folder = temporary(self)
        options = argparse.Namespace(liberty=TYPICAL, netlists=OWN)
        arcs = [arc for arc in energy.ARCS if "typ_1p20V_25C" in arc[3]]
        runs, netlists = energy.plan(options, folder, "typ_1p20V_25C", arcs)
        self.assertEqual([run["cell"] for run in runs], ["fitswing_ddcd_4", "fitswing_rxen_1"])
        cells = ("fitswing_ddcd_4", "fitswing_rxen_1")
        self.assertEqual(netlists, [os.path.join(OWN, f"{cell}.spice") for cell in cells])
        ddcd, rxen = runs
        self.assertEqual((ddcd["slew"], ddcd["load"]), (0.02, 0.001))
        self.assertAlmostEqual(ddcd["listed"], 0.085)
        self.assertEqual(ddcd["edges"]["rise"][2:], ("rise", (0.45, 0.55)))
        self.assertEqual(rxen["edges"]["rise"][2], "fall")
        with open(rxen["states"]) as handle:
            states = handle.read()
        self.assertIn("* STATE 1: A&!EN", states)
        self.assertIn("vin_2_a a_2 0 0.72", states)
        self.assertIn("vin_2_en en_2 0 1.2", states)
        with open(rxen["edges"]["rise"][0]) as handle:
            self.assertIn("vside_a a 0 0.72", handle.read())

    def test_plan_needs_full_swing(self):
        options = argparse.Namespace(liberty=TYPICAL, netlists=OWN)
        arcs = [("fitswing_rxen_1", "A", "Y", ("typ_1p20V_25C",), {"EN": 1})]
        with self.assertRaisesRegex(CheckError, "full swing expected"):
            energy.plan(options, temporary(self), "typ_1p20V_25C", arcs)

    def test_main_missing_liberty(self):
        argv = ["--pending", case("pending_rows"), "--liberty", case("absent.lib"), "--out", "unused"]
        with contextlib.redirect_stderr(io.StringIO()) as said:
            self.assertEqual(second.main("energy.py", "test", "x.lib", energy.PREFIX, energy.measure, argv), 1)
        self.assertIn("cannot read", said.getvalue())


# RECEIVER ARCS FROM A

class ReceiverA(unittest.TestCase):
    def setUp(self):
        self.library = liberty.read(TYPICAL)

    def test_ramps(self):
        ramps = receiver_a.ramps(self.library, 6.0, "rise", (0.4, 0.6))
        self.assertAlmostEqual(ramps["ours"], 2.0, places=4)
        self.assertAlmostEqual(ramps["signoff"], 10.0, places=4)
        for levels in ((0.6, 0.4), (-0.1, 0.6), (0.4, 1.1)):
            with self.subTest(levels=levels):
                with self.assertRaisesRegex(CheckError, "levels"):
                    receiver_a.ramps(self.library, 6.0, "rise", levels)

    def test_agrees_just_past(self):
        self.assertTrue(receiver_a.agrees(1.0499, 1.0))
        self.assertFalse(receiver_a.agrees(1.0501, 1.0))
        self.assertTrue(receiver_a.agrees(0.9501, 1.0))
        self.assertFalse(receiver_a.agrees(0.9499, 1.0))
        self.assertTrue(receiver_a.agrees(0.0119, 0.010))
        self.assertFalse(receiver_a.agrees(0.0121, 0.010))
        self.assertTrue(receiver_a.agrees(0.0081, 0.010))
        self.assertFalse(receiver_a.agrees(0.0079, 0.010))

    def test_agrees_wider_allowance(self):
        # 2 ps is the wider allowance below 40 ps, 5 % above it
        self.assertTrue(receiver_a.agrees(0.0415, 0.0399))
        self.assertFalse(receiver_a.agrees(0.0420, 0.0399))
        self.assertTrue(receiver_a.agrees(0.0629, 0.060))
        self.assertFalse(receiver_a.agrees(0.0631, 0.060))

    def test_deck(self):
        ports = ["A", "EN", "Y", "VDD", "VSS"]
        text = receiver_a.deck(ports, 1.2, (0.4, 0.6), "rise", 2.0, 0.02, 0.5, 0.5, (0.45, 0.55))
        self.assertIn("vin a 0 pwl(0n 0.48 1n 0.48 3n 0.72)", text)
        self.assertIn("vside_en en 0 1.2", text)
        self.assertIn("xcell a en y vdd vss fitswing_rxen_1", text)
        self.assertIn("cload y 0 0.02p", text)
        self.assertIn("tran 0.002n 13n", text)
        self.assertIn("meas tran delay trig v(a) val=0.6 rise=1 td=1n targ v(y) val=0.6 fall=1 td=1n", text)
        self.assertIn("meas tran band trig v(y) val=0.66 fall=1 td=1n targ v(y) val=0.54 fall=1 td=1n", text)
        text = receiver_a.deck(ports, 1.08, (0.4, 0.6), "fall", 10.0, 0.02, 0.5, 0.5, (0.45, 0.55))
        self.assertIn("vin a 0 pwl(0n 0.648 1n 0.648 11n 0.432)", text)
        self.assertIn("meas tran band trig v(y) val=0.486 rise=1 td=1n targ v(y) val=0.594 rise=1 td=1n", text)
        with self.assertRaisesRegex(CheckError, "unconnected"):
            receiver_a.deck(["A", "Y", "VDD", "VSS", "B"], 1.2, (0.4, 0.6), "rise", 2.0, 0.02, 0.5, 0.5, (0.45, 0.55))

    def test_timing(self):
        found = {"d.sp": {"supply_v": 1.2, "out_start": 1.19, "out_end": 0.01, "delay": 8.2e-10, "band": 1.35e-10,
                          "complete": 1}}
        timing = receiver_a.timing(found, "d.sp", 1.2, "rise", 0.5, 1 / 6)
        self.assertAlmostEqual(timing["delay"], 0.82)
        self.assertAlmostEqual(timing["slew"], 0.81)
        with self.assertRaisesRegex(CheckError, "not a rise"):
            receiver_a.timing(found, "d.sp", 1.2, "fall", 0.5, 1 / 6)
        found["d.sp"]["band"] = -1e-12
        with self.assertRaisesRegex(CheckError, "between its slew thresholds"):
            receiver_a.timing(found, "d.sp", 1.2, "rise", 0.5, 1 / 6)
        del found["d.sp"]["band"]
        with self.assertRaisesRegex(CheckError, "no figure band"):
            receiver_a.timing(found, "d.sp", 1.2, "rise", 0.5, 1 / 6)

    def test_main_missing_netlist(self):
        argv = ["--pending", case("pending_rows"), "--liberty", TYPICAL, "--netlists", CASES, "--out", "unused"]
        with contextlib.redirect_stderr(io.StringIO()) as said:
            self.assertEqual(second.main("receiver_a.py", "test", "x.lib", receiver_a.PREFIX, receiver_a.measure,
                                         argv), 1)
        self.assertIn("no such netlist", said.getvalue())

    def test_main_missing_table(self):
        argv = ["--pending", case("pending_rows"), "--liberty", TYPICAL, "--netlists", OWN, "--tool", case("absent"),
                "--out", temporary(self)]
        with contextlib.redirect_stderr(io.StringIO()) as said:
            self.assertEqual(second.main("receiver_a.py", "test", "x.lib", receiver_a.PREFIX, receiver_a.measure,
                                         argv), 1)
        self.assertIn("0 rise_transition groups", said.getvalue())


if __name__ == "__main__":
    unittest.main()
