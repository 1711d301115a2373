import os
import shutil
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

import rawfile  # noqa: E402
import rx  # noqa: E402
from support import PostScriptRefusals, printed, run_bench, run_post, write_raw  # noqa: E402
from waves import MeasureError  # noqa: E402

POST = os.path.join(ROOT, "benches", "post", "rx.py")
IDLE_MAX_UA = 0.1
STEP = 0.001
BENCH_STEP = 0.00025
VDD = 1.2
VIL = 0.50
VIH = 0.70
TRIP = 0.60


# SYNTHETIC RECEIVER

def transfer_curve(sweep):
    """Inverting curve of gain -0.2 below VIL and above VIH and -5 between, through (TRIP, TRIP)."""
    output = []
    for volts in sweep:
        if volts < VIL:
            value = TRIP + 5 * (TRIP - VIL) + 0.2 * (VIL - volts)
        elif volts <= VIH:
            value = TRIP - 5 * (volts - TRIP)
        else:
            value = TRIP - 5 * (VIH - TRIP) - 0.2 * (volts - VIH)
        output.append(min(VDD, max(0.0, value)))
    return output


def crowbar_curve(sweep, peak):
    """Supply current of the swept copy: a triangle 0.4 V wide at its base with its peak at TRIP."""
    return [peak * max(0.0, 1 - abs(volts - TRIP) / 0.2) for volts in sweep]


def synthetic_table(idle=(-20e-12, -30e-12, -25e-12), crowbar=-11e-6):
    sweep = [index * STEP for index in range(round(VDD / STEP) + 1)]
    points = len(sweep)
    return {
        "v(v-sweep)": sweep,
        "v(sweep)": sweep,
        "v(ysweep)": transfer_curve(sweep),
        "v(half)": [VDD / 2] * points,
        "v(vdd)": [VDD] * points,
        "i(vsweep_dd)": crowbar_curve(sweep, crowbar),
        "i(vidle_low)": [idle[0]] * points,
        "i(vidle_half)": [idle[1]] * points,
        "i(vidle_high)": [idle[2]] * points,
    }


# KNOWN ANSWERS

class KnownAnswers(unittest.TestCase):
    def test_enabled_figures(self):
        figures = rx.rx_figures(synthetic_table())
        self.assertAlmostEqual(figures["trip_v"], TRIP, places=12)
        # The slope passes -1 between the middles of the steps on either side of a bend.
        self.assertAlmostEqual(figures["vil_v"], VIL, delta=STEP)
        self.assertAlmostEqual(figures["vih_v"], VIH, delta=STEP)
        self.assertAlmostEqual(figures["crowbar_ua"], 11.0, places=9)

    def test_idle_current(self):
        figures = rx.rx_figures(synthetic_table(idle=(-20e-12, -30e-12, -25e-12)))
        self.assertAlmostEqual(figures["idle_ua"], 30e-6, places=12)

    def test_currents_as_magnitudes(self):
        figures = rx.rx_figures(synthetic_table(idle=(5e-12, 40e-12, -25e-12), crowbar=11e-6))
        self.assertAlmostEqual(figures["idle_ua"], 40e-6, places=12)
        self.assertAlmostEqual(figures["crowbar_ua"], 11.0, places=9)


# IDLE BOUND

class IdleBound(unittest.TestCase):
    def test_just_inside(self):
        figures = rx.rx_figures(synthetic_table(idle=(-10e-9, -99e-9, -50e-9)))
        self.assertLessEqual(figures["idle_ua"], IDLE_MAX_UA)
        self.assertAlmostEqual(figures["idle_ua"], 0.099, places=9)

    def test_just_outside(self):
        figures = rx.rx_figures(synthetic_table(idle=(-10e-9, -101e-9, -50e-9)))
        self.assertGreater(figures["idle_ua"], IDLE_MAX_UA)
        self.assertAlmostEqual(figures["idle_ua"], 0.101, places=9)


# WORST OF THREE

