import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "blocks" / "shield_check.py"
CASES = ROOT / "tests" / "cases" / "shield"
TECH_LEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef/sg13g2_tech.lef"


def run(*args):
    openroad = shutil.which("openroad")
    if not openroad:
        raise AssertionError("openroad is not on PATH")
    result = subprocess.run([openroad, "-python", "-exit", str(SCRIPT), *args],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def run_case(case, *nets, extra=()):
    net_args = [word for net in (nets or ("line",)) for word in ("--net", net)]
    return run("--def", str(CASES / f"{case}.def"), "--lef", str(TECH_LEF), *net_args, *extra)


def row(output, net):
    for line in output.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if cells[0] == net:
            return dict(zip(("net", "length", "others", "left", "right", "nearest", "foreign", "metal3", "metal5"),
                            cells))
    raise AssertionError(f"no row for {net} in:\n{output}")


def worst(output):
    return next(line for line in output.splitlines() if line.startswith("Worst coverage:"))


class Coverage(unittest.TestCase):
    def test_full_cover_at_exactly_one_micron_passes(self):
        code, output, _ = run_case("full")
        self.assertEqual(code, 0, output)
        line = row(output, "line")
        self.assertEqual((line["length"], line["others"]), ("5.20", "Metal3 2.20"))
        self.assertEqual((line["left"], line["right"]), ("100.00", "100.00"))
        self.assertEqual((line["nearest"], line["foreign"]), ("none", "none"))
        self.assertIn("Result: PASS", output)

    def test_tighter_spacing_fails(self):
        code, output, _ = run_case("full", extra=("--spacing", "0.99"))
        self.assertEqual(code, 1, output)
        self.assertEqual(row(output, "line")["left"], "0.00")

    def test_gap_in_left_shield_fails(self):
        code, output, _ = run_case("gap_left")
        self.assertEqual(code, 1, output)
        line = row(output, "line")
        self.assertEqual((line["left"], line["right"]), ("91.92", "100.00"))
        self.assertIn("Result: FAIL", output)

    def test_gap_in_right_shield_fails(self):
        code, output, _ = run_case("gap_right")
        self.assertEqual(code, 1, output)
        line = row(output, "line")
        self.assertEqual((line["left"], line["right"]), ("100.00", "91.92"))

    def test_gap_above_horizontal_line_fails(self):
        code, output, _ = run_case("horizontal_gap_above")
        self.assertEqual(code, 1, output)
        line = row(output, "line")
        self.assertEqual((line["left"], line["right"]), ("100.00", "91.92"))

    def test_shield_on_vdd_fails(self):
        code, output, _ = run_case("vdd")
        self.assertEqual(code, 1, output)
        line = row(output, "line")
        self.assertEqual((line["left"], line["right"]), ("0.00", "100.00"))
        self.assertEqual((line["nearest"], line["foreign"]), ("1.000", "VDD"))

    def test_shield_at_1p02_fails(self):
        code, output, _ = run_case("far")
        self.assertEqual(code, 1, output)
        self.assertEqual(row(output, "line")["left"], "0.00")

    def test_shield_past_tolerance_fails(self):
        code, output, _ = run_case("past_tolerance")
        self.assertEqual(code, 1, output)
        self.assertEqual(row(output, "line")["left"], "0.00")

    def test_intruder_fails_and_is_nearest(self):
        code, output, _ = run_case("intruder")
        self.assertEqual(code, 1, output)
        line = row(output, "line")
        self.assertEqual((line["left"], line["right"]), ("76.92", "100.00"))
        self.assertEqual((line["nearest"], line["foreign"]), ("0.400", "intruder"))

    def test_nearest_foreign_in_both_orders(self):
        for case in ("near_first", "far_first"):
            code, output, _ = run_case(case)
            self.assertEqual(code, 0, output)
            line = row(output, "line")
            self.assertEqual((line["nearest"], line["foreign"]), ("2.800", "near"), case)

    def test_two_lines_in_both_orders(self):
        first = run_case("two_lines", "good", "gapped")
        second = run_case("two_lines", "gapped", "good")
        self.assertEqual((first[0], second[0]), (1, 1), first[1] + second[1])
        self.assertEqual(worst(first[1]), "Worst coverage: 91.92 % (gapped, left)")
        self.assertEqual(worst(second[1]), worst(first[1]))
        for output in (first[1], second[1]):
            self.assertEqual(row(output, "good")["left"], "100.00")
            self.assertEqual(row(output, "gapped")["left"], "91.92")

    def test_report_file_matches_output(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "shield.md"
            code, output, _ = run_case("gap_left", extra=("--report", str(path)))
            self.assertEqual(code, 1, output)
            text = path.read_text()
        self.assertIn("| line | 5.20 | Metal3 2.20 | 91.92 | 100.00 | none | none | none | none |", text)
        self.assertTrue(output.endswith(text))


class Adjacent(unittest.TestCase):
    def test_metal3_crossing_under_fails(self):
        code, output, _ = run_case("cross_metal3")
        self.assertEqual(code, 1, output)
        line = row(output, "line")
        self.assertEqual((line["left"], line["right"]), ("100.00", "100.00"))
        self.assertEqual((line["metal3"], line["metal5"]), ("0.000 (rx)", "none"))
        self.assertIn("Result: FAIL", output)

    def test_metal5_crossing_over_fails(self):
        code, output, _ = run_case("cross_metal5")
        self.assertEqual(code, 1, output)
        line = row(output, "line")
        self.assertEqual((line["metal3"], line["metal5"]), ("none", "0.000 (rx)"))

    def test_metal3_at_1p02_passes(self):
        code, output, _ = run_case("metal3_1p02")
        self.assertEqual(code, 0, output)
        self.assertEqual(row(output, "line")["metal3"], "1.020 (rx)")

    def test_metal3_at_0p98_fails(self):
        code, output, _ = run_case("metal3_0p98")
        self.assertEqual(code, 1, output)
        self.assertEqual(row(output, "line")["metal3"], "0.980 (rx)")

    def test_tolerance_on_adjacent_spacing(self):
        inside = run_case("metal3_1p02", extra=("--spacing", "1.024"))
        past = run_case("metal3_1p02", extra=("--spacing", "1.026"))
        self.assertEqual((inside[0], past[0]), (0, 1), inside[1] + past[1])

    def test_shield_net_under_line_passes(self):
        code, output, _ = run_case("vss_metal3")
        self.assertEqual(code, 0, output)
        self.assertEqual(row(output, "line")["metal3"], "none")

    def test_own_metal3_is_not_foreign(self):
        code, output, _ = run_case("own_metal3")
        self.assertEqual(code, 0, output)
        line = row(output, "line")
        self.assertEqual((line["others"], line["metal3"]), ("Metal3 4.20", "none"))

    def test_nearest_adjacent_in_both_orders(self):
        for case in ("metal3_near_first", "metal3_far_first"):
            code, output, _ = run_case(case)
            self.assertEqual(code, 0, output)
            self.assertEqual(row(output, "line")["metal3"], "1.500 (near)", case)

    def test_adjacent_option_picks_layers(self):
        code, output, _ = run_case("cross_metal5", extra=("--adjacent", "Metal3"))
        self.assertEqual(code, 0, output)
        self.assertIn("| Nearest on Metal3 um (net) |", output)
        self.assertNotIn("Nearest on Metal5", output)


class Inputs(unittest.TestCase):
    def test_missing_database_fails(self):
        code, _, error = run("--db", str(CASES / "absent.odb"), "--net", "line")
        self.assertEqual(code, 2)
        self.assertIn("cannot open", error)

    def test_garbled_database_fails(self):
        code, _, error = run("--db", str(CASES / "garbled.odb"), "--net", "line")
        self.assertEqual(code, 2)
        self.assertIn("cannot read", error)

    def test_garbled_def_fails(self):
        code, _, error = run_case("garbled")
        self.assertEqual(code, 2)
        self.assertIn("cannot read", error)

    def test_unknown_net_fails(self):
        code, output, _ = run_case("full", "line", "absent")
        self.assertEqual(code, 1, output)
        self.assertEqual(row(output, "absent")["length"], "missing")

    def test_net_without_shape_on_layer_fails(self):
        code, output, _ = run_case("full", extra=("--layer", "Metal5"))
        self.assertEqual(code, 1, output)
        self.assertEqual(row(output, "line")["left"], "none")

    def test_unknown_layer_fails(self):
        code, _, error = run_case("full", extra=("--layer", "Metal9"))
        self.assertEqual(code, 2)
        self.assertIn("unknown layer", error)

    def test_unknown_adjacent_layer_fails(self):
        for layers in ("Metal3,Metal9", "Metal3,"):
            code, _, error = run_case("full", extra=("--adjacent", layers))
            self.assertEqual(code, 2, layers)
            self.assertIn("layer", error)

    def test_unknown_shield_fails(self):
        code, _, error = run_case("full", extra=("--shield", "GND"))
        self.assertEqual(code, 2)
        self.assertIn("unknown shield net", error)


if __name__ == "__main__":
    unittest.main()
