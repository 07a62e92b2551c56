#!/usr/bin/env python3
# ============================================================================
# agree_bench.py   model code against one transistor conversion
# ============================================================================
import os
import sys

import blocks
import model_bench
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
    """The convert deck's code through the same header and netlist, and 1
    when it was the convert bench's own run (blocks.converter_deck)."""
    figures, reused = blocks.converter_deck("convert", CONVERT, outdir)
    if "code" not in figures:
        raise blocks.BlockRunError("post.py convert printed no code")
    return int(figures["code"]), reused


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
