import os
import shutil
import sys
import tempfile
import unittest

import input_cap
import liberty
import receiver_window
import second
import source_energy
from second import CheckError

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.append(os.path.normpath(os.path.join(HERE, "..", "post")))
import support  # noqa: E402

CASES = os.path.normpath(os.path.join(HERE, "..", "cases", "characterise"))
OWN_TYPICAL = os.path.join(CASES, "own", "fitswing_ls_typ_1p20V_25C.lib")
NETLIST = os.path.join(CASES, "own", "fitswing_rxen_1.spice")
HEADER = 'library (l) {\n  capacitive_load_unit (1,pf);\n  nom_voltage : 1.2;\n'


def temporary(test):
    folder = tempfile.mkdtemp(prefix="bench_checks_")
    test.addCleanup(shutil.rmtree, folder)
    return folder


def fake_tool(test, body):
    """A stand-in for fitswing that runs body; its second argument is the deck."""
    folder = temporary(test)
    path = os.path.join(folder, "fitswing")
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, 0o755)
    return path, folder


def run_fake(test, body):
    tool, folder = fake_tool(test, body)
    return source_energy.bench(tool, source_energy.LINK, source_energy.LINK_POST, [NETLIST], {"line_um": -1},
                               os.path.join(folder, "runs"))


# SOURCE ENERGY

class SourceEnergy(unittest.TestCase):
    HAND = 0.041916

    def test_limit_just_past(self):
        self.assertFalse(source_energy.agrees(self.HAND * 1.051, self.HAND))
        self.assertFalse(source_energy.agrees(self.HAND * 0.949, self.HAND))
        self.assertTrue(source_energy.agrees(self.HAND * 1.049, self.HAND))
        self.assertTrue(source_energy.agrees(self.HAND * 0.951, self.HAND))

    def test_hand_energy(self):
        # 250 fF at 1.2 V, two rising edges over 18 bits: 40 fJ a bit
        self.assertAlmostEqual(source_energy.hand_energy(250e-15, 1.2, 2, 18, 0.0019), 0.0419)
        self.assertAlmostEqual(source_energy.hand_energy(0.0, 1.2, 2, 18, 0.0019), 0.0019)
        with self.assertRaisesRegex(CheckError, "0 bits"):
            source_energy.hand_energy(250e-15, 1.2, 2, 0, 0.0019)

    def test_figure_read(self):
        found = run_fake(self, 'echo "$2: complete = 1"\necho "$2: energy_source_bit_pj = 0.042"')
        self.assertEqual(second.figure(found, source_energy.LINK, source_energy.FIGURE), 0.042)

    def test_missing_figure(self):
        found = run_fake(self, 'echo "$2: complete = 1"\necho "$2: energy_bit_pj = 0.2"')
        with self.assertRaisesRegex(CheckError, "no figure energy_source_bit_pj"):
            second.figure(found, source_energy.LINK, source_energy.FIGURE)

    def test_garbled_figure(self):
        with self.assertRaisesRegex(CheckError, "garbled figure"):
            run_fake(self, 'echo "$2: complete = 1"\necho "$2: energy_source_bit_pj = 0.04x"')
        with self.assertRaisesRegex(CheckError, "unparsed line"):
            run_fake(self, 'echo "$2: complete = 1"\necho "energy_source_bit_pj = 0.04"')
        with self.assertRaisesRegex(CheckError, "no 'complete = 1'"):
            run_fake(self, 'echo "$2: energy_source_bit_pj = 0.04"')

    def test_void_run(self):
        body = 'echo "$2: void run: ngspice exited with status 1" >&2\necho "second line" >&2\nexit 1'
        with self.assertRaisesRegex(CheckError, r"exited with 1: .*void run: ngspice exited with status 1; second"):
            run_fake(self, body)

    def test_command(self):
        tool, folder = fake_tool(self, 'printf "%s\\n" "$@" > "$(dirname "$0")/arguments"\necho "$2: complete = 1"')
        out = os.path.join(folder, "runs")
        source_energy.bench(tool, source_energy.LINK, source_energy.LINK_POST, [NETLIST], {"line_um": -1}, out)
        with open(os.path.join(folder, "arguments")) as handle:
            arguments = handle.read().splitlines()
        self.assertEqual(arguments, ["sim", source_energy.LINK, "--corner", "typ_1p20V_25C", "--post",
                                     "python3 benches/post/link.py", "--jobs", "1", "--out", out,
                                     "--set", "line_um=-1", "--netlist", NETLIST])

    def test_missing_tool_or_file(self):
        folder = temporary(self)
        with self.assertRaisesRegex(CheckError, "no such tool"):
            source_energy.bench(os.path.join(folder, "fitswing"), source_energy.LINK, "true", [], {}, folder)
        tool, _ = fake_tool(self, "exit 0")
        with self.assertRaisesRegex(CheckError, "absent.spice: no such file"):
            source_energy.bench(tool, source_energy.LINK, "true", [os.path.join(folder, "absent.spice")], {}, folder)

    def tran(self):
        """The link bench's vectors over 41 bits of 10 ns, with A's edges at the bit starts: up at 3, 23 and
        25, down at 4, 24 and 33."""
        bit = 10e-9
        time, levels = [0.0], [0.0]
        for start, level in ((3, 1.2), (4, 0.0), (23, 1.2), (24, 0.0), (25, 1.2), (33, 0.0)):
            time += [start * bit, start * bit + 0.1e-9]
            levels += [levels[-1], level]
        time.append(41 * bit)
        levels.append(levels[-1])
        constant = {"v(vdd)": 1.2, "v(p_bit)": bit, "v(p_prefix)": 5, "v(p_pattern)": 18, "v(p_line)": -1}
        table = {"time": time, "v(a)": levels}
        table.update({name: [value] * len(time) for name, value in constant.items()})
        return table

    def test_cycle(self):
        table = self.tran()
        measured = source_energy.cycle(table, "tran")
        self.assertEqual(measured, {"vdd": 1.2, "line_um": -1, "bits": 18, "rising": 2, "falling": 2})
        source_energy.check_cycle(measured, "tran")
        del table["v(a)"]
        with self.assertRaisesRegex(CheckError, r"tran: .*no vector v\(a\)"):
            source_energy.cycle(table, "tran")

    def test_cycle_refused(self):
        measured = {"vdd": 1.2, "line_um": -1, "bits": 18, "rising": 2, "falling": 2}
        for change, message in (({"vdd": 1.08}, "ran at 1.08 V"), ({"line_um": 0}, "line_um = 0"),
                                ({"rising": 0}, "0 rising edges")):
            with self.subTest(change=change):
                with self.assertRaisesRegex(CheckError, message):
                    source_energy.check_cycle({**measured, **change}, "tran")

    def test_raw_table(self):
        folder = temporary(self)
        os.makedirs(os.path.join(folder, "link", "worker2"))
        path = os.path.join(folder, "link", "worker2", "link_tran.raw")
        support.write_raw(path, {"time": [0.0, 1e-9], "v(a)": [0.0, 1.2]})
        self.assertEqual(source_energy.raw_table(folder, "/benches/link.sp", "link_tran.raw")["v(a)"], [0.0, 1.2])
        with self.assertRaisesRegex(CheckError, "0 files link_dc.raw"):
            source_energy.raw_table(folder, "link.sp", "link_dc.raw")
        with open(path, "wb") as handle:
            handle.write(b"Title: cut short\n")
        with self.assertRaisesRegex(CheckError, "no 'Binary:' section"):
            source_energy.raw_table(folder, "link.sp", "link_tran.raw")


