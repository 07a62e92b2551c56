#!/usr/bin/env python3
# ============================================================================
# model_bench.py   model bench: block runs, then code density and sine
# ============================================================================
import os
import subprocess
import sys
import time

import blocks

MODEL        = os.path.join(blocks.ROOT, "build", "model", "model_tb")
LINEARITY    = os.path.join(blocks.ROOT, "model", "linearity.py")
RAMP_CODES   = 262144      # about 256 hits a code (R9)
RAMP_LO_LSB  = -6
RAMP_HI_LSB  = 1030
SINE_CODES   = 4096
SINE_CYCLES  = 385         # 46.997 kHz at 500 kS/s, coherent
SINE_MID     = 0.6
SINE_AMP     = 0.55        # 0.05 to 1.15 V
DENSITY_FIGS = ["hits_per_code", "dnl_abs_lsb", "inl_abs_lsb", "missing_codes"]
SINE_FIGS    = ["sndr_db", "sfdr_db"]
SUPPLIES     = ["vdd", "vref", "vcm"]


def ramp_args(vref):
    """The model's ramp plusargs: -6 LSB to 1030 LSB of VREF/1024."""
    lsb = vref / (1 << blocks.NBITS)
    return ["+mode=ramp", f"+n={RAMP_CODES}", f"+lo={RAMP_LO_LSB * lsb:.9g}",
            f"+hi={RAMP_HI_LSB * lsb:.9g}"]


def sine_args():
    return ["+mode=sine", f"+n={SINE_CODES}", f"+mid={SINE_MID}", f"+amp={SINE_AMP}",
            f"+cycles={SINE_CYCLES}"]


def supply_args(environ=os.environ):
    """The model's +vdd= +vref= +vcm= plusargs from the run's corner (T11)."""
    args = []
    for name in SUPPLIES:
        word = environ.get(f"SIGNOFF_{name.upper()}", "")
        try:
            value = float(word)
        except ValueError:
            raise blocks.BlockRunError(f"SIGNOFF_{name.upper()} is not a number: {word!r}")
        if not 0 < value < 5:
            raise blocks.BlockRunError(f"SIGNOFF_{name.upper()} = {value:g} V is not a supply")
        args.append(f"+{name}={value:.9g}")
    return args


def run_model(outdir, codes_file, args):
    """One run of the built model; returns its wall time in seconds."""
    if not os.access(MODEL, os.X_OK):
        raise blocks.BlockRunError(f"{MODEL} is not built: run make model")
    log = os.path.join(outdir, codes_file.replace(".txt", ".log"))
    command = [MODEL, "+params=params.txt", f"+out={codes_file}"] + supply_args() + args
    start = time.monotonic()
    with open(log, "w") as out:
        code = subprocess.call(command, cwd=outdir, stdout=out, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if code != 0:
        raise blocks.BlockRunError(f"model exited with {code} (log {log})")
    return seconds


def linearity(outdir, args, want):
    """Figures of model/linearity.py on a code file of this run."""
    result = subprocess.run([sys.executable, LINEARITY] + args, cwd=outdir,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise blocks.BlockRunError(result.stderr.strip() or f"linearity.py exited with "
                                   f"{result.returncode}")
    figures = blocks.parse_figures(result.stdout)
    missing = [w for w in want if w not in figures]
    if missing:
        raise blocks.BlockRunError(f"linearity.py printed no {', '.join(missing)}")
    return {w: figures[w] for w in want}


def measure(outdir, vref):
    block_figures = blocks.run_blocks(outdir, noise=True)
    seconds = run_model(outdir, "codes_ramp.txt", ramp_args(float(vref)))
    seconds += run_model(outdir, "codes_sine.txt", sine_args())
    figures = linearity(outdir, ["density", "codes_ramp.txt", "--expect", str(RAMP_CODES)],
                        DENSITY_FIGS)
    figures.update(linearity(outdir, ["sine", "codes_sine.txt", "--expect", str(SINE_CODES),
                                      "--cycles", str(SINE_CYCLES)], SINE_FIGS))
    figures["missing_codes"] = int(figures["missing_codes"])
    figures.update(block_figures)
    figures["model_conversions_per_s"] = (RAMP_CODES + SINE_CODES) / seconds
    return figures


def main():
    return blocks.command_bench("model_bench.py", ["SIGNOFF_DIR", "SIGNOFF_VREF"], measure)


if __name__ == "__main__":
    sys.exit(main())
