import os
import unittest

import liberty
from liberty import LibertyError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.normpath(os.path.join(HERE, "..", "cases", "characterise"))


def case(name):
    return os.path.join(CASES, name)


def arc(library):
    return liberty.timing(liberty.pin(library.cell("small_buf"), "X"), "A")


# GOOD FILE

class SmallLibrary(unittest.TestCase):
    def setUp(self):
        self.library = liberty.read(case("small.lib"))

    def test_attributes(self):
        self.assertEqual(self.library.name, "small")
        self.assertEqual(self.library.number("nom_voltage"), 1.2)
        self.assertEqual(self.library.unit("capacitive_load_unit"), "1,pf")
        self.assertEqual(self.library.unit("time_unit"), "1ns")
        self.assertEqual(liberty.pin(self.library.cell("small_buf"), "A").number("capacitance"), 0.002)

    def test_leakage(self):
        self.assertEqual(liberty.leakage(self.library.cell("small_buf")), [("!A", 12.5), ("A", 30.0)])

    def test_table_from_template(self):
        table = self.library.table(arc(self.library).only("cell_rise"))
        self.assertEqual(table.index_1, [0.1, 1.0])
        self.assertEqual(table.index_2, [0.001, 0.01, 0.1])
        self.assertEqual(table.at(0.1, 0.001), 0.11)
        self.assertEqual(table.at(1, 0.1), 0.23)

    def test_table_with_own_index(self):
        table = self.library.table(arc(self.library).only("cell_fall"))
        self.assertEqual(table.at(0.2, 0.02), 1.2)
        self.assertEqual(table.at(2, 0.002), 2.1)

    def test_off_grid(self):
        table = self.library.table(arc(self.library).only("cell_rise"))
        with self.assertRaisesRegex(LibertyError, "not a grid point"):
            table.at(0.5, 0.01)
        with self.assertRaisesRegex(LibertyError, "not a grid point"):
            table.at(0.1, 0.011)
        with self.assertRaisesRegex(LibertyError, "read with one"):
            table.at(0.1)

    def test_missing_cell(self):
        with self.assertRaisesRegex(LibertyError, "no cell small_inv"):
            self.library.cell("small_inv")

    def test_missing_pin(self):
        with self.assertRaisesRegex(LibertyError, "no pin EN"):
            liberty.pin(self.library.cell("small_buf"), "EN")

    def test_missing_arc(self):
        with self.assertRaisesRegex(LibertyError, "0 timing groups from EN"):
            liberty.timing(liberty.pin(self.library.cell("small_buf"), "X"), "EN")

    def test_missing_attribute(self):
        with self.assertRaisesRegex(LibertyError, "no attribute voltage_unit"):
            self.library.attribute("voltage_unit")


# BAD FILES

class BadFiles(unittest.TestCase):
    def test_missing_file(self):
        with self.assertRaisesRegex(LibertyError, "cannot read"):
            liberty.read(case("absent.lib"))

    def test_garbled(self):
        with self.assertRaisesRegex(LibertyError, r"garbled.lib line 21: ':' or '\(' expected"):
            liberty.read(case("garbled.lib"))

    def test_unclosed(self):
        with self.assertRaisesRegex(LibertyError, "not closed"):
            liberty.read(case("unclosed.lib"))

    def test_comment_not_closed(self):
        with self.assertRaisesRegex(LibertyError, "comment not closed"):
            liberty.read(case("comment.lib"))

    def test_row_count(self):
        library = liberty.read(case("rows.lib"))
        with self.assertRaisesRegex(LibertyError, "3 rows of values, index_1 has 2"):
            library.table(arc(library).only("cell_rise"))

    def test_row_length(self):
        library = liberty.read(case("columns.lib"))
        with self.assertRaisesRegex(LibertyError, "row 1 has 2 values, index_2 has 3"):
            library.table(arc(library).only("cell_fall"))

    def test_garbled_number(self):
        library = liberty.read(case("number.lib"))
        with self.assertRaisesRegex(LibertyError, "'2.2x' is not a number"):
            library.table(arc(library).only("cell_fall"))

    def test_decreasing_index(self):
        library = liberty.read(case("decreasing.lib"))
        with self.assertRaisesRegex(LibertyError, "does not increase"):
            library.table(arc(library).only("cell_fall"))


class Syntax(unittest.TestCase):
    def test_text_after_library(self):
        with self.assertRaisesRegex(LibertyError, "after the library group"):
            liberty.parse("library (a) { }\ncell (b) { }\n")

    def test_twice_given(self):
        with self.assertRaisesRegex(LibertyError, "given twice"):
            liberty.parse("library (a) { time_unit : \"1ns\"; time_unit : \"1ps\"; }")

    def test_string_across_lines(self):
        with self.assertRaisesRegex(LibertyError, "not closed on its line"):
            liberty.parse('library (a) { time_unit : "1ns\n; }')

    def test_stray_backslash(self):
        with self.assertRaisesRegex(LibertyError, "backslash must end its line"):
            liberty.parse("library (a) { values (\"1\") \\ ; }")

    def test_no_library(self):
        with self.assertRaisesRegex(LibertyError, "must begin with a library group"):
            liberty.parse("cell (a) { }")

    def test_empty(self):
        with self.assertRaisesRegex(LibertyError, "ends inside a statement"):
            liberty.parse("")

    def test_not_a_number(self):
        for text in ("nan", "inf", "1_0", "0x10", ""):
            with self.subTest(text=text):
                with self.assertRaises(LibertyError):
                    liberty.number(text, "test")

    def test_numbers(self):
        self.assertEqual(liberty.numbers(["1, .5", "-2e-3"], "test"), [1.0, 0.5, -0.002])

    def test_one_index_table(self):
        library = liberty.parse('library (a) { cell (b) { t (scalar) { index_1 ("1, 2"); values ("3, 4"); } } }')
        table = library.table(library.cell("b").only("t"))
        self.assertEqual(table.at(2), 4.0)
        with self.assertRaisesRegex(LibertyError, "read with two"):
            table.at(2, 1)

    def test_one_index_table_length(self):
        library = liberty.parse('library (a) { cell (b) { t (scalar) { index_1 ("1, 2"); values ("3"); } } }')
        with self.assertRaisesRegex(LibertyError, "1 values, index_1 has 2"):
            library.table(library.cell("b").only("t"))

    def test_missing_template(self):
        library = liberty.parse('library (a) { cell (b) { t (t9) { values ("3"); } } }')
        with self.assertRaisesRegex(LibertyError, "no table template t9"):
            library.table(library.cell("b").only("t"))


if __name__ == "__main__":
    unittest.main()
