import os
import re
import shutil
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import rawfile  # noqa: E402
import run_deck  # noqa: E402
import thresholds  # noqa: E402
from support import PostScriptRefusals, printed, run_bench, run_post, write_raw  # noqa: E402
from waves import MeasureError  # noqa: E402

POST = os.path.join(ROOT, "benches", "post", "thresholds.py")
AGREEMENT_V = 0.080
STEP = 0.001
VDD = 1.2
VDS = 0.05
SWING = 0.09


# SYNTHETIC DEVICES

def sweep():
    return [index * STEP for index in range(round(VDD / STEP) + 1)]


def device(gate, threshold, start, peak, curvature, sign):
    """Drain current of a made-up device: 100 nA at threshold in weak inversion, a square law from
    start, and the highest transconductance at peak, where the curve bends over."""
    weak_end = 100e-9 * 10 ** ((start - threshold) / SWING)
    span = peak - start
    current = []
    for volts in gate:
        if volts <= start:
            value = 100e-9 * 10 ** ((volts - threshold) / SWING)
        elif volts <= peak:
            value = weak_end + curvature * (volts - start) ** 2
        else:
            beyond = volts - peak
            value = weak_end + curvature * span ** 2 + 2 * curvature * span * beyond - curvature * beyond ** 2
        current.append(sign * value)
    return current


def tangent_threshold(threshold, start, peak, curvature):
    weak_end = 100e-9 * 10 ** ((start - threshold) / SWING)
    span = peak - start
    return peak - (weak_end + curvature * span ** 2) / (2 * curvature * span) - VDS / 2


NMOS = dict(threshold=0.37, start=0.45, peak=0.85, curvature=150e-6)
PMOS = dict(threshold=0.35, start=0.40, peak=0.80, curvature=60e-6)


def synthetic_table():
    gate = sweep()
    return {
        "v(v-sweep)": gate,
        "v(sweep)": gate,
        "i(vnmos_drain)": device(gate, sign=-1, **NMOS),
        "i(vpmos_drain)": device(gate, sign=1, **PMOS),
        "v(p_vds)": [VDS] * len(gate),
        "v(vdd)": [VDD] * len(gate),
    }


# KNOWN ANSWERS

class KnownAnswers(unittest.TestCase):
    def test_constant_current_thresholds(self):
        table = synthetic_table()
        figures = thresholds.figures_of(table)
        self.assertAlmostEqual(figures["vtn_v"], NMOS["threshold"], delta=1e-4)
        self.assertAlmostEqual(figures["vtp_v"], PMOS["threshold"], delta=1e-4)

    def test_extrapolated_thresholds(self):
        table = synthetic_table()
        figures = thresholds.figures_of(table)
        # The central difference at the peak is low by half a step's curvature: a quarter step here.
        self.assertAlmostEqual(figures["vtn_gm_v"], tangent_threshold(**NMOS), delta=STEP)
        self.assertAlmostEqual(figures["vtp_gm_v"], tangent_threshold(**PMOS), delta=STEP)

    def test_straight_line_above_threshold(self):
        gate = [0.1 * index for index in range(13)]
        current = [0.0, 0.0, 0.0, 0.0, 1e-6, 3e-6, 7e-6, 11e-6, 14e-6, 16e-6, 17e-6, 17.5e-6, 17.8e-6]
        # Steepest at 0.6 V, 40 uA/V through 7 uA: the tangent meets zero at 0.425 V.
        self.assertAlmostEqual(thresholds.extrapolated_threshold(gate, current, 0.1), 0.375, places=9)

    def test_half_drain_voltage_taken_off(self):
        gate = sweep()
        current = device(gate, sign=-1, **NMOS)
        difference = (thresholds.extrapolated_threshold(gate, current, 0.0)
                      - thresholds.extrapolated_threshold(gate, current, 0.1))
        self.assertAlmostEqual(difference, 0.05, places=9)


# REFUSALS

class Refusals(unittest.TestCase):
    def test_peak_at_end_of_sweep(self):
        gate = sweep()
        current = [-(volts ** 2) * 1e-4 for volts in gate]
        with self.assertRaisesRegex(MeasureError, "end of the sweep"):
            thresholds.extrapolated_threshold(gate, current, VDS)

    def test_current_that_never_rises(self):
        gate = sweep()
        with self.assertRaises(MeasureError):
            thresholds.extrapolated_threshold(gate, [0.0] * len(gate), VDS)

    def test_falling_sweep(self):
        gate = list(reversed(sweep()))
        with self.assertRaises(MeasureError):
            thresholds.extrapolated_threshold(gate, device(sweep(), sign=-1, **NMOS), VDS)

    def test_current_not_finite(self):
        gate = sweep()
        current = device(gate, sign=-1, **NMOS)
        current[900] = float("nan")
        with self.assertRaisesRegex(MeasureError, "not finite"):
            thresholds.extrapolated_threshold(gate, current, VDS)

    def test_supply_not_finite(self):
        table = synthetic_table()
        table["v(vdd)"] = [float("nan")] * len(table["v(vdd)"])
        with self.assertRaisesRegex(MeasureError, "not finite"):
            thresholds.figures_of(table)

    def test_too_few_points(self):
        with self.assertRaises(MeasureError):
            thresholds.extrapolated_threshold([0.0, 1.0], [0.0, 1e-6], VDS)

    def test_sweep_short_of_supply(self):
        table = synthetic_table()
        table["v(vdd)"] = [1.32] * len(table["v(vdd)"])
        with self.assertRaisesRegex(MeasureError, "sweep ends"):
            thresholds.figures_of(table)

    def test_drain_voltage_outside_supply(self):
        table = synthetic_table()
        table["v(p_vds)"] = [0.0] * len(table["v(p_vds)"])
        with self.assertRaises(MeasureError):
            thresholds.figures_of(table)

    def test_current_never_reaches_threshold(self):
        table = synthetic_table()
        table["i(vpmos_drain)"] = [value * 1e-3 for value in table["i(vpmos_drain)"]]
        with self.assertRaises(MeasureError):
            thresholds.figures_of(table)


