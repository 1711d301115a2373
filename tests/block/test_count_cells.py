import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
sys.path.insert(0, os.path.join(ROOT, "blocks"))

import count_cells  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "block_count")


def run(*netlists, nets=("line[0]", "line[1]")):
    arguments = [os.path.join(CASES, "rtl.v")] + [os.path.join(CASES, name) for name in netlists]
    for net in nets:
        arguments += ["--net", net]
    with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()) as err:
        code = count_cells.main(arguments)
    return code, out.getvalue() + err.getvalue()


class Counts(unittest.TestCase):
    def test_same_instances_pass(self):
        self.assertEqual(run("same.v", "same.v")[0], 0)

    def test_one_driver_less_fails(self):
        code, text = run("one_driver_less.v")
        self.assertEqual(code, 1)
        self.assertIn("fitswing_ddcd_4: 2 in the RTL, 1 here", text)

    def test_one_receiver_more_fails(self):
        code, text = run("one_receiver_more.v")
        self.assertEqual(code, 1)
        self.assertIn("fitswing_rxen_1: 2 in the RTL, 3 here", text)

    def test_same_total_other_master_fails(self):
        code, text = run("receiver_as_driver.v")
        self.assertEqual(code, 1)
        self.assertIn("fitswing_ddcd_4: 2 in the RTL, 3 here", text)

    def test_either_netlist_failing_fails_in_both_orders(self):
        self.assertEqual(run("same.v", "one_driver_less.v")[0], 1)
        self.assertEqual(run("one_driver_less.v", "same.v")[0], 1)

    def test_comments_are_not_instances(self):
        code, text = run("commented_out.v")
        self.assertEqual(code, 1)
        self.assertIn("fitswing_rxen_1: 2 in the RTL, 1 here", text)


class Lines(unittest.TestCase):
    def test_swapped_receiver_pins_fail(self):
        code, text = run("swapped_pins.v")
        self.assertEqual(code, 1)
        self.assertIn("line[0]: driver_0/X receiver_0/A in the RTL, driver_0/X receiver_0/EN here", text)

    def test_swapped_pins_pass_without_the_net(self):
        self.assertEqual(run("swapped_pins.v", nets=("line[1]",))[0], 0)

    def test_another_load_on_a_line_fails(self):
        code, text = run("extra_load.v")
        self.assertEqual(code, 1)
        self.assertIn("driver_1/X probe/A receiver_1/A here", text)

    def test_escaped_names_are_the_same_nets(self):
        self.assertEqual(run("escaped_names.v")[0], 0)

    def test_net_that_joins_no_pins_in_the_rtl_fails(self):
        self.assertEqual(run("same.v", nets=("line[7]",))[0], 2)


class Inputs(unittest.TestCase):
    def test_missing_netlist_fails(self):
        self.assertEqual(run("no_such_netlist.v")[0], 2)

    def test_garbled_netlist_fails(self):
        self.assertEqual(run("garbled.v")[0], 2)

    def test_rtl_without_fitswing_cells_fails(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            code = count_cells.main([os.path.join(CASES, "garbled.v"), os.path.join(CASES, "same.v")])
        self.assertEqual(code, 2)


if __name__ == "__main__":
    unittest.main()
