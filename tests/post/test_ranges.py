import os
import sys
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))

import ranges  # noqa: E402

CASES = os.path.join(HERE, "..", "cases", "ranges")


def table():
    rows = ranges.read_rows(os.path.join(CASES, "limits.toml"))
    return {entry["line_um"]: entry for entry in ranges.line_table(ranges.read_runs(os.path.join(CASES, "runs")), rows)}


class Ranges(unittest.TestCase):
    def test_only_link_rows_are_read(self):
        rows = ranges.read_rows(os.path.join(CASES, "limits.toml"))
        self.assertEqual(rows, [("snr", 1, None), ("swing_frac", None, 0.70)])

    def test_rows_held_and_at_their_bounds_give_both_ranges(self):
        lines = table()
        for line_um in (1000, 2000):
            self.assertEqual(lines[line_um]["misses"], {})
            self.assertTrue(lines[line_um]["working"])
            self.assertTrue(lines[line_um]["low_swing"])

    def test_a_row_just_past_its_bound_ends_the_working_range_in_either_run_order(self):
        lines = table()
        self.assertEqual(lines[3000]["misses"], {"snr": (0.999, "aa 25 C")})
        self.assertEqual(lines[4000]["misses"], {"snr": (0.998, "bb -40 C")})
        for line_um in (3000, 4000):
            self.assertFalse(lines[line_um]["working"])
            self.assertFalse(lines[line_um]["low_swing"])

    def test_a_swing_just_past_its_bound_keeps_the_working_range_only(self):
        entry = table()[5000]
        self.assertEqual(entry["misses"], {"swing_frac": (0.701, "aa 25 C")})
        self.assertTrue(entry["working"])
        self.assertFalse(entry["low_swing"])

    def test_a_lost_edge_or_a_missing_value_is_not_working(self):
        entry = table()[6000]
        self.assertEqual(entry["lost"], 1)
        self.assertEqual(entry["misses"], {"snr": (None, "bb -40 C")})
        self.assertFalse(entry["working"])

    def test_the_long_end_stops_at_the_first_line_that_is_not_working(self):
        entries = ranges.line_table(ranges.read_runs(os.path.join(CASES, "runs")),
                                    ranges.read_rows(os.path.join(CASES, "limits.toml")))
        self.assertEqual(ranges.range_ends(entries), {"working": 2000, "no_edge_lost": 5000})

    def test_no_working_line_gives_no_long_end(self):
        entries = [{"line_um": -1, "working": True, "no_edge_lost": True},
                   {"line_um": 0, "working": False, "no_edge_lost": False},
                   {"line_um": 1000, "working": True, "no_edge_lost": True}]
        self.assertEqual(ranges.range_ends(entries), {"working": None, "no_edge_lost": None})

    def test_broken_runs_are_errors(self):
        for folder, words in (("garbled", "not a number"), ("incomplete", "no complete run"),
                              ("no_log", "has no post.log"), ("empty", "no link runs"),
                              ("no_such_folder", "no folder")):
            with self.subTest(folder=folder):
                with self.assertRaisesRegex(ranges.RangeError, words):
                    ranges.read_runs(os.path.join(CASES, folder))

    def test_a_limits_file_without_link_rows_is_an_error(self):
        with self.assertRaisesRegex(ranges.RangeError, "no link row"):
            ranges.read_rows(os.path.join(HERE, "..", "cases", "grid_short.toml"))
        with self.assertRaisesRegex(ranges.RangeError, "No such file"):
            ranges.read_rows(os.path.join(CASES, "no_such_limits.toml"))


if __name__ == "__main__":
    unittest.main()