# INPUT CAPACITANCE

class InputCapacitance(unittest.TestCase):
    def library(self, body):
        path = os.path.join(temporary(self), "typical.lib")
        with open(path, "w") as handle:
            handle.write(HEADER + body + "}\n")
        return path

    def test_limit_just_past(self):
        self.assertFalse(input_cap.agrees(115.1, 100.0))
        self.assertFalse(input_cap.agrees(84.9, 100.0))
        self.assertTrue(input_cap.agrees(114.9, 100.0))
        self.assertTrue(input_cap.agrees(85.1, 100.0))

    def test_factor_of_two(self):
        self.assertFalse(input_cap.agrees(200.0, 100.0))
        self.assertFalse(input_cap.agrees(50.0, 100.0))

    def test_listed(self):
        self.assertAlmostEqual(input_cap.listed_ff(OWN_TYPICAL), 240.0)

    def test_missing_pin(self):
        path = self.library("  cell (fitswing_ddcd_4) {\n    pin (X) { direction : output; }\n  }\n")
        with self.assertRaisesRegex(liberty.LibertyError, "no pin A"):
            input_cap.listed_ff(path)
        path = self.library("  cell (fitswing_ddcd_4) {\n    pin (A) { direction : input; }\n  }\n")
        with self.assertRaisesRegex(liberty.LibertyError, "no attribute capacitance"):
            input_cap.listed_ff(path)
        path = self.library("  cell (fitswing_ddcd_4) {\n    pin (A) { capacitance : 0.2x; }\n  }\n")
        with self.assertRaisesRegex(liberty.LibertyError, "'0.2x' is not a number"):
            input_cap.listed_ff(path)
        path = self.library("  cell (other) {\n    pin (A) { capacitance : 0.2; }\n  }\n")
        with self.assertRaisesRegex(liberty.LibertyError, "no cell fitswing_ddcd_4"):
            input_cap.listed_ff(path)

    def test_garbled_liberty(self):
        with self.assertRaises(liberty.LibertyError):
            input_cap.listed_ff(os.path.join(CASES, "garbled.lib"))
        with self.assertRaisesRegex(liberty.LibertyError, "cannot read"):
            input_cap.listed_ff(os.path.join(CASES, "absent.lib"))

    def test_units(self):
        with self.assertRaisesRegex(CheckError, "capacitive_load_unit is 1,ff"):
            input_cap.listed_ff(os.path.join(CASES, "units.lib"))

    def test_missing_a_cap(self):
        found = second.figures("input.sp: complete = 1\ninput.sp: q_rise = -3e-13\n", ["input.sp"])
        with self.assertRaisesRegex(CheckError, "no figure a_cap_ff"):
            second.figure(found, "input.sp", input_cap.FIGURE)
        with self.assertRaisesRegex(CheckError, "garbled figure"):
            second.figures("input.sp: complete = 1\ninput.sp: a_cap_ff = 2.5e2x\n", ["input.sp"])


