import os
import shutil
import stat
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import comparison  # noqa: E402
import lane  # noqa: E402
import reports  # noqa: E402
import spef  # noqa: E402

CASES = os.path.join(lane.ROOT, "tests", "cases", "sta")


def sample(name):
    return reports.read(os.path.join(CASES, name))


def case(key):
    return next(found for found in comparison.cases() if found.key == key)


LATE = case("tests:sta_lane:late:typ_1p20V_25C")
EARLY = case("tests:sta_lane:early:typ_1p20V_25C:tt_m40C")


# STA REPORTS

class PathReport(unittest.TestCase):
    def arrival(self, text, path_delay="max", edge="rise"):
        return reports.path_arrival(text, "report", path_delay, edge)

    def test_samples_give_the_arrival_at_y(self):
        self.assertAlmostEqual(self.arrival(sample("max_rise.txt")), 3.3856)
        self.assertAlmostEqual(self.arrival(sample("max_fall.txt"), "max", "fall"), 3.3856)
        self.assertAlmostEqual(self.arrival(sample("min_rise.txt"), "min", "rise"), 3.1856)
        self.assertAlmostEqual(self.arrival(sample("min_fall.txt"), "min", "fall"), 3.1856)

    def test_other_path_type_fails(self):
        with self.assertRaisesRegex(reports.ReportError, "Path Type"):
            self.arrival(sample("max_rise.txt"), "min", "rise")

    def test_other_edge_fails(self):
        with self.assertRaisesRegex(reports.ReportError, "not a fall"):
            self.arrival(sample("max_rise.txt"), "max", "fall")

    def test_no_path_fails(self):
        with self.assertRaises(reports.ReportError):
            self.arrival("No paths found.\n")

    def test_empty_report_fails(self):
        with self.assertRaises(reports.ReportError):
            self.arrival("")

    def test_garbled_row_fails(self):
        text = sample("max_rise.txt").replace("   0.5000    0.5000 v driver/X", "   0.5000    0.5O00 v driver/X")
        with self.assertRaisesRegex(reports.ReportError, "unparsed line"):
            self.arrival(text)

    def test_truncated_report_fails(self):
        text = sample("max_rise.txt")
        with self.assertRaisesRegex(reports.ReportError, "data arrival"):
            self.arrival(text[:text.index("data arrival time") - 20])

    def test_two_paths_fail(self):
        with self.assertRaisesRegex(reports.ReportError, "more than one path"):
            self.arrival(sample("max_rise.txt") * 2)

    def test_path_past_the_receiver_missing_fails(self):
        lines = [line for line in sample("max_rise.txt").splitlines() if "receiver/Y" not in line]
        with self.assertRaisesRegex(reports.ReportError, "fitswing_rxen_1"):
            self.arrival("\n".join(lines))

    def test_arrival_apart_from_y_fails(self):
        text = sample("max_rise.txt").replace("3.3856   data arrival", "3.3857   data arrival")
        with self.assertRaisesRegex(reports.ReportError, "differs"):
            self.arrival(text)

    def test_missing_file_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.read(os.path.join(CASES, "no_report.txt"))


class NetReport(unittest.TestCase):
    def test_sample_gives_the_wire_capacitance(self):
        self.assertAlmostEqual(reports.wire_capacitance(sample("net.txt"), "net", "line"), 1.7)

    def test_missing_wire_capacitance_fails(self):
        text = sample("net.txt").replace(" Wire capacitance: 1.7000\n", "")
        with self.assertRaises(reports.ReportError):
            reports.wire_capacitance(text, "net", "line")

    def test_garbled_wire_capacitance_fails(self):
        text = sample("net.txt").replace("Wire capacitance: 1.7000", "Wire capacitance: 1.7e")
        with self.assertRaises(reports.ReportError):
            reports.wire_capacitance(text, "net", "line")

    def test_other_net_fails(self):
        with self.assertRaises(reports.ReportError):
            reports.wire_capacitance(sample("net.txt"), "net", "far")


class StaLog(unittest.TestCase):
    def test_quiet_log_passes(self):
        reports.check_log("", "log")

    def test_warning_or_error_fails(self):
        for line in ("Warning 1647: lane.spef line 19, pin receiver:B not found.",
                     "Error: cannot read file fitswing_ls_typ_1p20V_25C_early.lib."):
            with self.subTest(line=line):
                with self.assertRaises(reports.ReportError):
                    reports.check_log("Found 2 unannotated drivers.\n" + line + "\n", "log")


