# ============================================================================
# test_blocks.py   tests of the block runs' readers and the model benches
# ============================================================================
import contextlib
import io
import math
import os
import stat
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import blocks  # noqa: E402
import convert_bench  # noqa: E402
import model_bench  # noqa: E402

LSB = 1.2 / 1024


def write_script(folder, name, text):
    """An executable shell script standing in for a tool."""
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write("#!/bin/sh\n" + text)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


def block_runs(attenuation=0.8, top_total_ff=1000.0, vos_mv=-2.0, pre_uv=120.0, latch_uv=160.0):
    """Figures of the block runs with a known answer.

    The comparator runs' own attenuations (plates to TOP - TOPD) differ from
    the core's and from each other, so that a figure referred through the
    wrong one shows.
    """
    runs = {
        "units": {f"unit_ff_{i}": 36.0 for i in range(32)},
        "string": {f"tap_{k}": k / 32 for k in range(1, 32)},
        "core": {"attenuation": attenuation, "top_total_ff": top_total_ff,
                 "topd_total_ff": 1400.0, "vref_drop_uv": 2.0},
        "offset": {"vos_mv": vos_mv, "attenuation": 0.75},
        "noise": {"gain_dc": 10.0, "band_hz": 2.5e8, "pre_uv": pre_uv, "latch_part_uv": latch_uv,
                  "vn_rms_uv": math.hypot(pre_uv, latch_uv), "attenuation": 0.7},
    }
    runs["string"]["vrefr_drop_mv"] = 0.65
    runs["string"]["vrefrn_rise_mv"] = 0.49
    runs["core"].update({f"vin_grid_{k}": 0.1 * k for k in range(blocks.DROPS)})
    runs["core"].update({f"vin_drop_uv_{k}": -100.0 * 0.1 * k for k in range(blocks.DROPS)})
    runs["core"][f"vin_drop_uv_{blocks.DROPS - 1}"] = 300.0
    return runs


COND = {"header": "h", "netlist": "n", "corner": "tt", "temp": 27.0, "vref": 1.2, "seed": 3}


# ---- ngspice logs ----------------------------------------------------------
class Logs(unittest.TestCase):
    def test_figures(self):
        text = ("Circuit: t\nband_hz             =  2.433916e+08\nband_hz = 2.4339160e+08\n"
                "vos_mv = -4.1e+00\nv(top) = 0.9 V\nnote = nan\n")
        figures = blocks.parse_figures(text)
        self.assertEqual(figures["band_hz"], 2.433916e8)
        self.assertEqual(figures["vos_mv"], -4.1)
        self.assertNotIn("v(top)", figures)
        self.assertTrue(math.isnan(figures["note"]))

    def test_failures(self):
        text = ("Warning: Eta0 = -0.0286127 is negative.\nNote: Dynamic gmin stepping completed\n"
                "Error: RHS \"(1 - a)\" invalid\ndoAnalyses: TRAN:  Timestep too small\n"
                "Warning from checkvalid: vector a is not available or has zero length.\n"
                "run simulation(s) aborted\n")
        failed = blocks.failure_lines(text)
        self.assertEqual(len(failed), 4)
        self.assertTrue(failed[0].startswith("Error"))
        self.assertEqual(blocks.failure_lines(text.split("Error")[0]), [])


