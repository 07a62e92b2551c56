#!/usr/bin/env python3
# ============================================================================
# convert_bench.py   one transistor conversion and the model's code
# ============================================================================
import os
import sys

import blocks
import model_bench
from linearity import CodeFileError, read_codes

CONVERT     = "benches/convert.sp"
MODEL_CODES = 2            # noiseless, so both conversions must agree


# ---- transistors -----------------------------------------------------------
def transistor_figures(outdir):
    """The convert deck through this run's header and netlist, read by
    post.py convert: code, abs_error_lsb and the top plate's range."""
    figures = blocks.converter_deck("convert", CONVERT, outdir)
    if "code" not in figures:
        raise blocks.BlockRunError("post.py convert printed no code")
    return figures


# ---- model -----------------------------------------------------------------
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


# ---- figures ---------------------------------------------------------------
def convert_figures(transistors, code_model, block_figures):
    """The transistor code first, then the model's and their gap."""
    code = int(transistors["code"])
    figures = {"code": code, "code_model": code_model, "gap_lsb": abs(code_model - code)}
    figures.update((name, value) for name, value in transistors.items() if name != "code")
    return {**figures, **block_figures}


def measure(outdir, vin):
    transistors = transistor_figures(outdir)
    block_figures = blocks.run_blocks(outdir, noise=False)
    return convert_figures(transistors, model_code(outdir, float(vin)), block_figures)


def main():
    return blocks.command_bench("convert_bench.py", ["SIGNOFF_DIR", "SIGNOFF_VIN"], measure)


if __name__ == "__main__":
    sys.exit(main())
