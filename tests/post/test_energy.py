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
from support import printed, run_bench, run_post  # noqa: E402
from waves import integral  # noqa: E402

TOLERANCE = 0.05
VDD = 1.2
LINE_C = 1e-12


def within(measured, expected, tolerance=TOLERANCE):
    """Whether measured lies within tolerance of expected, as a fraction of expected."""
    return abs(measured - expected) <= tolerance * abs(expected)


def supply_energy(table, voltage, current):
    """Energy that a supply source delivers: ngspice counts its current into the + terminal."""
    time = table["time"]
    power = [-volts * amps for volts, amps in zip(table[voltage], table[current])]
    return integral(time, power, time[0], time[-1])


# COMPARISON

class Comparison(unittest.TestCase):
    def test_just_inside(self):
        for measured in (1.049, 0.951):
            with self.subTest(measured=measured):
                self.assertTrue(within(measured * 3.2e-12, 3.2e-12))

    def test_just_outside(self):
        for measured in (1.051, 0.949):
            with self.subTest(measured=measured):
                self.assertFalse(within(measured * 3.2e-12, 3.2e-12))

    def test_negative_expected(self):
        self.assertTrue(within(-1.049, -1.0))
        self.assertFalse(within(-1.051, -1.0))
        self.assertFalse(within(1.0, -1.0))


# PASSIVE LINE

class PassiveLine(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = run_deck.run("energy_passive.sp")
        cls.table = rawfile.read(os.path.join(cls.folder, "energy_passive.raw"))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_line_settled_part_way(self):
        level = self.table["v(far)"][-1]
        for node in ("v(near)", "v(n1)", "v(n2)"):
            with self.subTest(node=node):
                self.assertAlmostEqual(self.table[node][-1], level, delta=1e-3)
        self.assertTrue(0.2 * VDD < level < 0.8 * VDD, f"the line settled at {level:g} V")

    def test_supply_energy(self):
        # Hand calculation: the supply delivers the line's charge C dV at VDD.
        level = self.table["v(far)"][-1]
        expected = LINE_C * VDD * level
        measured = supply_energy(self.table, "v(supply)", "i(vsupply)")
        self.assertTrue(within(measured, expected), f"{measured:.4g} J against {expected:.4g} J")

    def test_measurement_moved_past_the_tolerance(self):
        level = self.table["v(far)"][-1]
        expected = LINE_C * VDD * level
        measured = supply_energy(self.table, "v(supply)", "i(vsupply)")
        for factor, meets in ((1.049, True), (0.951, True), (1.051, False), (0.949, False)):
            with self.subTest(factor=factor):
                self.assertEqual(within(factor * measured, expected), meets)


# RECEIVER

class Receiver(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = run_deck.run("energy_receiver.sp", kit=True)
        cls.table = rawfile.read(os.path.join(cls.folder, "energy_receiver.raw"))
        found = re.search(r"^i\(vrx\) = (\S+)", run_deck.log_text(cls.folder), re.MULTILINE)
        cls.operating_current = float(found.group(1)) if found else None

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_crowbar_current_flows(self):
        # With A at half the supply both the PMOS and the NMOS stack conduct.
        self.assertIsNotNone(self.operating_current, "the log holds no i(vrx) from the operating point")
        self.assertLess(self.operating_current, -1e-6)

    def test_supply_energy(self):
        time = self.table["time"]
        expected = -self.operating_current * VDD * (time[-1] - time[0])
        measured = supply_energy(self.table, "v(vrx)", "i(vrx)")
        self.assertTrue(within(measured, expected), f"{measured:.4g} J against {expected:.4g} J")


# DDCD LINK

SECOND_READINGS = """
meas tran peak_sim_a min i(vdrv1) from=50n to=410n
meas tran peak_back_sim_a max i(vdrv1) from=50n to=410n
meas tran charge_sim_c integ i(vdrv1) from=230n to=410n
"""


class DriverLink(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = run_bench("link", "link_tt", SECOND_READINGS)
        cls.log = run_deck.log_text(cls.folder)
        done = run_post(os.path.join(ROOT, "benches", "post", "link.py"), cls.folder)
        if done.returncode != 0:
            raise AssertionError(f"link.py failed: {done.stderr}")
        cls.figures = printed(done.stdout)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def reading(self, name):
        found = re.search(rf"^{name}\s*=\s*(\S+)", self.log, re.MULTILINE)
        self.assertIsNotNone(found, f"ngspice printed no {name}")
        return float(found.group(1))

    # Listed miss (signoff/pending, tests:ddcd_equation_1): equation 1 counts the line alone, while
    # the driver also charges its own gates, GN and GP of M1 and M8 above all.
    @unittest.expectedFailure
    def test_driver_energy_against_equation_1(self):
        measured = self.figures["energy_driver_bit_pj"]
        expected = self.figures["eq1_bit_pj"]
        self.assertTrue(within(measured, expected), f"{measured:.4g} pJ against {expected:.4g} pJ")

    def test_peak_current_against_ngspice(self):
        # The peak is a magnitude, and at the loop's sizes the largest current flows back into the supply.
        expected = max(-self.reading("peak_sim_a"), self.reading("peak_back_sim_a")) * 1e3
        self.assertAlmostEqual(self.figures["peak_vdd_ma"], expected, delta=0.01 * self.figures["peak_vdd_ma"])

    def test_driver_energy_against_ngspice(self):
        # The measured cycle is the second 18-bit pattern, 230 ns to 410 ns.
        expected = -VDD * self.reading("charge_sim_c") / 18 * 1e12
        self.assertTrue(within(self.figures["energy_driver_bit_pj"], expected, 0.01),
                        f"{self.figures['energy_driver_bit_pj']:.4g} pJ against {expected:.4g} pJ")


if __name__ == "__main__":
    unittest.main()
