import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(__file__))

import compare  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases")


def case(name):
    return os.path.join(CASES, name)


def run(first, second, tolerance=0.01):
    return compare.compare(case(first), case(second), "probe", "X", tolerance)


class Compare(unittest.TestCase):
    def test_same_devices_within_tolerance_match(self):
        faults, reference, other = run("extraction_reference.spice", "extraction_within.spice")
        self.assertEqual(faults, [])
        self.assertAlmostEqual(reference, 10.0e-15)
        self.assertAlmostEqual(other, 10.09e-15)

    def test_capacitance_just_past_tolerance_fails_in_both_orders(self):
        for first, second in (("extraction_reference.spice", "extraction_cap_past.spice"),
                              ("extraction_cap_past.spice", "extraction_reference.spice")):
            faults, _, _ = run(first, second)
            self.assertEqual(len(faults), 1)
            self.assertIn("capacitance on X", faults[0])

    def test_a_missing_device_fails_in_both_orders(self):
        for first, second in (("extraction_reference.spice", "extraction_device_missing.spice"),
                              ("extraction_device_missing.spice", "extraction_reference.spice")):
            faults, _, _ = run(first, second, tolerance=0.5)
            self.assertTrue(any("only in" in fault for fault in faults))

    def test_a_width_10_nm_off_fails(self):
        faults, _, _ = run("extraction_reference.spice", "extraction_width.spice")
        self.assertEqual(sum("only in" in fault for fault in faults), 2)

    def test_garbled_and_missing_netlists_are_errors(self):
        with self.assertRaisesRegex(compare.NetlistError, "not a value"):
            run("extraction_reference.spice", "extraction_garbled.spice")
        with self.assertRaisesRegex(compare.NetlistError, "No such file"):
            run("extraction_reference.spice", "no_such_netlist.spice")
        with self.assertRaisesRegex(compare.NetlistError, "no subcircuit probe"):
            compare.compare(case("extraction_reference.spice"), case("runner_cell.sp"), "probe", "X", 0.01)

    def test_the_command_exits_1_on_a_difference(self):
        self.assertEqual(compare.main([case("extraction_reference.spice"), case("extraction_within.spice"),
                                       "--cell", "probe", "--net", "X"]), 0)
        self.assertEqual(compare.main([case("extraction_reference.spice"), case("extraction_cap_past.spice"),
                                       "--cell", "probe", "--net", "X"]), 1)


if __name__ == "__main__":
    unittest.main()
