# ============================================================================
# test_datasheet_plots.py   tests of the datasheet plots' readers
# ============================================================================
import contextlib
import io
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
sys.path.insert(0, os.path.join(HERE, "..", "doc", "plots"))
import datasheet_plots as plots  # noqa: E402
import linearity  # noqa: E402
import model_bench  # noqa: E402

HEADER = "row,where,value,unit,netlist"
VALUES = [
    HEADER,
    "convert_typical,tt vin=0.55957,0.0,LSB,schematic",
    "codes_16dc,tt vin=0.55957,0.0,LSB,schematic",
    "codes_16dc,tt vin=0.000586,1.0,LSB,schematic",
    "codes_16dc,ss vin=1.199414,2.0,LSB,schematic",
    "supply_current,tt,78.5946,uA,schematic",
    "ron_top,ss,3.0278,kOhm,schematic",
]
POST_LOG = [
    "frame 0.4255 to 2.4255 us: code 512 of 0.600586 V, 0 LSB from ideal",
    "i_vdd_ua = 45.4841",
    "i_vref_ua = 0.486808",
    "i_vrefr_ua = 32.6226",
    "i_vcm_ua = -0.00103472",
    "i_total_ua = 78.5946",
]


def write(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


class SpecFolder(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.spec = self.tmp.name
        self.values = write(os.path.join(self.spec, "values.csv"), VALUES)
        self.log = write(os.path.join(self.spec, "power", "tt", "post.log"), POST_LOG)

    def tearDown(self):
        self.tmp.cleanup()

    def located(self):
        return [(self.spec, e) for e in plots.read_values(self.values)]

    # ---- values.csv
    def test_values_read(self):
        rows = plots.read_values(self.values)
        self.assertEqual(len(rows), len(VALUES) - 1)
        self.assertEqual(rows[4]["row"], "supply_current")
        self.assertEqual(rows[4]["value"], 78.5946)

    def test_missing_column_fails(self):
        for column in ["row", "where", "value", "unit", "netlist"]:
            with self.subTest(column=column):
                names = HEADER.split(",")
                keep = [i for i, n in enumerate(names) if n != column]
                lines = [",".join(line.split(",")[i] for i in keep) for line in VALUES]
                write(self.values, lines)
                with self.assertRaises(plots.SpecDataError):
                    plots.read_values(self.values)

    def test_garbled_value_fails(self):
        write(self.values, VALUES + ["codes_16dc,ff vin=0.1,zero,LSB,schematic"])
        with self.assertRaises(plots.SpecDataError):
            plots.read_values(self.values)

    def test_short_row_fails(self):
        write(self.values, VALUES + ["codes_16dc,ff vin=0.1,0.0"])
        with self.assertRaises(plots.SpecDataError):
            plots.read_values(self.values)

    def test_missing_values_file_fails(self):
        with self.assertRaises(plots.SpecDataError):
            plots.read_values(os.path.join(self.spec, "none.csv"))

    # ---- code errors
    def test_code_errors_by_corner(self):
        errors = plots.code_errors(plots.read_values(self.values))
        self.assertEqual(errors, {"tt": [(0.000586, 1.0), (0.55957, 0.0)],
                                  "ss": [(1.199414, 2.0)]})

    def test_no_code_rows_fails(self):
        write(self.values, [line for line in VALUES if not line.startswith("codes_16dc")])
        with self.assertRaises(plots.SpecDataError):
            plots.code_errors(plots.read_values(self.values))

    def test_unread_condition_fails(self):
        write(self.values, VALUES + ["codes_16dc,ff code=12,0.0,LSB,schematic"])
        with self.assertRaises(plots.SpecDataError):
            plots.code_errors(plots.read_values(self.values))

    def test_wrong_code_unit_fails(self):
        write(self.values, VALUES + ["codes_16dc,ff vin=0.2,0.0,mV,schematic"])
        with self.assertRaises(plots.SpecDataError):
            plots.code_errors(plots.read_values(self.values))

    # ---- supply current
    def test_current_parts(self):
        corner, total, parts = plots.supply_current(self.located())
        self.assertEqual((corner, total), ("tt", 78.5946))
        self.assertEqual(parts, {"vdd": 45.4841, "vref": 0.486808, "vrefr": 32.6226,
                                 "vcm": -0.00103472})

    def test_run_folder_of_conditions(self):
        self.assertEqual(plots.run_folder("spec", "ripple", "ss temp=125 vdd=1.8"),
                         os.path.join("spec", "ripple", "ss_temp_125_vdd_1.8"))

    def test_missing_part_fails(self):
        write(self.log, [line for line in POST_LOG if not line.startswith("i_vrefr")])
        with self.assertRaises(plots.SpecDataError):
            plots.supply_current(self.located())

    def test_total_of_another_run_fails(self):
        write(self.values, [line.replace("78.5946", "157.189") for line in VALUES])
        with self.assertRaises(plots.SpecDataError):
            plots.supply_current(self.located())

    def test_missing_total_fails(self):
        write(self.log, POST_LOG[:-1])
        with self.assertRaises(plots.SpecDataError):
            plots.supply_current(self.located())

    def test_missing_power_log_fails(self):
        os.remove(self.log)
        with self.assertRaises(plots.SpecDataError):
            plots.supply_current(self.located())

    def test_two_current_rows_fail(self):
        write(self.values, VALUES + ["supply_current,ff,80.0,uA,schematic"])
        with self.assertRaises(plots.SpecDataError):
            plots.supply_current(self.located())

    # ---- model runs
    def model_rows(self, values):
        """dnl_model rows at three seeds of the given values, in that order."""
        return [(self.spec, {"row": "dnl_model", "where": f"ss temp=125 sample {k}",
                             "value": v, "unit": "LSB", "netlist": "schematic"})
                for k, v in enumerate(values, start=1)]

    def test_model_run_picks_greatest_in_both_orders(self):
        for values, seed in (([0.1, 0.3, 0.2], 2), ([0.3, 0.1, 0.2], 1), ([0.1, 0.2, 0.3], 3)):
            with self.subTest(values=values):
                _, where, value = plots.model_run(self.model_rows(values), "dnl_model", True)
                self.assertEqual((where, value), (f"ss temp=125 sample {seed}", 0.3))

    def test_model_run_picks_least_in_both_orders(self):
        for values, seed in (([58.0, 57.5, 59.0], 2), ([57.5, 58.0, 59.0], 1)):
            with self.subTest(values=values):
                _, where, value = plots.model_run(self.model_rows(values), "dnl_model", False)
                self.assertEqual((where, value), (f"ss temp=125 sample {seed}", 57.5))

    def test_model_run_of_no_row_fails(self):
        with self.assertRaises(plots.SpecDataError):
            plots.model_run(self.located(), "dnl_model", True)

    def test_recomputed_figure_must_be_the_rows(self):
        plots.checked("dnl_model", "ss", 0.138142, 0.1381423)
        for figure in (0.276284, 0.069071, -0.138142, 0.1391):
            with self.subTest(figure=figure), self.assertRaises(plots.SpecDataError):
                plots.checked("dnl_model", "ss", 0.138142, figure)

    def write_model_records(self, where, step_code=None):
        """A ramp of about 256 hits a code (one code twice as wide if step_code)
        and a full-scale coherent sine, as the model bench writes them."""
        folder = plots.run_folder(self.spec, "model", where)
        position = np.linspace(-6, 1030, model_bench.RAMP_CODES, endpoint=False)
        if step_code is not None:
            position = np.where(position >= step_code + 1, position - 1.0, position)
            position = np.where((position >= step_code) & (position < step_code + 1),
                                step_code, position)
        ramp = np.clip(np.floor(position), 0, 1023).astype(int)
        k = np.arange(model_bench.SINE_CODES)
        sine = np.floor(511.5 + 500 * np.sin(2 * np.pi * model_bench.SINE_CYCLES * k
                                             / model_bench.SINE_CODES) + 0.5).astype(int)
        write(os.path.join(folder, "codes_ramp.txt"), [str(c) for c in ramp])
        write(os.path.join(folder, "codes_sine.txt"), [str(c) for c in sine])
        return (linearity.density(ramp)["dnl_abs_lsb"],
                linearity.spectrum(sine, model_bench.SINE_CYCLES)["sndr_db"])

    def test_density_of_the_worst_seed(self):
        dnl_flat, _ = self.write_model_records("ss temp=125 sample 1")
        dnl_wide, _ = self.write_model_records("ss temp=125 sample 2", step_code=300)
        self.assertGreater(dnl_wide, 0.9)
        values = {1: dnl_flat, 2: dnl_wide}
        for order in ((1, 2), (2, 1)):
            with self.subTest(order=order):
                located = [(self.spec, {"row": "dnl_model", "value": values[k], "unit": "LSB",
                                        "where": f"ss temp=125 sample {k}", "netlist": "schematic"})
                           for k in order]
                where, table = plots.density_of(located, "dnl_model", greatest=True)
                self.assertEqual(where, "ss temp=125 sample 2")
                self.assertAlmostEqual(np.nanmax(table["dnl"]), dnl_wide, places=6)

    def test_missing_record_fails(self):
        located = self.model_rows([0.1])
        with self.assertRaises(plots.SpecDataError):
            plots.density_of(located, "dnl_model", greatest=True)

    # ---- command
    def run_main(self, argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = plots.main(argv)
        return status, out.getvalue(), err.getvalue()

    def test_command_writes_every_plot(self):
        dnl, sndr = self.write_model_records("tt")
        rows = [f"dnl_model_typical,tt,{dnl:.6g},LSB,schematic",
                f"dnl_model,tt,{dnl:.6g},LSB,schematic",
                f"sndr_model,tt,{sndr:.6g},dB,schematic"]
        write(self.values, VALUES + rows)
        paths = [os.path.join(self.spec, f"{n}.png") for n in ("codes", "current", "dnl", "sine")]
        status, out, err = self.run_main([self.spec, "--run", "test run", "--codes-png", paths[0],
                                          "--current-png", paths[1], "--dnl-png", paths[2],
                                          "--spectrum-png", paths[3]])
        self.assertEqual(status, 0, err)
        for path in paths:
            with open(path, "rb") as f:
                self.assertEqual(f.read(8), b"\x89PNG\r\n\x1a\n")

    def test_command_fails_in_one_line(self):
        write(self.values, [line.rsplit(",", 1)[0] for line in VALUES])
        status, out, err = self.run_main([self.spec, "--run", "test run", "--codes-png",
                                          os.path.join(self.spec, "a.png"), "--current-png",
                                          os.path.join(self.spec, "b.png"), "--dnl-png",
                                          os.path.join(self.spec, "c.png"), "--spectrum-png",
                                          os.path.join(self.spec, "d.png")])
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertEqual(len(err.strip().splitlines()), 1)
        self.assertIn("no column netlist", err)


if __name__ == "__main__":
    unittest.main()