class Conditions(unittest.TestCase):
    def environ(self, folder, **more):
        header = os.path.join(folder, "header.spice")
        netlist = os.path.join(folder, "cells.spice")
        for path in [header, netlist]:
            open(path, "w").close()
        env = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": "ss",
               "SIGNOFF_TEMP": "-40", "SIGNOFF_VREF": "1.2", "SIGNOFF_SEED": ""}
        env.update(more)
        return env

    def test_seed(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(blocks.conditions(self.environ(folder))["seed"], 1)
            cond = blocks.conditions(self.environ(folder, SIGNOFF_SEED="17"))
            self.assertEqual((cond["seed"], cond["temp"], cond["vref"]), (17, -40.0, 1.2))

    def test_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            for key, word in [("SIGNOFF_SEED", "1.5"), ("SIGNOFF_TEMP", "cold"),
                              ("SIGNOFF_VREF", ""), ("SIGNOFF_HEADER", "/nonexistent/h.spice")]:
                with self.assertRaises(blocks.BlockRunError, msg=key):
                    blocks.conditions(self.environ(folder, **{key: word}))


# ---- decks -----------------------------------------------------------------
class Decks(unittest.TestCase):
    def test_body(self):
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "n"))
            with open(os.path.join(root, "deck.sp"), "w") as f:
                f.write("title line\n.include $ROOT/n/a.spice\nR1 a 0 1k\n")
            with open(os.path.join(root, "n", "a.spice"), "w") as f:
                f.write("* a\n.INCLUDE $ROOT/n/b.spice\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
            with open(os.path.join(root, "n", "b.spice"), "w") as f:
                f.write("* b\n")
            body = blocks.deck_body("deck.sp", root)
            self.assertEqual(body, ["* a", "* b", ".model m d_cosim sim_args=[\"./root/x.vvp\"]",
                                    "R1 a 0 1k"])
            with open(os.path.join(root, "deck.sp"), "a") as f:
                f.write(".include $ROOT/n/missing.spice\n")
            with self.assertRaises(blocks.BlockRunError):
                blocks.deck_body("deck.sp", root)

    def run_fake(self, script, want):
        """run_deck on a one-line deck, with `script` as ngspice."""
        with tempfile.TemporaryDirectory() as folder:
            tools = os.path.join(folder, "tools")
            os.makedirs(tools)
            write_script(tools, "ngspice", script)
            with open(os.path.join(folder, "deck.sp"), "w") as f:
                f.write("title\nR1 a 0 1k\n")
            out = os.path.join(folder, "out")
            os.makedirs(out)
            path = os.environ["PATH"]
            with mock.patch.dict(os.environ, {"PATH": tools + os.pathsep + path}), \
                 mock.patch.object(blocks, "ROOT", folder):
                figures = blocks.run_deck("one", "deck.sp", want, out, COND)
                with open(os.path.join(out, "one.sp")) as f:
                    deck = f.read().splitlines()
            return figures, deck

    def test_run(self):
        figures, deck = self.run_fake("echo 'vos_mv = 1.5'\n", ["vos_mv"])
        self.assertEqual(figures, {"vos_mv": 1.5})
        self.assertEqual(deck[1:], [".include h", ".include n", "R1 a 0 1k"])

    def test_run_fails(self):
        for script in ["echo 'vos_mv = 1.5'; exit 1\n", "echo 'other = 1'\n",
                       "echo 'vos_mv = nan'\n", "echo 'Error: no such node'; echo 'vos_mv = 1'\n"]:
            with self.assertRaises(blocks.BlockRunError, msg=script):
                self.run_fake(script, ["vos_mv"])


# ---- converter decks -------------------------------------------------------
# A stand-in post.py: one line of prose, the code, and the decks run so far.
FAKE_POST = """import os
print("TOP drift +0.0100 LSB at VIN over the conversion")
print("code = 477")
with open(os.path.join(os.environ["SIGNOFF_DIR"], "runs.txt")) as f:
    print(f"runs = {len(f.read().split())}")
"""


class ConverterDeck(unittest.TestCase):
    def test_runs_its_own_deck(self):
        """Each call runs the deck in its own folder and reads it there."""
        with tempfile.TemporaryDirectory() as root:
            tools = os.path.join(root, "tools")
            os.makedirs(tools)
            write_script(tools, "ngspice", "echo run >> runs.txt\n")
            os.makedirs(os.path.join(root, "benches"))
            with open(os.path.join(root, "benches", "convert.sp"), "w") as f:
                f.write("title\nR1 a 0 1k\n")
            with open(os.path.join(root, "benches", "post.py"), "w") as f:
                f.write(FAKE_POST)
            header, netlist = os.path.join(root, "h.spice"), os.path.join(root, "n.spice")
            for path in [header, netlist]:
                open(path, "w").close()
            env = {"PATH": tools + os.pathsep + os.environ["PATH"], "SIGNOFF_HEADER": header,
                   "SIGNOFF_NETLIST": netlist, "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": "-40",
                   "SIGNOFF_VREF": "1.2", "SIGNOFF_SEED": "", "SIGNOFF_DIR": "/nonexistent"}
            out = os.path.join(root, "out")
            os.makedirs(out)
            with mock.patch.dict(os.environ, env), mock.patch.object(blocks, "ROOT", root), \
                 contextlib.redirect_stdout(io.StringIO()) as printed:
                first = blocks.converter_deck("convert", "benches/convert.sp", out)
                second = blocks.converter_deck("convert", "benches/convert.sp", out)
            self.assertEqual((first, second), ({"code": 477.0, "runs": 1.0},
                                               {"code": 477.0, "runs": 2.0}))
            self.assertEqual(printed.getvalue().splitlines(),
                             ["TOP drift +0.0100 LSB at VIN over the conversion"] * 2)

    def test_convert_figures(self):
        transistors = {"code": 477.0, "abs_error_lsb": 0.0, "top_min_v": 0.5,
                       "top_headroom_v": 0.4}
        figures = convert_bench.convert_figures(transistors, 478, {"attenuation": 0.83})
        self.assertEqual(list(figures)[:3], ["code", "code_model", "gap_lsb"])
        self.assertEqual((figures["code"], figures["code_model"], figures["gap_lsb"]), (477, 478, 1))
        self.assertEqual((figures["abs_error_lsb"], figures["top_min_v"], figures["top_headroom_v"],
                          figures["attenuation"]), (0.0, 0.5, 0.4, 0.83))
        figures = convert_bench.convert_figures(dict(transistors, code=480.0), 478, {})
        self.assertEqual(figures["gap_lsb"], 2)

    def test_convert_needs_a_code(self):
        with mock.patch.object(blocks, "converter_deck", lambda *a: {"top_min_v": 0.5}), \
             self.assertRaises(blocks.BlockRunError):
            convert_bench.transistor_figures(".")


# ---- parameters and figures ------------------------------------------------
class Parameters(unittest.TestCase):
    def test_values(self):
        params = blocks.model_parameters(block_runs(), COND, noise=True)
        value = {(name, index): v for name, index, v in params}
        self.assertEqual(len(params), 32 + 2 + 31 + 2 * 14 + 9)
        self.assertAlmostEqual(value[("vin_grid", 6)], 0.6)
        self.assertAlmostEqual(value[("vin_drop", 6)], -60e-6)
        self.assertAlmostEqual(value[("c_unit", 5)], 36e-15, delta=1e-21)
        self.assertAlmostEqual(value[("c_top", 0)], 200e-15, delta=1e-21)
        self.assertAlmostEqual(value[("c_topd", 0)], 1400e-15, delta=1e-21)
        self.assertAlmostEqual(value[("tap", 31)], 31 / 32)
        self.assertAlmostEqual(value[("vrefr_drop", 0)], 0.65e-3)
        self.assertAlmostEqual(value[("vrefrn_rise", 0)], 0.49e-3)
        self.assertAlmostEqual(value[("vref_drop", 0)], 2e-6)
        self.assertAlmostEqual(value[("vos", 0)], -2e-3)
        self.assertAlmostEqual(value[("vn_rms", 0)], 200e-6)
        # the comparator's own attenuation, the offset run's, not the core's 0.8
        self.assertEqual(value[("a_cmp", 0)], 0.75)
        self.assertEqual([value[(k, 0)] for k in ["temp", "seed", "noise"]], [27.0, 3, 1])

    def test_noise_sum(self):
        for pre, latch in [(120.0, 160.0), (160.0, 120.0)]:
            run = block_runs(pre_uv=pre, latch_uv=latch)["noise"]
            self.assertAlmostEqual(blocks.noise_sum(run), 200.0)
        run = block_runs()["noise"]
        for garbled in [120.0 + 160.0, 2 * 200.0, 160.0]:
            run["vn_rms_uv"] = garbled
            with self.assertRaises(blocks.BlockRunError, msg=garbled):
                blocks.noise_sum(run)

    def test_noise_off(self):
        runs = block_runs()
        del runs["noise"]
        value = {(n, i): v for n, i, v in blocks.model_parameters(runs, COND, noise=False)}
        self.assertEqual((value[("vn_rms", 0)], value[("noise", 0)]), (0.0, 0))

    def test_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "params.txt")
            blocks.write_params(path, [("c_top", 0, 2.3456789012e-13), ("seed", 0, 3)])
            with open(path) as f:
                self.assertEqual(f.read(), "c_top 0 2.345678901e-13\nseed 0 3\n")

    def test_tap_error(self):
        taps = [k / 32 for k in range(1, 32)]
        self.assertEqual(blocks.tap_error_lsb(taps), 0.0)
        for low, high in [(3, 20), (20, 3)]:
            bent = list(taps)
            bent[low - 1] += 0.5 / 1024
            bent[high - 1] -= 1.0 / 1024
            self.assertAlmostEqual(blocks.tap_error_lsb(bent), 32 / 1024)
        with self.assertRaises(ValueError):
            blocks.tap_error_lsb(taps[:-1])

    def test_unit_spread(self):
        for caps in [[1.0, 2.0, 3.0, 2.0], [3.0, 2.0, 1.0, 2.0], [2.0, 2.0, 3.5, 0.5]]:
            mean, sigma_pct, spread_pct = blocks.unit_spread(caps)
            self.assertEqual(mean, 2.0)
            self.assertAlmostEqual(spread_pct, 100 * max(abs(c - 2) for c in caps) / 2)
            self.assertAlmostEqual(sigma_pct, 100 * math.sqrt(sum((c - 2) ** 2 for c in caps) / 3) / 2)

    def test_figures(self):
        runs = block_runs(attenuation=0.8, top_total_ff=1440.0)
        figures = blocks.block_figures(blocks.model_parameters(runs, COND, True), runs, 1.2)
        self.assertAlmostEqual(figures["c_top_ff"], 288.0)
        self.assertAlmostEqual(figures["attenuation"], 0.8)
        self.assertAlmostEqual(figures["vos_lsb"], -2e-3 / 0.75 / LSB)
        self.assertAlmostEqual(figures["vn_rms_lsb"], 200e-6 / 0.7 / LSB)
        self.assertEqual((figures["vn_preamp_uv"], figures["vn_latch_uv"]), (120.0, 160.0))
        self.assertAlmostEqual(figures["vn_rms_uv"], 200.0)
        self.assertEqual(figures["tap_error_lsb"], 0.0)
        # the point above VREF is left out of the largest drop
        self.assertAlmostEqual(figures["vin_drop_max_uv"], 120.0)
        del runs["noise"]
        figures = blocks.block_figures(blocks.model_parameters(runs, COND, False), runs, 1.2)
        self.assertNotIn("vn_rms_uv", figures)