# BENCH OUTPUT

class BenchOutput(unittest.TestCase):
    def figures(self, text):
        return reports.bench_figures(text, "bench")

    def test_sample_gives_both_delays(self):
        figures = self.figures(sample("bench_tt_25C.txt"))
        self.assertAlmostEqual(figures["delay_idle_a_ns"], 2.78383)
        self.assertAlmostEqual(figures["delay_least_ns"], 1.77589)

    def test_missing_delay_fails(self):
        for name in ("delay_idle_a_ns", "delay_least_ns", "complete", "lost_edges"):
            with self.subTest(name=name):
                lines = [line for line in sample("bench_tt_25C.txt").splitlines() if f": {name} =" not in line]
                with self.assertRaisesRegex(reports.ReportError, name.split("_")[0]):
                    self.figures("\n".join(lines))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(reports.ReportError, "unparsed line"):
            self.figures(sample("bench_tt_25C.txt") + "Segmentation fault\n")

    def test_value_that_is_no_number_fails(self):
        for value in ("2.7x", "nan", "inf", ""):
            with self.subTest(value=value):
                text = sample("bench_tt_25C.txt").replace("delay_idle_a_ns = 2.78383", f"delay_idle_a_ns = {value}")
                with self.assertRaises(reports.ReportError):
                    self.figures(text)

    def test_lost_edge_fails(self):
        text = sample("bench_tt_25C.txt").replace("lost_edges = 0", "lost_edges = 1")
        with self.assertRaisesRegex(reports.ReportError, "lost_edges"):
            self.figures(text)

    def test_figure_printed_twice_fails(self):
        with self.assertRaisesRegex(reports.ReportError, "twice"):
            self.figures(sample("bench_tt_25C.txt") + "benches/link.sp: delay_idle_a_ns = 1\n")

    def test_empty_output_fails(self):
        with self.assertRaises(reports.ReportError):
            self.figures("")


# JUDGEMENT

class Judgement(unittest.TestCase):
    def test_late_just_past_five_percent_misses_on_each_side(self):
        for path, miss in ((2.1004, True), (2.0996, False), (1.8996, True), (1.9004, False)):
            with self.subTest(path=path):
                self.assertEqual(comparison.judge(LATE, path, path, 2.0).miss, miss)

    def test_early_just_past_five_percent_below_misses(self):
        for path, miss in ((1.8996, True), (1.9004, False), (2.0, False)):
            with self.subTest(path=path):
                self.assertEqual(comparison.judge(EARLY, path, path, 2.0).miss, miss)

    def test_early_above_the_bench_misses(self):
        result = comparison.judge(EARLY, 2.002, 2.002, 2.0)
        self.assertTrue(result.miss)
        self.assertAlmostEqual(result.error, 0.001)

    def test_late_takes_the_slower_edge_in_both_orders(self):
        for rise, fall in ((2.0, 1.0), (1.0, 2.0)):
            with self.subTest(rise=rise, fall=fall):
                result = comparison.judge(LATE, rise, fall, 2.0)
                self.assertEqual(result.path, 2.0)
                self.assertFalse(result.miss)

    def test_early_takes_the_faster_edge_in_both_orders(self):
        for rise, fall in ((2.0, 1.0), (1.0, 2.0)):
            with self.subTest(rise=rise, fall=fall):
                result = comparison.judge(EARLY, rise, fall, 1.0)
                self.assertEqual(result.path, 1.0)
                self.assertFalse(result.miss)

    def test_every_library_and_temperature_has_a_case(self):
        keys = [found.key for found in comparison.cases()]
        self.assertEqual(len(keys), 13)
        self.assertEqual(len(set(keys)), 13)
        self.assertIn("tests:sta_lane:early:slow_1p08V_m40C:ss_125C", keys)
        self.assertIn("tests:sta_lane:early:fast_1p32V_m40C:ff_125C", keys)
        for found in comparison.cases():
            self.assertIn(found.condition, comparison.CONDITIONS)


# PENDING ROWS

