# ============================================================================
# test_crossings_table.py   tests of crossings/crossings_table.py
# ============================================================================
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "crossings"))
import crossings_table as ct  # noqa: E402

CONFIG = os.path.join(HERE, "cases", "crossings_two.toml")
HEADER = "row,where,value,unit,netlist\n"


class Values(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        _, self.corners, self.rows = ct.read_config(CONFIG)

    def tearDown(self):
        shutil.rmtree(self.dir)

    def values(self, text):
        path = os.path.join(self.dir, "values.csv")
        with open(path, "w") as f:
            f.write(text)
        return ct.read_values(path, self.rows, self.corners)

    def test_each_value_in_its_column_both_orders(self):
        for lines in (["settle_msb,slow_hot,7.5,ns,schematic\n", "settle_msb,fast_cold,3.25,ns,schematic\n"],
                      ["settle_msb,fast_cold,3.25,ns,schematic\n", "settle_msb,slow_hot,7.5,ns,schematic\n"]):
            table = ct.figure_table(self.rows, self.corners, self.values(HEADER + "".join(lines)))
            settle = next(ln for ln in table.splitlines() if ln.startswith("| settle_msb"))
            self.assertEqual(settle.split(" | ")[-2:], ["7.5", "3.25 |"])

    def test_missing_run_says_no_value(self):
        values = self.values(HEADER + "convert_far,slow_hot vin=1.199414,3,LSB,schematic\n")
        table = ct.figure_table(self.rows, self.corners, values)
        convert = next(ln for ln in table.splitlines() if ln.startswith("| convert_far"))
        self.assertTrue(convert.endswith("| 3 | no value |"))
        self.assertIn("at most 2", convert)

    def test_two_conditions_two_lines(self):
        values = self.values(HEADER + "convert_far,slow_hot vin=1.199414,3,LSB,schematic\n"
                             "convert_far,slow_hot vin=0.000586,1,LSB,schematic\n"
                             "convert_far,fast_cold vin=0.000586,0.5,LSB,schematic\n")
        table = ct.figure_table(self.rows, self.corners, values)
        lines = [ln for ln in table.splitlines() if ln.startswith("| convert_far")]
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[0].startswith("| convert_far (vin=0.000586)"))
        self.assertTrue(lines[0].endswith("| 1 | 0.5 |"))
        self.assertTrue(lines[1].endswith("| 3 | no value |"))

    def test_row_kept_to_one_crossing(self):
        # Outside its own crossing the row was not run: no failed run to report.
        for line, want in (("conversion_top_drift,fast_cold vin=0.001758,0.07,LSB,schematic\n",
                            "| not run | 0.07 |"),
                           ("settle_msb,fast_cold,3.25,ns,schematic\n", "| not run | no value |")):
            table = ct.figure_table(self.rows, self.corners, self.values(HEADER + line))
            drift = next(ln for ln in table.splitlines() if ln.startswith("| conversion_top_drift"))
            self.assertTrue(drift.endswith(want), drift)

    def test_bad_tables_fail(self):
        for text in ("", "a,b\n1,2\n",
                     HEADER + "settle_msb,nokit_corner,7.5,ns,schematic\n",
                     HEADER + "other_row,slow_hot,7.5,ns,schematic\n",
                     HEADER + "settle_msb,slow_hot,fast,ns,schematic\n",
                     HEADER + "settle_msb,slow_hot,7.5,ns,schematic\n" * 2):
            with self.assertRaises(ct.CrossingsError, msg=text):
                self.values(text)

    def test_missing_file_fails(self):
        with self.assertRaises(ct.CrossingsError):
            ct.read_values(os.path.join(self.dir, "none.csv"), self.rows, self.corners)


class Verdict(unittest.TestCase):
    def test_last_line(self):
        self.assertEqual(ct.verdict("row x, missed\nSIGNOFF FAIL\n\n"), "SIGNOFF FAIL")

    def test_no_verdict_fails(self):
        for log in ("", "row x, missed\nTraceback\n"):
            with self.assertRaises(ct.CrossingsError):
                ct.verdict(log)


if __name__ == "__main__":
    unittest.main()
