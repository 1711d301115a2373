import contextlib
import io
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(__file__))

import check_cells  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "dont_use")


def case(name):
    return os.path.join(CASES, name)


def run(synthesised, repaired, buffers="buffers_kit.txt"):
    return check_cells.check(case(synthesised), case(repaired), case(buffers))


def main_quietly(arguments):
    with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
        code = check_cells.main(arguments)
    return code, out.getvalue()


class Netlists(unittest.TestCase):
    def test_both_writers_are_read(self):
        synthesised = check_cells.read_netlist(case("synthesised_clean.v"))
        repaired = check_cells.read_netlist(case("repaired_clean.v"))
        self.assertEqual(len(synthesised), 5)
        self.assertEqual(synthesised["\\source_q$_DFF_P_"], "sg13g2_dfrbpq_1")
        self.assertEqual(synthesised["_002_"], "sg13g2_buf_1")
        self.assertEqual(repaired["_002_"], "sg13g2_buf_4")
        self.assertEqual(repaired["rebuffer1"], "sg13g2_buf_2")

    def test_garbled_netlists_are_errors(self):
        with self.assertRaisesRegex(check_cells.ReportError, "line 34: 'sg13g2_tiehi' is neither"):
            check_cells.read_netlist(case("netlist_garbled.v"))
        with self.assertRaisesRegex(check_cells.ReportError, "2 modules"):
            check_cells.read_netlist(case("netlist_two_modules.v"))
        with self.assertRaisesRegex(check_cells.ReportError, "No such file"):
            check_cells.read_netlist(case("no_such_netlist.v"))


class Buffers(unittest.TestCase):
    def test_the_table_is_read(self):
        self.assertEqual(len(check_cells.read_buffers(case("buffers_kit.txt"))), 8)
        self.assertEqual(check_cells.read_buffers(case("buffers_ddcd.txt"))[0], "fitswing_ddcd_4")

    def test_garbled_reports_are_errors(self):
        with self.assertRaisesRegex(check_cells.ReportError, "7 buffer rows where the report states 8"):
            check_cells.read_buffers(case("buffers_short.txt"))
        with self.assertRaisesRegex(check_cells.ReportError, "no buffer table"):
            check_cells.read_buffers(case("buffers_no_table.txt"))
        with self.assertRaisesRegex(check_cells.ReportError, "'fast' is not a number"):
            check_cells.read_buffers(case("buffers_garbled.txt"))
        with self.assertRaisesRegex(check_cells.ReportError, "no buffer count"):
            check_cells.read_buffers(case("synthesised_clean.v"))


class Check(unittest.TestCase):
    def test_one_inserted_kit_buffer_and_no_fitswing_cell_pass(self):
        result = run("synthesised_clean.v", "repaired_clean.v")
        self.assertEqual(dict(result["kit_buffers_inserted"]), {"sg13g2_buf_2": 1})
        self.assertEqual(check_cells.faults_of(result), [])

    def test_resizing_and_cloning_are_not_buffer_insertion(self):
        faults = check_cells.faults_of(run("synthesised_clean.v", "repaired_no_buffer.v"))
        self.assertEqual(faults, ["repair inserted no kit buffer, so the check proves nothing"])

    def test_one_receiver_from_synthesis_fails(self):
        result = run("synthesised_rxen.v", "repaired_clean.v")
        self.assertEqual(dict(result["synthesised"]), {"fitswing_rxen_1": 1})
        self.assertEqual(len(check_cells.faults_of(result)), 1)

    def test_one_receiver_swapped_in_by_repair_fails(self):
        result = run("synthesised_clean.v", "repaired_rxen.v")
        self.assertEqual(dict(result["repaired"]), {"fitswing_rxen_1": 1})
        self.assertEqual(dict(result["repair_added"]), {"fitswing_rxen_1": 1})
        self.assertIn("the repaired design holds fitswing_rxen_1 1", check_cells.faults_of(result))

    def test_one_inserted_ddcd_fails(self):
        result = run("synthesised_clean.v", "repaired_ddcd.v")
        self.assertEqual(dict(result["repair_added"]), {"fitswing_ddcd_4": 1})
        self.assertEqual(dict(result["kit_buffers_inserted"]), {"sg13g2_buf_2": 1})
        self.assertEqual(len(check_cells.faults_of(result)), 1)

    def test_a_ddcd_offered_as_a_buffer_fails(self):
        faults = check_cells.faults_of(run("synthesised_clean.v", "repaired_clean.v", "buffers_ddcd.txt"))
        self.assertEqual(faults, ["OpenROAD lists fitswing_ddcd_4 as a usable buffer"])


class Command(unittest.TestCase):
    def test_exit_codes(self):
        clean = [case("synthesised_clean.v"), case("repaired_clean.v"), case("buffers_kit.txt")]
        code, out = main_quietly(clean)
        self.assertEqual(code, 0)
        self.assertIn("summary synthesised=0 repaired=0 added_by_repair=0 kit_buffers_inserted=1 buffer_candidates=0",
                      out)
        self.assertEqual(main_quietly([case("synthesised_rxen.v")] + clean[1:])[0], 1)
        self.assertEqual(main_quietly([case("netlist_garbled.v")] + clean[1:])[0], 2)
        self.assertEqual(main_quietly(clean[:2] + [case("no_such_report.txt")])[0], 2)

    def test_probe_reports_and_passes_but_not_on_a_garbled_input(self):
        code, out = main_quietly(["--probe", case("synthesised_rxen.v"), case("repaired_ddcd.v"),
                                  case("buffers_ddcd.txt")])
        self.assertEqual(code, 0)
        self.assertIn("summary synthesised=1 repaired=1 added_by_repair=1 kit_buffers_inserted=1 buffer_candidates=1",
                      out)
        self.assertEqual(main_quietly(["--probe", case("synthesised_clean.v"), case("repaired_clean.v"),
                                       case("buffers_short.txt")])[0], 2)


if __name__ == "__main__":
    unittest.main()
