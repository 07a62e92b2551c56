# ============================================================================
# test_transition_bench.py   tests of the transition bench and model supplies
# ============================================================================
import contextlib
import io
import os
import shutil
import stat
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import model_bench  # noqa: E402
import transition_bench  # noqa: E402

LSB      = 1.2 / 1024
SUPPLIES = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2", "SIGNOFF_VCM": "0.9"}
IDEAL    = os.path.join(HERE, "cases", "logic_ideal.params")

# A stand-in model: each test frame decides 1 above (FCODE + 0.3) LSB.
FAKE_MODEL = """#!/bin/sh
for a; do case $a in +out=*) out=${a#+out=};; +vin=*) vin=${a#+vin=};;
  +fcode=*) code=${a#+fcode=};; +vdd=*) vdd=1;; esac; done
[ -n "$vdd" ] || exit 3
bit=$(awk -v v="$vin" -v k="$code" 'BEGIN { print (v > (k + 0.3) * 1.2 / 1024) ? 1 : 0 }')
printf "%s\\n%s\\n" "$bit" "$bit" > "$out"
"""


def write_model(folder, text):
    path = os.path.join(folder, "model_tb")
    with open(path, "w") as f:
        f.write(text)
    os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
    return path


# ---- bisection -------------------------------------------------------------
class Bisection(unittest.TestCase):
    def test_known_turn(self):
        for turn in [0.3, -0.0123, 0.600439]:
            found = transition_bench.bisect(lambda v: int(v > turn), -1.0, 1.0, 1e-6)
            self.assertAlmostEqual(found, turn, delta=1e-6)

    def test_falling_or_outside(self):
        with self.assertRaises(blocks.BlockRunError):
            transition_bench.bisect(lambda v: int(v < 0.3), -1.0, 1.0, 1e-6)
        for turn in [-2.0, 2.0]:
            with self.assertRaises(blocks.BlockRunError, msg=turn):
                transition_bench.bisect(lambda v: int(v > turn), -1.0, 1.0, 1e-6)
        with self.assertRaises(ValueError):
            transition_bench.bisect(lambda v: int(v > 0), 1.0, -1.0, 1e-6)


# ---- the model's transition ------------------------------------------------
class ModelTransition(unittest.TestCase):
    def transition(self, text, code):
        with tempfile.TemporaryDirectory() as folder:
            model = write_model(folder, text)
            with mock.patch.object(model_bench, "MODEL", model), \
                 mock.patch.dict(os.environ, SUPPLIES):
                return transition_bench.model_transition(folder, code, LSB)

    def test_known_transition(self):
        for code in [1, 512]:
            found = self.transition(FAKE_MODEL, code) / LSB
            self.assertAlmostEqual(found, code + 0.3, delta=transition_bench.RESOLUTION_LSB)

    def test_bad_model(self):
        writes = ['printf "1\\n0\\n"', 'printf "1\\n"', 'printf "1\\nx\\n"', 'printf "2\\n2\\n"', "true"]
        for write in writes:
            text = f'#!/bin/sh\nfor a; do case $a in +out=*) {write} > "${{a#+out=}}";; esac; done\n'
            with self.assertRaises(blocks.BlockRunError, msg=write):
                self.transition(text, 512)
        with self.assertRaises(blocks.BlockRunError):
            self.transition("#!/bin/sh\nexit 1\n", 512)

    def test_decisions_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "d.txt")
            with open(path, "w") as f:
                f.write("0\n1\n")
            self.assertEqual(transition_bench.read_decisions(path, 2), [0, 1])
            with self.assertRaises(blocks.BlockRunError):
                transition_bench.read_decisions(path, 3)
            with self.assertRaises(blocks.BlockRunError):
                transition_bench.read_decisions(os.path.join(folder, "none.txt"), 2)


