import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASE = os.path.join(ROOT, "tests", "cases", "block_timing")
PLATFORM = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "ihp-sg13g2")
ROW = re.compile(r"^\| (\d+) \| (\w+) \| (-?[\d.]+) \| (-?[\d.]+) \|")


def run(folder):
    environment = dict(os.environ, BLOCK_RESULTS=folder, CELLS_LIB=os.path.join(ROOT, "lib"), PLATFORM_DIR=PLATFORM)
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "blocks", "link", "timing.tcl")],
                          env=environment, capture_output=True, text=True, timeout=300)
    rows = [match.groups() for match in map(ROW.match, done.stdout.splitlines()) if match]
    return done.returncode, {(lane, corner): (float(setup), float(hold)) for lane, corner, setup, hold in rows}


class CaseCopy(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        for name in os.listdir(CASE):
            shutil.copy(os.path.join(CASE, name), self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def rewrite(self, name, change):
        path = os.path.join(self.folder, name)
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(change(text))

    def edit_sdc(self, change):
        self.rewrite("6_final.sdc", change)


class Lanes(CaseCopy):
    @classmethod
    def setUpClass(cls):
        cls.code, cls.slacks = run(CASE)

    def test_case_passes_with_every_lane_at_every_corner(self):
        self.assertEqual(self.code, 0)
        self.assertEqual(len(self.slacks), 8)

    def test_setup_just_past_zero_fails_and_just_inside_passes(self):
        setup = min(setup for setup, _ in self.slacks.values())
        for margin, code in ((-0.005, 1), (0.005, 0)):
            with self.subTest(margin=margin):
                period = 10.0 - setup + margin
                self.edit_sdc(lambda text: text.replace("-period 10.0000", f"-period {period:.4f}"))
                self.assertEqual(run(self.folder)[0], code)
                self.tearDown()
                self.setUp()

    def test_hold_just_past_zero_fails_and_just_inside_passes(self):
        hold = min(hold for _, hold in self.slacks.values())
        for margin, code in ((0.005, 1), (-0.005, 0)):
            with self.subTest(margin=margin):
                self.edit_sdc(lambda text: text + f"set_clock_uncertainty -hold {hold + margin:.4f} [get_clocks clk]\n")
                self.assertEqual(run(self.folder)[0], code)
                self.tearDown()
                self.setUp()

    def test_either_lane_failing_fails(self):
        for lane in ("0", "1"):
            with self.subTest(lane=lane):
                self.edit_sdc(lambda text: text + f"set_timing_derate -late 50 -cell_delay [get_cells driver_{lane}]\n")
                code, slacks = run(self.folder)
                self.assertEqual(code, 1)
                other = "1" if lane == "0" else "0"
                self.assertLess(slacks[(lane, "slow")][0], 0)
                self.assertGreater(slacks[(other, "slow")][0], 0)
                self.tearDown()
                self.setUp()


class ReadBack(CaseCopy):
    def test_a_lost_derate_fails(self):
        self.rewrite("6_final.sdc", lambda text: re.sub(r"set_timing_derate -net_delay -late .*line\[1\].*\n", "", text))
        self.assertEqual(run(self.folder)[0], 1)

    def test_late_derate_just_under_its_bound_fails(self):
        self.rewrite("6_final.sdc", lambda text: text.replace("-late 2.0100 [get_cells {receiver_1}]",
                                                              "-late 2.0090 [get_cells {receiver_1}]"))
        self.assertEqual(run(self.folder)[0], 1)

    def test_early_derate_just_over_its_bound_fails(self):
        self.rewrite("6_final.sdc", lambda text: text.replace("-early 0.5200 [get_cells {driver_0}]",
                                                              "-early 0.5210 [get_cells {driver_0}]"))
        self.assertEqual(run(self.folder)[0], 1)

    def test_a_line_without_parasitics_fails(self):
        self.rewrite("6_final.spef", lambda text: text[:text.index("*D_NET line\\[1\\]")])
        self.assertEqual(run(self.folder)[0], 1)


class Inputs(unittest.TestCase):
    def test_missing_parasitics_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("6_final.v", "6_final.sdc"):
                shutil.copy(os.path.join(CASE, name), folder)
            self.assertNotEqual(run(folder)[0], 0)

    def test_garbled_parasitics_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in ("6_final.v", "6_final.sdc"):
                shutil.copy(os.path.join(CASE, name), folder)
            with open(os.path.join(folder, "6_final.spef"), "w", encoding="utf-8") as handle:
                handle.write("*SPEF \"ieee 1481-1999\"\n*D_NET line\\[0\\] oops\n")
            self.assertNotEqual(run(folder)[0], 0)


if __name__ == "__main__":
    unittest.main()