# SWAPPED DEVICES

class SwappedDevices(unittest.TestCase):
    def test_pmos_current_fed_as_nmos(self):
        table = synthetic_table()
        table["i(vnmos_drain)"] = table["i(vpmos_drain)"]
        with self.assertRaisesRegex(MeasureError, "wrong way"):
            thresholds.figures_of(table)

    def test_pmos_current_fed_as_nmos_with_its_sign(self):
        table = synthetic_table()
        table["i(vnmos_drain)"] = [-value for value in table["i(vpmos_drain)"]]
        with self.assertRaisesRegex(MeasureError, "swapped"):
            thresholds.figures_of(table)

    def test_both_currents_exchanged(self):
        table = synthetic_table()
        nmos, pmos = table["i(vnmos_drain)"], table["i(vpmos_drain)"]
        table["i(vnmos_drain)"] = [-value for value in pmos]
        table["i(vpmos_drain)"] = [-value for value in nmos]
        with self.assertRaisesRegex(MeasureError, "swapped"):
            thresholds.figures_of(table)


# POST SCRIPT

class PostScript(PostScriptRefusals, unittest.TestCase):
    SCRIPT = POST
    RAW_FILE = thresholds.DC_FILE
    MISSING = ("i(vpmos_drain)",)
    table = staticmethod(synthetic_table)

    def truncations(self, size):
        return (size - 100,)

    def test_figures_printed(self):
        write_raw(self.path, synthetic_table())
        done = run_post(POST, self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        self.assertEqual(set(figures), {"vtn_v", "vtp_v", "vtn_gm_v", "vtp_gm_v", "complete"})
        self.assertEqual(figures["complete"], 1)
        self.assertAlmostEqual(figures["vtn_v"], NMOS["threshold"], delta=1e-4)
        self.assertAlmostEqual(figures["vtp_gm_v"], tangent_threshold(**PMOS), delta=STEP)

    def test_text_raw_file(self):
        with open(self.path, "w") as handle:
            handle.write("Title: text\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\tv(sweep)\tvoltage\n"
                         "Values:\n0\t0\n1\t1\n")
        self.assertRefused(run_post(POST, self.folder))

    def test_no_folder(self):
        done = run_post(POST)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


# REAL RUN

class TypicalRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = run_bench("thresholds", "thresholds_tt")
        cls.addClassCleanup(shutil.rmtree, cls.folder)
        cls.log = run_deck.log_text(cls.folder)
        cls.table = rawfile.read(os.path.join(cls.folder, thresholds.DC_FILE))

    # Listed miss (signoff/pending, tests:thresholds_gm_agreement): the tangent method reads the
    # threshold where the current is 10 to 40 times larger, 116 to 199 mV above the 100 nA value.
    @unittest.expectedFailure
    def test_methods_agree(self):
        figures = thresholds.figures_of(self.table)
        for kind in ("vtn", "vtp"):
            with self.subTest(kind=kind):
                gap = abs(figures[f"{kind}_v"] - figures[f"{kind}_gm_v"])
                self.assertLessEqual(gap, AGREEMENT_V, f"{kind}: 100 nA gives {figures[f'{kind}_v']:.4f} V, "
                                                       f"the tangent {figures[f'{kind}_gm_v']:.4f} V")

    def test_ngspice_reading_agrees(self):
        figures = thresholds.figures_of(self.table)
        log = self.log
        for kind in ("vtn", "vtp"):
            with self.subTest(kind=kind):
                match = re.search(rf"^{kind}_sim_v\s*=\s*(\S+)", log, re.MULTILINE)
                self.assertIsNotNone(match, f"ngspice printed no {kind}_sim_v")
                self.assertAlmostEqual(figures[f"{kind}_v"], float(match.group(1)), delta=0.002)

    def test_post_script(self):
        done = run_post(POST, self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        self.assertEqual(figures["complete"], 1)
        for name in ("vtn_v", "vtp_v", "vtn_gm_v", "vtp_gm_v"):
            with self.subTest(name=name):
                self.assertTrue(0.1 < figures[name] < 0.8, f"{name} = {figures[name]}")

    def test_pmos_current_fed_as_nmos(self):
        table = dict(self.table)
        table["i(vnmos_drain)"] = table["i(vpmos_drain)"]
        with self.assertRaises(MeasureError):
            thresholds.figures_of(table)
        table["i(vnmos_drain)"] = [-value for value in table["i(vpmos_drain)"]]
        with self.assertRaisesRegex(MeasureError, "swapped"):
            thresholds.figures_of(table)


if __name__ == "__main__":
    unittest.main()
