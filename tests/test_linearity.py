# ============================================================================
# test_linearity.py   tests of code density, spectrum and their tables
# ============================================================================
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import linearity  # noqa: E402
import linearity_plots  # noqa: E402

BITS = 10
FULL = 1 << BITS
STEPS_PER_LSB = 256


# ---- records with a known answer -------------------------------------------
def ramp_codes(transitions):
    """Codes of a ramp from -6 to 1030 LSB, exactly 256 samples an LSB.

    transitions: the input (in LSB) of the step into each code 1 to 1023.
    Samples sit half a step off the grid, so a transition on a multiple of
    1/256 LSB gives exact hit counts.
    """
    steps = np.arange(-6 * STEPS_PER_LSB, 1030 * STEPS_PER_LSB)
    vin = (steps + 0.5) / STEPS_PER_LSB
    return np.searchsorted(np.asarray(transitions, dtype=float), vin, side="right")


def ideal_transitions():
    return np.arange(1, FULL, dtype=float)


def codes_of_hits(hits):
    """A code list (in code order) with the given hits a code."""
    return np.repeat(np.arange(FULL), hits)


def quantised_sine(mid, amp, cycles, n, lsb=1.2 / FULL):
    """An ideal 10-bit quantiser, floor(VIN/LSB) clipped, of a coherent sine."""
    vin = mid + amp * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    return np.clip(np.floor(vin / lsb), 0, FULL - 1).astype(int)


def write_lines(folder, name, lines, end="\n"):
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write("\n".join(lines) + end)
    return path


