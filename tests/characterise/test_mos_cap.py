import contextlib
import io
import os
import unittest
from unittest import mock

import mos_cap
import second
from second import CheckError
from test_bench_checks import fake_tool as shell_tool
from test_bench_checks import temporary

HERE = os.path.dirname(os.path.abspath(__file__))
STAND_IN = os.path.normpath(os.path.join(HERE, "..", "cases", "mos_cap"))
STAND_IN_MODELS = os.path.join(STAND_IN, "ihp-sg13g2", "libs.tech", "ngspice", "models")
CARDS = os.path.join(STAND_IN_MODELS, "sg13g2_moslv_parm.lib")
COX = 8.8541878176e-12 * 3.9 / 2e-9 * 1e3  # fF/um2 of the stand-in cards


def fake_tool(test, lines):
    """A stand-in for fitswing sim that prints lines after the deck's name."""
    path, _ = shell_tool(test, "".join(f'echo "$2: {line}"\n' for line in lines))
    return path


def run(test, tool, kit=STAND_IN):
    """mos_cap's exit code and error text against a kit folder and an empty pending list."""
    folder = temporary(test)
    pending = os.path.join(folder, "pending")
    open(pending, "w").close()
    argv = ["--tool", tool, "--out", os.path.join(folder, "runs"), "--pending", pending]
    said = io.StringIO()
    with mock.patch.dict(os.environ, {"PDK_ROOT": kit}), contextlib.redirect_stdout(io.StringIO()), \
            contextlib.redirect_stderr(said):
        code = second.main("mos_cap.py", "test", "x.lib", mos_cap.PREFIX, mos_cap.measure, argv)
    return code, said.getvalue()


def card(model, width=1e-6, length=2e-6):
    names = mos_cap.corner_parameters(os.path.join(STAND_IN_MODELS, "cornerMOSlv.lib"), "mos_tt")
    names.update(w=width, l=length, ng=1.0, pre_layout=1.0)
    return mos_cap.Card(CARDS, model, names)


# COMPARISON

class Comparison(unittest.TestCase):
    HAND = 31.345

    def test_simulated_above(self):
        self.assertTrue(mos_cap.agrees(self.HAND * 1.0999, self.HAND))
        self.assertFalse(mos_cap.agrees(self.HAND * 1.1001, self.HAND))

    def test_simulated_below(self):
        self.assertTrue(mos_cap.agrees(self.HAND * 0.9001, self.HAND))
        self.assertFalse(mos_cap.agrees(self.HAND * 0.8999, self.HAND))


# HAND CALCULATION

class HandCalculation(unittest.TestCase):
    def test_overlaps_return_what_lap_takes(self):
        figure = mos_cap.hand(card("sg13g2_lv_nmos_psp"), 1e-6, 2e-6)
        self.assertAlmostEqual(figure.oxide, COX, places=9)
        self.assertAlmostEqual(figure.channel, COX * 1.0 * (2.0 - 0.1 - 0.01), places=9)
        self.assertAlmostEqual(figure.overlap, COX * 1.0 * 0.1, places=9)
        self.assertAlmostEqual(figure.total, COX * 1.0 * (2.0 - 0.01) + 0.2, places=9)

    def test_length_and_width_shifts(self):
        figure = mos_cap.hand(card("sg13g2_lv_pmos_psp", 1e-6, 2e-6), 1e-6, 2e-6)
        length_shift = 0.1 * (1 - 0.5 / 2.0)
        self.assertAlmostEqual(figure.channel, COX * (1.0 - 0.02 + 0.01) * (2.0 + length_shift - 0.05 - 0.05),
                               places=9)
        self.assertAlmostEqual(figure.edges, 2 * 0.1 * (1.0 + 0.01) + 0.02 * (2.0 + length_shift - 0.05), places=9)

    def test_bench_sizes(self):
        width, length = mos_cap.instance_size(mos_cap.BENCH, "xmos_n")
        self.assertAlmostEqual(width, 0.74e-6, places=15)
        self.assertAlmostEqual(length, 2.7e-6, places=15)


# KIT FILES

class KitFiles(unittest.TestCase):
    def test_unknown_factor(self):
        with self.assertRaisesRegex(CheckError, "names sg13g2_lv_nmos_toxq"):
            card("unknown_factor_psp")["toxo"]

    def test_garbled_value(self):
        with self.assertRaisesRegex(CheckError, "cannot read"):
            card("garbled_psp")["toxo"]

    def test_missing_parameter(self):
        with self.assertRaisesRegex(CheckError, "no parameter lov"):
            card("garbled_psp")["lov"]

    def test_missing_card(self):
        with self.assertRaisesRegex(CheckError, "no .model sg13g2_lv_nmos_psp_rf"):
            mos_cap.Card(CARDS, "sg13g2_lv_nmos_psp_rf", {})

    def test_missing_section(self):
        with self.assertRaisesRegex(CheckError, "no section mos_ff"):
            mos_cap.corner_parameters(os.path.join(STAND_IN_MODELS, "cornerMOSlv.lib"), "mos_ff")


# RUNS

class Runs(unittest.TestCase):
    def test_passes_near_hand_figures(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": STAND_IN}):
            figures = mos_cap.hand_figures(mos_cap.models_folder(), mos_cap.BENCH)
        lines = [f"{name} = {figure.total * 1.05}" for name, figure in figures.items()] + ["complete = 1"]
        self.assertEqual(run(self, fake_tool(self, lines))[0], 0)

    def test_missing_bench(self):
        with mock.patch.object(mos_cap, "BENCH", os.path.join(STAND_IN, "no_such_bench.sp")):
            code, said = run(self, fake_tool(self, ["complete = 1"]))
        self.assertEqual(code, 1)
        self.assertIn("no_such_bench.sp: no such file", said)

    def test_missing_model_file(self):
        code, said = run(self, fake_tool(self, ["complete = 1"]), kit=temporary(self))
        self.assertEqual(code, 1)
        self.assertIn("cornerMOSlv.lib: no such file", said)

    def test_unset_kit(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": ""}):
            with self.assertRaisesRegex(CheckError, "PDK_ROOT is not set"):
                mos_cap.models_folder()

    def test_figure_missing(self):
        code, said = run(self, fake_tool(self, ["mos_cap_n_ff = 25.1", "complete = 1"]))
        self.assertEqual(code, 1)
        self.assertIn("no figure mos_cap_p_ff", said)

    def test_figure_garbled(self):
        code, said = run(self, fake_tool(self, ["mos_cap_n_ff = 25.1", "mos_cap_p_ff = nan-ish", "complete = 1"]))
        self.assertEqual(code, 1)
        self.assertIn("garbled figure", said)

    def test_miss_fails(self):
        code, _ = run(self, fake_tool(self, ["mos_cap_n_ff = 1", "mos_cap_p_ff = 1", "complete = 1"]))
        self.assertEqual(code, 1)


if __name__ == "__main__":
    unittest.main()
