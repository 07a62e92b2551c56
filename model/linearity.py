#!/usr/bin/env python3
# ============================================================================
# linearity.py   code density and coherent-sine spectrum of code records
# ============================================================================
import argparse
import csv
import math
import re
import sys

import numpy as np

CODE_LINE = re.compile(r"-?[0-9]+")


class CodeFileError(Exception):
    """A code record that can't be read as the model bench writes it."""


# ---- code records ----------------------------------------------------------
def read_codes(path, expect, bits):
    """The decimal codes of a file, one a line, as an int array.

    Fails on a missing or unreadable file, a last line with no newline, a
    line that is not one whole number, a code outside 0 to 2^bits-1, or a
    count other than `expect`.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise CodeFileError(f"can't read {path}: {e.strerror}")
    except UnicodeDecodeError:
        raise CodeFileError(f"{path}: not a text file")
    if not text:
        raise CodeFileError(f"{path}: no codes")

    # The bench ends every code with a newline: a bare last line was cut.
    if not text.endswith("\n"):
        raise CodeFileError(f"{path}: last line has no newline (truncated)")

    full = 1 << bits
    codes = []
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.strip()
        if not CODE_LINE.fullmatch(word):
            raise CodeFileError(f"{path}:{number}: not a code: '{line[:40]}'")
        code = int(word)
        if not 0 <= code < full:
            raise CodeFileError(f"{path}:{number}: code {code} outside 0 to {full - 1}")
        codes.append(code)
    if len(codes) != expect:
        raise CodeFileError(f"{path}: {len(codes)} codes, expected {expect}")
    return np.array(codes, dtype=np.int64)


def worst(values):
    """(signed value, index) of the entry of largest magnitude; the first on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to take a worst from")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


# ---- code density ----------------------------------------------------------
def density(codes, bits=10):
    """DNL and INL of a ramp's codes from their hits.

    DNL of codes 1 to 2^bits-2 is each code's hits over their mean, less one
    (the end codes run on past the ramp's ends and are left out). INL of code
    k is the sum of DNL over codes 1 to k-1, the deviation of the transition
    into code k from the line through the transitions into codes 1 and
    2^bits-1, in LSB. The mean width of the inner codes is that line's step,
    so the end-point line is removed by the division itself: INL is zero at
    codes 1 and 2^bits-1.
    """
    full = 1 << bits
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if codes.min() < 0 or codes.max() >= full:
        raise ValueError(f"a code outside 0 to {full - 1}")
    hits = np.bincount(codes, minlength=full)
    inner = hits[1:full - 1].astype(float)
    mean = inner.mean()
    if mean == 0:
        raise ValueError(f"no hits in codes 1 to {full - 2}")

    dnl = inner / mean - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    dnl_worst, dnl_at = worst(dnl)
    inl_worst, inl_at = worst(inl)
    return {
        "hits": hits,
        "dnl": dnl,                                   # codes 1 to full-2
        "inl": inl,                                   # codes 1 to full-1
        "hits_per_code": float(mean),
        "dnl_worst_lsb": dnl_worst,
        "dnl_worst_code": dnl_at + 1,
        "dnl_abs_lsb": abs(dnl_worst),
        "inl_worst_lsb": inl_worst,
        "inl_worst_code": inl_at + 1,
        "inl_abs_lsb": abs(inl_worst),
        "missing": [int(k) for k in np.flatnonzero(hits == 0)],
        "missing_codes": int(np.count_nonzero(hits == 0)),
    }


def density_columns(result, bits=10):
    """code, hits, dnl and inl of every code as arrays; NaN where a figure has no value."""
    full = 1 << bits
    dnl = np.full(full, np.nan)
    inl = np.full(full, np.nan)
    dnl[1:full - 1] = result["dnl"]
    inl[1:] = result["inl"]
    return {"code": np.arange(full), "hits": np.asarray(result["hits"]), "dnl": dnl, "inl": inl}