def run_main(argv):
    """(exit status, stdout, stderr) of linearity.main."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            status = linearity.main(argv)
        except SystemExit as e:
            status = e.code
    return status, out.getvalue(), err.getvalue()


# ---- code density ----------------------------------------------------------
class Density(unittest.TestCase):
    def test_known_ramp(self):
        result = linearity.density(ramp_codes(ideal_transitions()), BITS)
        self.assertEqual(result["hits_per_code"], 256.0)
        self.assertEqual(result["dnl_abs_lsb"], 0.0)
        self.assertEqual(result["inl_abs_lsb"], 0.0)
        self.assertEqual(result["missing_codes"], 0)
        self.assertEqual(len(result["dnl"]), FULL - 2)
        self.assertEqual(len(result["inl"]), FULL - 1)

    def test_model_bench_ramp(self):
        # the model bench's ramp: 262144 conversions from -6 to 1030 LSB
        n = 262144
        vin = -6 + 1036 * np.arange(n) / n
        codes = np.searchsorted(ideal_transitions(), vin, side="right")
        result = linearity.density(codes, BITS)
        self.assertAlmostEqual(result["hits_per_code"], n / 1036, delta=0.05)
        self.assertLess(result["dnl_abs_lsb"], 1.5 / 253)
        self.assertLess(result["inl_abs_lsb"], 1.5 / 253)
        self.assertEqual(result["missing_codes"], 0)

    def test_one_missing_code(self):
        transitions = ideal_transitions()
        transitions[700] = 700.0          # the step into code 701 moves onto code 700's
        result = linearity.density(ramp_codes(transitions), BITS)
        self.assertEqual(result["missing"], [700])
        self.assertEqual(result["missing_codes"], 1)
        self.assertEqual(result["dnl"][700 - 1], -1.0)
        self.assertEqual(result["dnl"][701 - 1], 1.0)
        self.assertEqual(result["dnl_abs_lsb"], 1.0)

    def test_double_width_code(self):
        # code 500 spans 499.5 to 501.5 LSB; codes 499 and 501 keep half an LSB
        transitions = ideal_transitions()
        transitions[500 - 1] = 499.5
        transitions[501 - 1] = 501.5
        result = linearity.density(ramp_codes(transitions), BITS)
        dnl, inl = result["dnl"], result["inl"]
        self.assertEqual(dnl[500 - 1], 1.0)
        self.assertEqual(dnl[499 - 1], -0.5)
        self.assertEqual(dnl[501 - 1], -0.5)
        self.assertEqual(result["dnl_worst_lsb"], 1.0)
        self.assertEqual(result["dnl_worst_code"], 500)

        # INL of code k is the offset of the step into code k
        self.assertEqual(inl[499 - 1], 0.0)
        self.assertEqual(inl[500 - 1], -0.5)
        self.assertEqual(inl[501 - 1], 0.5)
        self.assertEqual(inl[502 - 1], 0.0)
        self.assertEqual(inl[501 - 1] - inl[500 - 1], 1.0)
        self.assertEqual(result["inl_abs_lsb"], 0.5)

    def test_missing_end_codes_count(self):
        hits = np.full(FULL, 10)
        hits[0] = 0
        hits[FULL - 1] = 0
        result = linearity.density(codes_of_hits(hits), BITS)
        self.assertEqual(result["missing"], [0, FULL - 1])
        self.assertEqual(result["dnl_abs_lsb"], 0.0)

    def test_worsts_in_both_orders(self):
        # (hits changes from 250, worst DNL and code, worst INL and code)
        cases = [
            ({100: +100, 800: -75, 900: -25}, (+0.4, 100), (+0.4, 101)),
            ({100: -100, 800: +75, 900: +25}, (-0.4, 100), (-0.4, 101)),
            ({100: -75, 800: +100, 900: -25}, (+0.4, 800), (-0.3, 101)),
            ({100: +75, 800: -100, 900: +25}, (-0.4, 800), (+0.3, 101)),
            ({100: +25, 500: -100, 900: +75}, (-0.4, 500), (-0.3, 501)),
            ({100: -25, 500: +100, 900: -75}, (+0.4, 500), (+0.3, 501)),
        ]
        for changes, (dnl, dnl_code), (inl, inl_code) in cases:
            with self.subTest(changes=changes):
                hits = np.full(FULL, 250)
                for code, change in changes.items():
                    hits[code] += change
                result = linearity.density(codes_of_hits(hits), BITS)
                self.assertAlmostEqual(result["dnl_worst_lsb"], dnl, places=12)
                self.assertEqual(result["dnl_worst_code"], dnl_code)
                self.assertAlmostEqual(result["dnl_abs_lsb"], abs(dnl), places=12)
                self.assertAlmostEqual(result["inl_worst_lsb"], inl, places=12)
                self.assertEqual(result["inl_worst_code"], inl_code)
                self.assertAlmostEqual(result["inl_abs_lsb"], abs(inl), places=12)

    def test_no_inner_hits_fails(self):
        hits = np.zeros(FULL, dtype=int)
        hits[0] = 5
        with self.assertRaises(ValueError):
            linearity.density(codes_of_hits(hits), BITS)


# ---- code files and the command --------------------------------------------
class CodeFiles(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = self.tmp.name
        self.codes = [str(c) for c in ramp_codes(ideal_transitions())]

    def tearDown(self):
        self.tmp.cleanup()

    def assert_fails(self, argv, words):
        status, out, err = run_main(argv)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")
        self.assertEqual(len(err.strip().splitlines()), 1, err)
        self.assertIn(words, err)

    def test_density_command(self):
        path = write_lines(self.dir, "ramp.txt", self.codes)
        table = os.path.join(self.dir, "density.csv")
        status, out, err = run_main(["density", path, "--expect", str(len(self.codes)),
                                     "--table", table])
        self.assertEqual(status, 0, err)
        self.assertEqual(out.splitlines(), ["hits_per_code = 256", "dnl_abs_lsb = 0",
                                            "inl_abs_lsb = 0", "missing_codes = 0"])
        rows = linearity_plots.read_density_table(table)
        self.assertEqual(len(rows["code"]), FULL)
        self.assertTrue(math.isnan(rows["dnl"][0]) and math.isnan(rows["dnl"][FULL - 1]))
        self.assertTrue(math.isnan(rows["inl"][0]))
        self.assertEqual(rows["hits"][FULL - 1], 7 * 256)

    def test_missing_file_fails(self):
        self.assert_fails(["density", os.path.join(self.dir, "none.txt"), "--expect", "5"],
                          "can't read")

    def test_truncated_file_fails(self):
        path = write_lines(self.dir, "short.txt", self.codes[:-1000])
        self.assert_fails(["density", path, "--expect", str(len(self.codes))], "expected")

    def test_cut_last_line_fails(self):
        path = write_lines(self.dir, "cut.txt", self.codes, end="")
        self.assert_fails(["density", path, "--expect", str(len(self.codes))], "truncated")

    def test_too_many_codes_fails(self):
        path = write_lines(self.dir, "long.txt", self.codes + ["512"])
        self.assert_fails(["density", path, "--expect", str(len(self.codes))], "expected")

    def test_empty_file_fails(self):
        path = write_lines(self.dir, "empty.txt", [], end="")
        self.assert_fails(["density", path, "--expect", "1"], "no codes")

    def assert_bad_line_fails(self, bad_lines, index, words):
        for bad in bad_lines:
            with self.subTest(line=bad):
                lines = list(self.codes)
                lines[index] = bad
                path = write_lines(self.dir, "bad.txt", lines)
                self.assert_fails(["density", path, "--expect", str(len(lines))], words)

    def test_garbled_line_fails(self):
        self.assert_bad_line_fails(["51x", "", "5.0", "0x1f", "12 13"], 4000, ":4001: not a code")

    def test_code_out_of_range_fails(self):
        self.assert_bad_line_fails(["1024", "-1"], 17, ":18: code")

    def test_sine_needs_cycles(self):
        path = write_lines(self.dir, "sine.txt", ["1", "2"])
        self.assert_fails(["sine", path, "--expect", "2"], "--cycles")


# ---- spectrum --------------------------------------------------------------
class Spectrum(unittest.TestCase):
    N, CYCLES = 4096, 385

    def test_ideal_quantiser_sndr(self):
        # 6.02 N + 1.76 dB, less the backoff of 0.55 V peak from 0.6 V
        backoff_db = 20 * math.log10(0.55 / 0.6)
        expected = 6.02 * BITS + 1.76 + backoff_db
        codes = quantised_sine(0.6, 0.55, self.CYCLES, self.N)
        with tempfile.TemporaryDirectory() as folder:
            path = write_lines(folder, "sine.txt", [str(c) for c in codes])
            table = os.path.join(folder, "spectrum.csv")
            status, out, err = run_main(["sine", path, "--expect", str(self.N),
                                         "--cycles", str(self.CYCLES), "--table", table])
            self.assertEqual(status, 0, err)
            figures = dict(line.split(" = ") for line in out.splitlines())
            self.assertEqual(list(figures), ["sndr_db", "sfdr_db"])
            self.assertAlmostEqual(float(figures["sndr_db"]), expected, delta=0.5)
            rows = linearity_plots.read_spectrum_table(table)
        self.assertEqual(len(rows["bin"]), self.N // 2 + 1)
        self.assertAlmostEqual(rows["dbfs"][self.CYCLES], backoff_db, delta=0.05)

    def test_third_harmonic_spur(self):
        amp = 500.0
        k = np.arange(self.N)
        phase = 2 * np.pi * self.CYCLES * k / self.N
        codes = 512 + amp * np.sin(phase) + amp * 10 ** (-70 / 20) * np.sin(3 * phase)
        result = linearity.spectrum(codes, self.CYCLES, BITS)
        self.assertAlmostEqual(result["sfdr_db"], 70.0, delta=0.5)
        self.assertEqual(result["spur_bin"], 3 * self.CYCLES)
        self.assertAlmostEqual(result["signal_dbfs"], 20 * math.log10(amp / 512), delta=0.01)

    def test_largest_spur_in_both_orders(self):
        # (second-harmonic dBc, third-harmonic dBc, the largest spur's bin)
        cases = [(-75, -70, 3 * self.CYCLES), (-70, -75, 2 * self.CYCLES)]
        k = np.arange(self.N)
        phase = 2 * np.pi * self.CYCLES * k / self.N
        for second, third, spur_bin in cases:
            with self.subTest(second=second, third=third):
                codes = (512 + 400 * np.sin(phase) + 400 * 10 ** (second / 20) * np.sin(2 * phase)
                         + 400 * 10 ** (third / 20) * np.sin(3 * phase))
                result = linearity.spectrum(codes, self.CYCLES, BITS)
                self.assertAlmostEqual(result["sfdr_db"], 70.0, delta=0.01)
                self.assertEqual(result["spur_bin"], spur_bin)
                noise = 10 ** (second / 10) + 10 ** (third / 10)
                self.assertAlmostEqual(result["sndr_db"], -10 * math.log10(noise), delta=0.01)

    def test_spur_below_the_signal_bin(self):
        # a spur below the signal's bin, so its index is not shifted
        k = np.arange(self.N)
        codes = (512 + 400 * np.sin(2 * np.pi * self.CYCLES * k / self.N)
                 + 4 * np.sin(2 * np.pi * 100 * k / self.N))
        result = linearity.spectrum(codes, self.CYCLES, BITS)
        self.assertEqual(result["spur_bin"], 100)
        self.assertAlmostEqual(result["sfdr_db"], 40.0, delta=0.01)

    def test_stuck_code_fails(self):
        with self.assertRaises(ValueError):
            linearity.spectrum(np.full(self.N, 512), self.CYCLES, BITS)

    def test_cycles_out_of_range_fails(self):
        for cycles in [0, self.N // 2, -3]:
            with self.subTest(cycles=cycles):
                with self.assertRaises(ValueError):
                    linearity.spectrum(np.zeros(self.N), cycles, BITS)


# ---- tables read back by the plots -------------------------------------------
class Tables(unittest.TestCase):
    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_lines(folder, "density.csv", ["code,hits,dnl", "0,5,", "1,5,0.0"])
            with self.assertRaises(linearity_plots.TableError):
                linearity_plots.read_density_table(path)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write_lines(folder, "spectrum.csv", ["bin,dbfs", "0,-3.0", "1,abc"])
            with self.assertRaises(linearity_plots.TableError):
                linearity_plots.read_spectrum_table(path)

    def test_missing_table_fails(self):
        with self.assertRaises(linearity_plots.TableError):
            linearity_plots.read_spectrum_table("/nonexistent/spectrum.csv")


if __name__ == "__main__":
    unittest.main()
