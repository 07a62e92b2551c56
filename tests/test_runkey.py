# ============================================================================
# test_runkey.py   tests of the converter deck runs' keys
# ============================================================================
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import blocks  # noqa: E402
import runkey  # noqa: E402

DECK = "benches/convert.sp"
HEADER = ["* ss vin=0.55957", ".option seed=1", ".temp -40", ".param vdd=1.7",
          ".param vin=0.55957"]
CELLS = ["* The cells of bench {bench}", ".subckt unit a b", "C1 a b 30f", ".ends unit"]


def write(path, lines):
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


class Lookup(unittest.TestCase):
    """A convert run's folder as signoff and post.py leave it, and an agree
    run's folder of the same name beside it."""

    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        spec = self.tmp.name
        self.twin = os.path.join(spec, "convert", "ss_vin_0.55957")
        self.mine = os.path.join(spec, "agree", "ss_vin_0.55957")
        os.makedirs(self.twin)
        os.makedirs(self.mine)
        write(os.path.join(self.twin, "run.sp"),
              ["* run at ss, 1.7 V, -40 C"] + HEADER[1:] + [".include cells.spice", "Xadc 1 2"])
        write(os.path.join(self.twin, "cells.spice"), [CELLS[0].format(bench="convert")] + CELLS[1:])
        write(os.path.join(self.twin, "run.log"), ["Circuit: bankcapsar convert", "Done"])
        self.header = os.path.join(self.mine, "header.spice")
        self.cells = os.path.join(self.mine, "cells.spice")
        write(self.header, HEADER)
        write(self.cells, [CELLS[0].format(bench="agree")] + CELLS[1:])

    def tearDown(self):
        self.tmp.cleanup()

    def lookup(self):
        return runkey.lookup("convert", DECK, self.header, self.cells, self.mine,
                             blocks.failure_lines)

    def test_same_run_is_found(self):
        self.assertTrue(runkey.write(self.twin, DECK, {"code": 477}))
        figures, twin = self.lookup()
        self.assertEqual(figures["code"], "477")
        self.assertEqual(os.path.abspath(twin), os.path.abspath(self.twin))

    def test_no_key_file(self):
        self.assertIsNone(self.lookup())

    def test_other_header(self):
        runkey.write(self.twin, DECK, {"code": 477})
        write(self.header, HEADER[:-1] + [".param vin=0.6"])
        self.assertIsNone(self.lookup())

    def test_other_netlist(self):
        runkey.write(self.twin, DECK, {"code": 477})
        write(self.cells, CELLS[:2] + ["C1 a b 31f", ".ends unit"])
        self.assertIsNone(self.lookup())

    def test_other_deck(self):
        runkey.write(self.twin, "benches/testmode.sp", {"code": 477})
        self.assertIsNone(self.lookup())

    def test_error_in_the_twins_log(self):
        runkey.write(self.twin, DECK, {"code": 477})
        write(os.path.join(self.twin, "run.log"), ["Error: no such vector v(done)"])
        self.assertIsNone(self.lookup())

    def test_deck_run_by_another_bench_gets_no_key(self):
        os.remove(os.path.join(self.twin, "run.sp"))
        self.assertFalse(runkey.write(self.twin, DECK, {"code": 477}))

    def test_sources_reach_the_logic(self):
        found = runkey.sources(DECK)
        self.assertIn("netlists/adc_core.spice", found)
        self.assertIn("build/logic/sar_logic_timed.vvp", found)


if __name__ == "__main__":
    unittest.main()