# ---- the built model: input drop and test frames ---------------------------
class BuiltModel(unittest.TestCase):
    """The Verilator model from make model, on the ideal parameters."""

    def setUp(self):
        if not os.access(model_bench.MODEL, os.X_OK):
            self.fail(f"{model_bench.MODEL} is not built: run make model")

    def transition(self, code, drop_of=None, leave_out=None, values=None):
        """Bisected transition in LSB with vin_drop(v) = drop_of(v), in V,
        and the single parameters in `values` set."""
        with open(IDEAL) as f:
            lines = f.read().splitlines()
        grid = {}
        for line in lines:
            name, index, value = line.split()
            if name == "vin_grid":
                grid[int(index)] = float(value)
        out = []
        for line in lines:
            name, index, value = line.split()
            if name == leave_out:
                continue
            if name == "vin_drop" and drop_of:
                line = f"vin_drop {index} {drop_of(grid[int(index)]):.10g}"
            if values and name in values:
                line = f"{name} {index} {values[name]:.10g}"
            out.append(line)
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "params.txt"), "w") as f:
                f.write("\n".join(out) + "\n")
            with mock.patch.dict(os.environ, SUPPLIES):
                return transition_bench.model_transition(folder, code, LSB) / LSB

    def test_ideal(self):
        for code in [1, 512, 1023]:
            self.assertAlmostEqual(self.transition(code), code, delta=2e-4)

    def test_drop_moves_transition_up(self):
        # a drop of the plates below the source needs that much more source
        self.assertAlmostEqual(self.transition(512, lambda v: 0.3 * LSB), 512.3, delta=2e-4)
        self.assertAlmostEqual(self.transition(512, lambda v: -0.3 * LSB), 511.7, delta=2e-4)

    def test_drop_follows_input(self):
        # 0.5 LSB at 1.2 V, linear: 0.25 LSB at code 512, 0.0005 LSB at code 1
        def sloped(v):
            return 0.5 * LSB * v / 1.2
        self.assertAlmostEqual(self.transition(512, sloped), 512.25, delta=1e-3)
        self.assertAlmostEqual(self.transition(1, sloped), 1.0, delta=1e-3)

    def test_missing_drop_fails(self):
        with self.assertRaises(blocks.BlockRunError):
            self.transition(512, leave_out="vin_drop")

    def test_offset_through_comparator_attenuation(self):
        # 0.3 LSB at the comparator's inputs through its own attenuation of
        # 0.75 is 0.4 LSB at VIN; through TOP's 0.9167 it would be 0.327
        vos = 0.3 * LSB
        self.assertAlmostEqual(self.transition(512, values={"vos": vos, "a_cmp": 0.75}),
                               512.4, delta=2e-4)
        self.assertAlmostEqual(self.transition(1, values={"vos": -vos, "a_cmp": 0.75}),
                               0.6, delta=2e-4)

    def test_comparator_attenuation_checked(self):
        for value in [0.0, -0.8, 1.5]:
            with self.assertRaises(blocks.BlockRunError, msg=value):
                self.transition(512, values={"a_cmp": value})
        with self.assertRaises(blocks.BlockRunError):
            self.transition(512, leave_out="a_cmp")


# ---- transistors and figures -----------------------------------------------
class Figures(unittest.TestCase):
    def test_flip(self):
        self.assertEqual(transition_bench.read_flip(blocks.parse_figures(
            "smp_lead_ns = 40.1\nflip_v = 0.600366\n")), 0.600366)
        with self.assertRaises(blocks.BlockRunError):
            transition_bench.read_flip(blocks.parse_figures(
                "no flip of CMP_OUT in the search span: flip_v has no value\n"
                "smp_lead_ns = 40.1\n"))

    def test_gap(self):
        low, high = 0.6 + 0.1 * LSB, 0.6 + 0.3 * LSB
        for model_v, transistor_v, signed in [(low, high, -0.2), (high, low, 0.2)]:
            figures = transition_bench.transition_figures(model_v, transistor_v, LSB)
            self.assertAlmostEqual(figures["gap_lsb"], 0.2)
            self.assertAlmostEqual(figures["gap_signed_lsb"], signed)
            self.assertAlmostEqual(figures["model_flip_lsb"], model_v / LSB)
            self.assertAlmostEqual(figures["transistor_flip_v"], transistor_v)

    def test_code(self):
        self.assertEqual(transition_bench.forced_code("512"), 512)
        self.assertEqual(transition_bench.forced_code("1.0"), 1)
        for word in ["1.5", "1024", "-1", "mid", ""]:
            with self.assertRaises(blocks.BlockRunError, msg=word):
                transition_bench.forced_code(word)

    def test_bench_exit(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": "", "SIGNOFF_CODE": "", "SIGNOFF_VREF": ""}), \
             contextlib.redirect_stderr(io.StringIO()) as err:
            self.assertEqual(transition_bench.main(), 1)
        self.assertIn("must be set", err.getvalue())


# ---- the model's supplies --------------------------------------------------
class Supplies(unittest.TestCase):
    def test_args(self):
        env = {"SIGNOFF_VDD": "1.7", "SIGNOFF_VREF": "1.2", "SIGNOFF_VCM": "0.9"}
        self.assertEqual(model_bench.supply_args(env), ["+vdd=1.7", "+vref=1.2", "+vcm=0.9"])

    def test_refused(self):
        for key, word in [("SIGNOFF_VDD", ""), ("SIGNOFF_VREF", "high"), ("SIGNOFF_VCM", "nan"),
                          ("SIGNOFF_VDD", "-1.8")]:
            env = dict(SUPPLIES, **{key: word})
            with self.assertRaises(blocks.BlockRunError, msg=key):
                model_bench.supply_args(env)
        env = dict(SUPPLIES)
        del env["SIGNOFF_VCM"]
        with self.assertRaises(blocks.BlockRunError):
            model_bench.supply_args(env)

    def test_model_stops_without_supplies(self):
        if not os.access(model_bench.MODEL, os.X_OK):
            self.fail(f"{model_bench.MODEL} is not built: run make model")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(IDEAL, os.path.join(folder, "params.txt"))
            with mock.patch.object(model_bench, "supply_args", lambda: ["+vdd=1.8", "+vref=1.2"]):
                with self.assertRaises(blocks.BlockRunError):
                    model_bench.run_model(folder, "codes.txt", ["+mode=dc", "+n=1", "+vin=0.6"])
            with open(os.path.join(folder, "codes.log")) as f:
                self.assertIn("+vcm=", f.read())


if __name__ == "__main__":
    unittest.main()