class Pending(unittest.TestCase):
    def test_only_lane_rows_are_read(self):
        rows = comparison.pending_rows("tests:table5_column4   listed miss\n"
                                       "tests:sta_lane:late:typ_1p20V_25C   listed miss: +21.6 %\n\n", "pending")
        self.assertEqual(rows, {"tests:sta_lane:late:typ_1p20V_25C": "listed miss: +21.6 %"})

    def test_row_without_reason_fails(self):
        with self.assertRaisesRegex(comparison.PendingError, "no reason"):
            comparison.pending_rows("tests:sta_lane:late:typ_1p20V_25C\n", "pending")

    def test_row_listed_twice_fails(self):
        with self.assertRaisesRegex(comparison.PendingError, "twice"):
            comparison.pending_rows("tests:sta_lane:late:typ_1p20V_25C a\ntests:sta_lane:late:typ_1p20V_25C b\n",
                                    "pending")

    def test_audit_finds_unlisted_misses_and_stale_rows(self):
        results = [comparison.judge(LATE, 3.0, 3.0, 2.0), comparison.judge(EARLY, 1.0, 1.0, 1.0)]
        self.assertEqual(comparison.audit(results, {LATE.key: "x"}), ([], []))
        missing, stale = comparison.audit(results, {})
        self.assertEqual([result.case.key for result in missing], [LATE.key])
        self.assertEqual(stale, [])
        missing, stale = comparison.audit(results, {LATE.key: "x", EARLY.key: "x", "tests:sta_lane:late:nokit": "x"})
        self.assertEqual(missing, [])
        self.assertEqual(stale, [EARLY.key, "tests:sta_lane:late:nokit"])

    def test_table_names_each_case_and_its_state(self):
        results = [comparison.judge(LATE, 3.0, 2.5, 2.0), comparison.judge(EARLY, 1.0, 1.2, 1.0)]
        text = comparison.table(results, {LATE.key: "x"})
        self.assertIn(f"| {LATE.key} | fitswing_ls_typ_1p20V_25C (-max) | 3.0000 | 2.5000 | 3.0000 "
                      "| tt, 1.20 V, 25 C | delay_idle_a_ns | 2.0000 | +50.0 % | listed miss |", text)
        self.assertIn(f"| {EARLY.key} | fitswing_ls_typ_1p20V_25C_early (-min) | 1.0000 | 1.2000 | 1.0000 "
                      "| tt, 1.20 V, -40 C | delay_least_ns | 1.0000 | +0.0 % | holds |", text)


# SPEF

class Spef(unittest.TestCase):
    def text(self):
        return spef.pi3_text("line", "driver:X", "receiver:A", 1.7, 2800)

    def test_written_line_has_the_bench_totals(self):
        total, capacitance, resistance, pins = spef.net_totals(self.text())
        self.assertAlmostEqual(total, 1.7, places=9)
        self.assertAlmostEqual(capacitance, 1.7, places=7)
        self.assertAlmostEqual(resistance, 2800, places=4)
        self.assertEqual(pins, ["driver:X", "receiver:A"])
        bench_c, bench_r = lane.bench_line()
        self.assertAlmostEqual(bench_c, 1.7, places=12)
        self.assertAlmostEqual(bench_r, 2800.0, places=9)

    def test_near_and_far_nodes_hold_a_sixth(self):
        lines = self.text().splitlines()
        self.assertIn("1 driver:X 0.283333333", lines)
        self.assertIn("2 line:1 0.566666667", lines)
        self.assertIn("4 receiver:A 0.283333333", lines)
        self.assertIn("3 line:2 receiver:A 933.333333", lines)

    def test_missing_section_fails(self):
        for section in spef.SECTIONS:
            with self.subTest(section=section):
                text = self.text()
                start = text.index(section + "\n")
                following = [text.find(name, start + 1) for name in spef.SECTIONS + ("*END",)]
                stop = min(index for index in following if index > start)
                with self.assertRaisesRegex(spef.SpefError, "no \\" + section):
                    spef.net_totals(text[:start] + text[stop:])

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(spef.SpefError, "not a number"):
            spef.net_totals(self.text().replace("933.333333", "933.33.3"))

    def test_net_without_end_fails(self):
        with self.assertRaisesRegex(spef.SpefError, "END"):
            spef.net_totals(self.text().replace("*END", ""))

    def test_second_net_fails(self):
        with self.assertRaisesRegex(spef.SpefError, "2 \\*D_NET"):
            spef.net_totals(self.text() + self.text())