def write_density_table(path, result, bits=10):
    """code, hits, dnl, inl for every code; blank where a figure has no value."""
    columns = density_columns(result, bits)
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["code", "hits", "dnl", "inl"])
        for code, hits, dnl, inl in zip(*(columns[c] for c in ["code", "hits", "dnl", "inl"])):
            out.writerow([code, int(hits), "" if np.isnan(dnl) else f"{dnl:.6f}",
                          "" if np.isnan(inl) else f"{inl:.6f}"])


# ---- spectrum --------------------------------------------------------------
def bin_power(samples):
    """Mean-square power of each one-sided DFT bin, 0 to n/2, in code^2."""
    x = np.asarray(samples, dtype=float)
    n = x.size
    power = np.abs(np.fft.rfft(x)) ** 2 / n ** 2
    # every bin but DC and an even record's Nyquist bin stands for two
    top = power.size - 1 if n % 2 == 0 else power.size
    power[1:top] *= 2.0
    return power


def spectral_figures(power, signal_bin):
    """SNDR and SFDR of one-sided bin powers, the signal in signal_bin.

    SNDR sets the signal against every other bin but DC, SFDR against the
    largest of them.
    """
    power = np.asarray(power, dtype=float)
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} outside 1 to {power.size - 1}")
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if others.size == 0:
        raise ValueError("no bin besides the signal's")
    noise = others.sum()
    spur_at = int(np.argmax(others))
    spur = others[spur_at]
    if signal <= 0 or spur <= 0:
        raise ValueError("no signal or no error power: the record is not a converted sine")
    spur_bin = spur_at + 1 if spur_at + 1 < signal_bin else spur_at + 2
    return {
        "sndr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(signal / spur),
        "spur_bin": spur_bin,
    }


def spectrum(codes, cycles, bits=10):
    """SNDR, SFDR and each bin in dBFS of a coherent sine with no window.

    Full scale is a sine of 2^(bits-1) codes peak.
    """
    codes = np.asarray(codes, dtype=float)
    n = codes.size
    if not 0 < cycles < n / 2:
        raise ValueError(f"{cycles} cycles in {n} samples: not between 0 and n/2")
    power = bin_power(codes)
    full_scale = (1 << (bits - 1)) ** 2 / 2.0
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / full_scale)
    figures = spectral_figures(power, cycles)
    return {**figures, "dbfs": dbfs, "signal_dbfs": float(dbfs[cycles])}


def write_spectrum_table(path, result):
    """bin, dBFS for bins 0 to n/2."""
    with open(path, "w", newline="") as f:
        out = csv.writer(f)
        out.writerow(["bin", "dbfs"])
        for k, level in enumerate(result["dbfs"]):
            out.writerow([k, f"{level:.4f}"])


# ---- command ---------------------------------------------------------------
class OneLineParser(argparse.ArgumentParser):
    """An argument parser whose errors take one line."""
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def main(argv):
    parser = OneLineParser(prog="linearity.py")
    parser.add_argument("kind", choices=["density", "sine"])
    parser.add_argument("codes_file")
    parser.add_argument("--expect", type=int, required=True)
    parser.add_argument("--bits", type=int, default=10)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--table")
    args = parser.parse_args(argv)
    if args.kind == "sine" and args.cycles is None:
        parser.error("sine needs --cycles")
    if not 2 <= args.bits <= 24 or args.expect < 1:
        parser.error("--bits must be 2 to 24 and --expect at least 1")

    try:
        codes = read_codes(args.codes_file, args.expect, args.bits)
        if args.kind == "density":
            result = density(codes, args.bits)
            if args.table:
                write_density_table(args.table, result, args.bits)
            names = ["hits_per_code", "dnl_abs_lsb", "inl_abs_lsb", "missing_codes"]
        else:
            result = spectrum(codes, args.cycles, args.bits)
            if args.table:
                write_spectrum_table(args.table, result)
            names = ["sndr_db", "sfdr_db"]
    except (CodeFileError, ValueError, OSError) as e:
        print(f"linearity.py {args.kind}: {e}", file=sys.stderr)
        return 1

    for name in names:
        value = result[name]
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