class WorstOfThree(unittest.TestCase):
    def test_largest_in_each_place(self):
        for idle in ((-101e-9, -10e-9, -50e-9), (-10e-9, -101e-9, -50e-9), (-10e-9, -50e-9, -101e-9)):
            with self.subTest(idle=idle):
                figures = rx.rx_figures(synthetic_table(idle=idle))
                self.assertAlmostEqual(figures["idle_ua"], 0.101, places=9)

    def test_largest_first_and_last(self):
        self.assertEqual(rx.worst_magnitude([-3e-9, -1e-9, -2e-9]), 3e-9)
        self.assertEqual(rx.worst_magnitude([-2e-9, -1e-9, -3e-9]), 3e-9)

    def test_nothing_to_take(self):
        with self.assertRaises(MeasureError):
            rx.worst_magnitude([])


# REFUSALS

class Refusals(unittest.TestCase):
    def test_sweep_short_of_supply(self):
        table = synthetic_table()
        table["v(vdd)"] = [1.32] * len(table["v(vdd)"])
        table["v(half)"] = [0.66] * len(table["v(half)"])
        with self.assertRaisesRegex(MeasureError, "sweep ends"):
            rx.rx_figures(table)

    def test_half_supply_input_elsewhere(self):
        table = synthetic_table()
        table["v(half)"] = [0.5] * len(table["v(half)"])
        with self.assertRaisesRegex(MeasureError, "half-supply"):
            rx.rx_figures(table)

    def test_flat_transfer_curve(self):
        table = synthetic_table()
        table["v(ysweep)"] = [VDD] * len(table["v(ysweep)"])
        with self.assertRaises(MeasureError):
            rx.rx_figures(table)

    def test_trip_point_off_the_curve(self):
        # gain -5 between VIL and VIH, but the output stops 10 mV above half the supply
        table = synthetic_table()
        table["v(ysweep)"] = [max(VDD / 2 + 0.01, value) for value in table["v(ysweep)"]]
        with self.assertRaisesRegex(MeasureError, "half the supply"):
            rx.rx_figures(table)

    def test_crowbar_read_at_the_trip_point(self):
        # the curve moved 20 mV down: the trip point and the current's reading follow it
        table = synthetic_table()
        table["v(ysweep)"] = [value - 0.1 for value in table["v(ysweep)"]]
        figures = rx.rx_figures(table)
        self.assertAlmostEqual(figures["trip_v"], TRIP - 0.02, places=9)
        self.assertAlmostEqual(figures["crowbar_ua"], 11.0 * (1 - 0.02 / 0.2), places=6)

    def test_idle_current_not_finite(self):
        table = synthetic_table()
        table["i(vidle_half)"] = [float("nan")] * len(table["i(vidle_half)"])
        with self.assertRaisesRegex(MeasureError, "not finite"):
            rx.rx_figures(table)


# POST SCRIPT

class PostScript(PostScriptRefusals, unittest.TestCase):
    SCRIPT = POST
    RAW_FILE = rx.DC_FILE
    MISSING = ("i(vidle_half)", "i(vsweep_dd)", "v(ysweep)")
    table = staticmethod(synthetic_table)

    def truncations(self, size):
        return (size - 8, size // 2, 40)

    def test_figures_printed(self):
        write_raw(self.path, synthetic_table())
        done = run_post(POST, self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        self.assertEqual(set(figures), {"trip_v", "vil_v", "vih_v", "crowbar_ua", "idle_ua", "complete"})
        self.assertEqual(figures["complete"], 1)
        self.assertAlmostEqual(figures["idle_ua"], 30e-6, places=10)


# REAL RUN

class TypicalRun(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = run_bench("rx", "rx_tt")
        cls.addClassCleanup(shutil.rmtree, cls.folder)

    def test_post_script(self):
        done = run_post(POST, self.folder)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = printed(done.stdout)
        self.assertEqual(figures["complete"], 1)
        self.assertLess(figures["vil_v"], figures["trip_v"])
        self.assertLess(figures["trip_v"], figures["vih_v"])
        self.assertLess(figures["idle_ua"], IDLE_MAX_UA)
        self.assertGreater(figures["idle_ua"], 0)
        self.assertGreater(figures["crowbar_ua"], 1)

    def test_sweep_reaches_supply(self):
        table = rawfile.read(os.path.join(self.folder, rx.DC_FILE))
        self.assertAlmostEqual(table["v(sweep)"][-1], VDD, delta=1e-6)
        self.assertAlmostEqual(table["v(sweep)"][1] - table["v(sweep)"][0], BENCH_STEP, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
