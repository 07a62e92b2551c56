# ============================================================================
# test_gradient_inl.py   tests of the placement reader and gradient INL
# ============================================================================
"""Known answers, both orders, bad input. Run: python3 -m unittest discover -s tests"""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "layout"))
import gradient_inl as g  # noqa: E402

DRAWN = os.path.join(HERE, "cases", "cdac_array.place")


def line(positions, axis="x"):
    """Units on a line: unit n at positions[n] along x (or y)."""
    return {n: (p, 0, p, 0.0) if axis == "x" else (0, p, 0.0, p)
            for n, p in enumerate(positions)}


def symmetric_line():
    """Pair k at 15 - k and 16 + k on 32 sites 0..31, the lower one first."""
    positions = [0] * 32
    for k in range(16):
        positions[2 * k], positions[2 * k + 1] = 15 - k, 16 + k
    return positions


def write(text):
    f = tempfile.NamedTemporaryFile("w", suffix=".place", delete=False)
    f.write(text)
    f.close()
    return f.name


# ---- known answers ---------------------------------------------------------

class KnownAnswers(unittest.TestCase):

    def test_symmetric_line(self):
        # Even codes cancel; at code 32 * (2k + 1) only unit 2k is left, whose
        # worst is the end site: 32 LSB * 0.1 % * 15.5 / 31 = 0.016 LSB.
        inl, code = g.gradient_inl(line(symmetric_line()), 0)
        self.assertAlmostEqual(inl, 0.016, places=9)
        self.assertEqual(code, 32 * 31)
        self.assertEqual(g.symmetric_pairs(line(symmetric_line())), 16)

    def test_one_pair_moved(self):
        # Units 1 and 30 change sites (0 and 16): pairs 0 and 15 no longer
        # mirror, codes 64..960 carry -16/31 of the gradient and code 928
        # adds unit 28's -14.5/31: 32 * 0.001 * 30.5 / 31 = 0.031484 LSB.
        positions = symmetric_line()
        positions[1], positions[30] = positions[30], positions[1]
        inl, code = g.gradient_inl(line(positions), 0)
        self.assertAlmostEqual(inl, 32 * 0.001 * 30.5 / 31, places=9)
        self.assertEqual(code, 928)
        self.assertEqual(g.symmetric_pairs(line(positions)), 14)

    def test_row_by_row_line(self):
        # Unit n at site n: the first 16 units are the low half, so code 512
        # is off by 32 * 0.001 * (120 - 248) / 31 = -0.1321 LSB.
        inl, code = g.gradient_inl(line(range(32)), 0)
        self.assertAlmostEqual(inl, 32 * 0.001 * 128 / 31, places=9)
        self.assertEqual(code, 512)

    def test_gradient_scales(self):
        inl, _ = g.gradient_inl(line(range(32)), 0, gradient=0.002)
        self.assertAlmostEqual(inl, 2 * 32 * 0.001 * 128 / 31, places=9)

    def test_drawn_map(self):
        units, dummies = g.read(DRAWN)
        self.assertEqual(len(dummies), 28)
        self.assertEqual(g.symmetric_pairs(units), 16)
        inl, _, _ = g.worst_inl(units)
        self.assertAlmostEqual(inl, 0.016, places=9)
        self.assertGreater(g.worst_inl(g.row_by_row(units))[0], 0.1)


# ---- the worst direction, found whichever way it lies ----------------------

class WorstDirection(unittest.TestCase):

    def assertWorst(self, axis, flat_angle):
        """A row-by-row line along `axis` is flat at `flat_angle` only."""
        units = line(range(32), axis)
        self.assertAlmostEqual(g.gradient_inl(units, flat_angle)[0], 0.0, places=12)
        inl, _, angle = g.worst_inl(units)
        self.assertAlmostEqual(inl, 32 * 0.001 * 128 / 31, places=9)
        self.assertNotEqual(angle, flat_angle)

    def test_along_x(self):
        self.assertWorst("x", 90)

    def test_along_y(self):
        self.assertWorst("y", 0)


# ---- bad input -------------------------------------------------------------

class BadInput(unittest.TestCase):

    def lines(self, units=range(32)):
        return "".join(f"unit {n} {n} 0 {n}.0 0.0\n" for n in units)

    def assertFails(self, text):
        path = write(text)
        self.addCleanup(os.unlink, path)
        with self.assertRaises(g.PlacementError):
            g.read(path)
        err = io.StringIO()
        with redirect_stderr(err), redirect_stdout(io.StringIO()):
            self.assertEqual(g.main(["gradient_inl.py", path]), 1)
        self.assertIn("gradient_inl:", err.getvalue())

    def test_good_file_reads(self):
        path = write("# comment\n" + self.lines() + "dummy - -1 0 -1.0 0.0\n")
        self.addCleanup(os.unlink, path)
        units, dummies = g.read(path)
        self.assertEqual(len(units), 32)
        self.assertEqual(dummies, [(-1, 0)])

    def test_missing_file(self):
        with self.assertRaises(g.PlacementError):
            g.read(os.path.join(HERE, "cases", "no_such.place"))

    def test_empty_file(self):
        self.assertFails("")

    def test_unit_missing(self):
        self.assertFails(self.lines(range(31)))

    def test_not_a_number(self):
        self.assertFails(self.lines().replace("unit 5 5 0 5.0", "unit 5 5 0 five"))

    def test_truncated_line(self):
        self.assertFails(self.lines().replace("unit 7 7 0 7.0 0.0", "unit 7 7 0"))

    def test_unit_twice(self):
        self.assertFails(self.lines() + "unit 3 40 0 40.0 0.0\n")

    def test_tile_twice(self):
        self.assertFails(self.lines().replace("unit 9 9 0", "unit 9 8 0"))

    def test_unit_out_of_range(self):
        self.assertFails(self.lines(range(31)) + "unit 32 31 0 31.0 0.0\n")


if __name__ == "__main__":
    unittest.main()
