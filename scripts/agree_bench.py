#!/usr/bin/env python3
# ============================================================================
# agree_bench.py   model code against one transistor conversion
# ============================================================================
import os
import subprocess
import sys

import blocks
import model_bench
import runkey
from linearity import CodeFileError, read_codes

MODEL_CODES = 2            # noiseless, so both conversions must agree
CONVERT     = "benches/convert.sp"


def model_code(outdir, vin):
    """The noiseless model's code for a DC input; its conversions must agree."""
    model_bench.run_model(outdir, "codes_dc.txt",
                          ["+mode=dc", f"+n={MODEL_CODES}", f"+vin={vin:.9g}"])
    try:
        codes = read_codes(os.path.join(outdir, "codes_dc.txt"), MODEL_CODES, blocks.NBITS)
    except CodeFileError as e:
        raise blocks.BlockRunError(str(e))
    if len(set(codes.tolist())) != 1:
        raise blocks.BlockRunError(f"the noiseless model gave codes {codes.tolist()} for one input")
    return int(codes[0])


def transistor_code(outdir):
    """The convert deck through the same header and netlist, read by post.py.

    The convert bench's run of this run's name in the same sign-off folder
    is that very run when its key is this run's (scripts/runkey.py): its
    code is taken, and the second return value is 1. Else the deck runs here.
    """
    cond = blocks.conditions()
    found = runkey.lookup("convert", CONVERT, cond["header"], cond["netlist"], outdir,
                          blocks.failure_lines)
    if found:
        figures, twin = found
        if "code" not in figures:
            raise blocks.BlockRunError(f"the convert run {twin} wrote no code")
        print(f"transistor code from the convert run {twin}, of the same key")
        return int(figures["code"]), 1
    blocks.run_deck("convert", CONVERT, [], outdir, cond)
    result = subprocess.run([sys.executable, os.path.join(blocks.ROOT, "scripts", "post.py"),
                             "convert"], cwd=blocks.ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise blocks.BlockRunError(result.stderr.strip() or "post.py convert failed")
    figures = blocks.parse_figures(result.stdout)
    if "code" not in figures:
        raise blocks.BlockRunError("post.py convert printed no code")
    return int(figures["code"]), 0


def measure(outdir, vin):
    block_figures = blocks.run_blocks(outdir, noise=False)
    code_model = model_code(outdir, float(vin))
    code_transistors, reused = transistor_code(outdir)
    return {"gap_lsb": abs(code_model - code_transistors), "code_model": code_model,
            "code_transistors": code_transistors, "convert_run_reused": reused,
            **block_figures}


def main():
    return blocks.command_bench("agree_bench.py", ["SIGNOFF_DIR", "SIGNOFF_VIN"], measure)


if __name__ == "__main__":
    sys.exit(main())