# RECEIVER WINDOW

class ReceiverWindow(unittest.TestCase):
    RX = {"VIL": 0.595634, "VIH": 0.597865, "VIH - VIL": 0.002231}

    def points(self, vil, vih):
        return {"VIL": vil, "VIH": vih, "VIH - VIL": vih - vil}

    def verdicts(self, link):
        return {name: passed for name, _, _, _, passed in receiver_window.comparisons(link, self.RX)}

    def test_same(self):
        self.assertEqual(self.verdicts(dict(self.RX)), {"VIH - VIL": True, "VIL": True, "VIH": True})

    def test_within_the_limits(self):
        link = self.points(self.RX["VIL"] + 0.00019, self.RX["VIH"] - 0.00019)
        self.assertEqual(self.verdicts(link), {"VIH - VIL": True, "VIL": True, "VIH": True})
        link = self.points(self.RX["VIL"] - 0.00019, self.RX["VIH"] + 0.00019)
        self.assertEqual(self.verdicts(link), {"VIH - VIL": True, "VIL": True, "VIH": True})

    def test_points_just_past(self):
        link = self.points(self.RX["VIL"] + 0.00021, self.RX["VIH"] + 0.00021)
        self.assertEqual(self.verdicts(link), {"VIH - VIL": True, "VIL": False, "VIH": False})
        link = self.points(self.RX["VIL"] - 0.00021, self.RX["VIH"] - 0.00021)
        self.assertEqual(self.verdicts(link), {"VIH - VIL": True, "VIL": False, "VIH": False})

    def test_window_just_past(self):
        link = self.points(self.RX["VIL"] - 0.0002, self.RX["VIH"] + 0.00021)
        self.assertFalse(self.verdicts(link)["VIH - VIL"])
        link = self.points(self.RX["VIL"] + 0.0002, self.RX["VIH"] - 0.00021)
        self.assertFalse(self.verdicts(link)["VIH - VIL"])
        link = self.points(self.RX["VIL"] - 0.00019, self.RX["VIH"] + 0.0002)
        self.assertTrue(self.verdicts(link)["VIH - VIL"])

    def test_swapped(self):
        link = self.points(self.RX["VIH"], self.RX["VIL"])
        self.assertEqual(self.verdicts(link), {"VIH - VIL": False, "VIL": False, "VIH": False})

    def test_factor_of_two(self):
        middle = (self.RX["VIL"] + self.RX["VIH"]) / 2
        for factor in (2.0, 0.5):
            with self.subTest(factor=factor):
                half = factor * self.RX["VIH - VIL"] / 2
                self.assertFalse(self.verdicts(self.points(middle - half, middle + half))["VIH - VIL"])

    def test_narrow_window_refused(self):
        receiver = self.points(0.6, 0.60079)
        with self.assertRaisesRegex(CheckError, "too narrow"):
            receiver_window.comparisons(dict(receiver), receiver)
        receiver = self.points(self.RX["VIH"], self.RX["VIL"])
        with self.assertRaisesRegex(CheckError, "too narrow"):
            receiver_window.comparisons(dict(self.RX), receiver)
        receiver = self.points(0.6, 0.60081)
        self.assertEqual(len(receiver_window.comparisons(dict(receiver), receiver)), 3)

    def test_readings(self):
        found = second.figures("rx.sp: complete = 1\nrx.sp: vil_v = 0.52\nrx.sp: vih_v = 0.67\n", ["rx.sp"])
        self.assertAlmostEqual(receiver_window.readings(found, "rx.sp")["VIH - VIL"], 0.15)

    def test_missing_or_garbled_reading(self):
        found = second.figures("rx.sp: complete = 1\nrx.sp: vil_v = 0.52\n", ["rx.sp"])
        with self.assertRaisesRegex(CheckError, "no figure vih_v"):
            receiver_window.readings(found, "rx.sp")
        with self.assertRaisesRegex(CheckError, "garbled figure"):
            second.figures("rx.sp: complete = 1\nrx.sp: vil_v = 0,52\n", ["rx.sp"])

    def test_sweep_step(self):
        self.assertAlmostEqual(receiver_window.sweep_step({"v(sweep)": [0.0, 0.002, 0.004]}, "dc"), 0.002)
        self.assertAlmostEqual(receiver_window.sweep_step({"v(sweep)": [0.0, 0.001, 0.004]}, "dc"), 0.003)
        with self.assertRaisesRegex(CheckError, "no sweep"):
            receiver_window.sweep_step({"v(ysweep)": [0.0, 1.2]}, "dc")


if __name__ == "__main__":
    unittest.main()