# DRIVER

FAKE_STA = """#!/bin/bash
script=${@: -1}
folder=$(sed -n 's/^set folder {\\(.*\\)}$/\\1/p' "$script")
[ -n "$STA_REPORTS" ] && cp "$STA_REPORTS"/max_*.txt "$STA_REPORTS"/min_*.txt "$STA_REPORTS"/net.txt "$folder"
exit 0
"""

FAKE_TOOL = """#!/bin/bash
cat "$BENCH_OUTPUT"
"""


class Driver(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="sta_lane_")
        self.addCleanup(shutil.rmtree, self.folder)
        self.libraries = os.path.join(self.folder, "lib")
        os.makedirs(self.libraries)
        for corner in comparison.LATE:
            for suffix in ("", "_early"):
                open(os.path.join(self.libraries, f"fitswing_ls_{corner}{suffix}.lib"), "w").close()
        self.sta = self.executable("sta", FAKE_STA)
        self.tool = self.executable("fitswing", FAKE_TOOL)
        self.bench = os.path.join(self.folder, "bench.txt")
        shutil.copy(os.path.join(CASES, "bench_tt_25C.txt"), self.bench)
        self.table = os.path.join(self.folder, "doc", "lane.md")
        self.environment = dict(os.environ, STA_REPORTS=CASES, BENCH_OUTPUT=self.bench)

    def executable(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
        return path

    def pending(self, keys):
        path = os.path.join(self.folder, "pending")
        with open(path, "w") as handle:
            handle.write("fitswing:liberty   not yet\n")
            handle.writelines(f"{key}   listed miss\n" for key in keys)
        return path

    def run_lane(self, pending):
        return subprocess.run([sys.executable, os.path.join(lane.HERE, "lane.py"), "--table", self.table,
                               "--out", os.path.join(self.folder, "out"), "--lib", self.libraries,
                               "--sta", self.sta, "--tool", self.tool, "--pending", pending, "--workers", "1"],
                              capture_output=True, text=True, env=self.environment)

    def every_key(self):
        return [found.key for found in comparison.cases()]

    def test_exact_list_passes_and_writes_the_table(self):
        done = self.run_lane(self.pending(self.every_key()))
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        with open(self.table) as handle:
            self.assertEqual(handle.read().count("| listed miss |"), 13)

    def test_unlisted_miss_fails(self):
        done = self.run_lane(self.pending(self.every_key()[1:]))
        self.assertEqual(done.returncode, 1)
        self.assertIn(f"FAIL: {self.every_key()[0]} misses", done.stdout)

    def test_stale_row_fails(self):
        done = self.run_lane(self.pending(self.every_key() + ["tests:sta_lane:late:nokit"]))
        self.assertEqual(done.returncode, 1)
        self.assertIn("tests:sta_lane:late:nokit, which is no current miss", done.stdout)

    def test_missing_early_library_fails(self):
        os.remove(os.path.join(self.libraries, "fitswing_ls_fast_1p32V_m40C_early.lib"))
        done = self.run_lane(self.pending(self.every_key()))
        self.assertEqual(done.returncode, 1)
        self.assertIn("fitswing_ls_fast_1p32V_m40C_early.lib", done.stderr)
        self.assertFalse(os.path.exists(self.table))

    def test_sta_without_reports_fails(self):
        self.environment["STA_REPORTS"] = ""
        done = self.run_lane(self.pending(self.every_key()))
        self.assertEqual(done.returncode, 1)
        self.assertIn("net.txt", done.stderr)

    def test_missing_sta_fails(self):
        self.sta = os.path.join(self.folder, "no_sta")
        done = self.run_lane(self.pending(self.every_key()))
        self.assertEqual(done.returncode, 1)
        self.assertIn("no_sta", done.stderr)

    def test_garbled_bench_output_fails(self):
        with open(self.bench, "a") as handle:
            handle.write("benches/link.sp: delay_least_ns\n")
        done = self.run_lane(self.pending(self.every_key()))
        self.assertEqual(done.returncode, 1)
        self.assertIn("unparsed line", done.stderr)


if __name__ == "__main__":
    unittest.main()
