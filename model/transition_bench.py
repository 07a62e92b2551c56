#!/usr/bin/env python3
# ============================================================================
# transition_bench.py   model transition against the transistor flip
# ============================================================================
import os
import sys

import blocks
import model_bench

TESTMODE       = "benches/testmode.sp"
SPAN_LSB       = 8         # the model's bisection span, the testmode bench's widest
RESOLUTION_LSB = 1e-4      # the model's last bracket
MODEL_FRAMES   = 2         # noiseless, so both decisions must agree
FRAMES_FILE    = "test_frames.txt"


# ---- model -----------------------------------------------------------------
def read_decisions(path, count):
    """The model's CMP_OUT of each test frame: `count` lines of 0 or 1."""
    try:
        with open(path) as f:
            words = f.read().split()
    except OSError as e:
        raise blocks.BlockRunError(f"can't read {path}: {e.strerror}")
    if len(words) != count or any(w not in ("0", "1") for w in words):
        raise blocks.BlockRunError(f"{path}: expected {count} decisions of 0 or 1, "
                                   f"found {' '.join(words[:6]) or 'none'}")
    return [int(w) for w in words]


def model_decision(outdir, code, vin):
    """The noiseless model's test-frame decision at a forced code and DC input."""
    model_bench.run_model(outdir, FRAMES_FILE, ["+mode=test", f"+n={MODEL_FRAMES}",
                                                f"+fcode={code}", f"+vin={vin:.12g}"])
    decisions = read_decisions(os.path.join(outdir, FRAMES_FILE), MODEL_FRAMES)
    if len(set(decisions)) != 1:
        raise blocks.BlockRunError(f"the noiseless model decided {decisions} for one input")
    return decisions[0]


def bisect(decide, low, high, resolution):
    """Input at which decide() turns from 0 (below) to 1 (above), to resolution."""
    if not high - low > resolution > 0:
        raise ValueError("the span must be wider than a positive resolution")
    if decide(low) != 0 or decide(high) != 1:
        raise blocks.BlockRunError(f"no turn from 0 to 1 between {low:.6g} and {high:.6g} V")
    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def model_transition(outdir, code, lsb):
    """The model's transition into `code`, by bisection over the testmode span."""
    return bisect(lambda vin: model_decision(outdir, code, vin), (code - SPAN_LSB) * lsb,
                  (code + SPAN_LSB) * lsb, RESOLUTION_LSB * lsb)


# ---- transistors -----------------------------------------------------------
def read_flip(figures):
    """flip_v of the testmode reader's figures; none means no flip in the span."""
    if "flip_v" not in figures:
        raise blocks.BlockRunError("post.py testmode found no flip in the search span")
    return figures["flip_v"]


def transistor_flip(outdir):
    """The testmode deck's flip through this run's header and netlist."""
    return read_flip(blocks.converter_deck("testmode", TESTMODE, outdir))


# ---- figures ---------------------------------------------------------------
def forced_code(word):
    try:
        value = float(word)
    except ValueError:
        raise blocks.BlockRunError(f"SIGNOFF_CODE is not a number: {word!r}")
    if value != int(value) or not 0 <= value < 1 << blocks.NBITS:
        raise blocks.BlockRunError(f"SIGNOFF_CODE is not a code: {word!r}")
    return int(value)


def transition_figures(model_v, transistor_v, lsb):
    """Both transitions in V and LSB, and the model's gap from the transistors."""
    gap = (model_v - transistor_v) / lsb
    return {"gap_lsb": abs(gap), "gap_signed_lsb": gap,
            "model_flip_v": model_v, "model_flip_lsb": model_v / lsb,
            "transistor_flip_v": transistor_v, "transistor_flip_lsb": transistor_v / lsb}


def measure(outdir, code_word, vref_word):
    code = forced_code(code_word)
    lsb = float(vref_word) / (1 << blocks.NBITS)
    block_figures = blocks.run_blocks(outdir, noise=False)
    model_v = model_transition(outdir, code, lsb)
    transistor_v = transistor_flip(outdir)
    return {**transition_figures(model_v, transistor_v, lsb), **block_figures}


def main():
    return blocks.command_bench("transition_bench.py",
                                ["SIGNOFF_DIR", "SIGNOFF_CODE", "SIGNOFF_VREF"], measure)


if __name__ == "__main__":
    sys.exit(main())