# ---- model benches ---------------------------------------------------------
class ModelRuns(unittest.TestCase):
    def test_ramp(self):
        args = dict(a[1:].split("=") for a in model_bench.ramp_args(1.2))
        self.assertEqual(args["mode"], "ramp")
        self.assertEqual(int(args["n"]), 262144)
        self.assertAlmostEqual(float(args["lo"]), -6 * LSB, places=12)
        self.assertAlmostEqual(float(args["hi"]), 1030 * LSB, places=12)

    def dc_code(self, script):
        """convert_bench.model_code with `script` as the model."""
        supplies = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2", "SIGNOFF_VCM": "0.9"}
        with tempfile.TemporaryDirectory() as folder:
            model = write_script(folder, "model_tb", script)
            with mock.patch.object(model_bench, "MODEL", model), \
                 mock.patch.dict(os.environ, supplies):
                return convert_bench.model_code(folder, 0.55957)

    def test_dc_code(self):
        self.assertEqual(self.dc_code('for a; do case $a in +out=*) printf "477\\n477\\n" > '
                                      '"${a#+out=}";; esac; done\n'), 477)

    def test_dc_code_fails(self):
        writes = ['printf "477\\n478\\n"', 'printf "477\\n"', 'printf "477\\n47"', "true"]
        for write in writes:
            script = f'for a; do case $a in +out=*) {write} > "${{a#+out=}}";; esac; done\n'
            with self.assertRaises(blocks.BlockRunError, msg=write):
                self.dc_code(script)
        with self.assertRaises(blocks.BlockRunError):
            self.dc_code("exit 1\n")
        with mock.patch.object(model_bench, "MODEL", "/nonexistent/model_tb"), \
             self.assertRaises(blocks.BlockRunError):
            model_bench.run_model(".", "codes.txt", [])

    def test_bench_exit(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "", "SIGNOFF_VIN": ""}), \
             contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(model_bench.main(), 1)
            self.assertEqual(convert_bench.main(), 1)
        self.assertIn("must be set", err.getvalue())


if __name__ == "__main__":
    unittest.main()
