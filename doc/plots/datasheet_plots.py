#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py   code error and supply current plots from signoff
# ============================================================================
import csv
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# the model's code density, its plots and its bench's constants
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import linearity  # noqa: E402
import linearity_plots  # noqa: E402
import model_bench  # noqa: E402

SIZE_IN       = (6.4, 4.0)        # 640 x 400 px at 100 dpi
DPI           = 100
COLUMNS       = ["row", "where", "value", "unit", "netlist"]
CODES_ROW     = "codes_16dc"
CURRENT_ROW   = "supply_current"
NOMINAL_ROW   = "dnl_model_typical"   # the model with no mismatch
DNL_ROW       = "dnl_model"           # worst seed: greatest DNL
SNDR_ROW      = "sndr_model"          # worst seed: least SNDR
RATE_KSPS     = 500
WHERE_VIN     = re.compile(r"(\w+) vin=([-+0-9.eE]+)")
PART_LINE     = re.compile(r"i_(\w+)_ua = ([-+0-9.eE]+|nan|inf)")
SUM_TOLERANCE = 1e-3              # the post script prints six digits a part


class SpecDataError(Exception):
    """A spec folder that can't be read as signoff and the benches write it."""


# ---- values.csv ------------------------------------------------------------
def read_values(path):
    """The rows of a spec/values.csv as dicts, value as a float."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise SpecDataError(f"can't read {path}: {e.strerror}")
    if not rows:
        raise SpecDataError(f"{path}: empty")
    header = rows[0]
    missing = [c for c in COLUMNS if c not in header]
    if missing:
        raise SpecDataError(f"{path}: no column {', '.join(missing)}")
    out = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise SpecDataError(f"{path}:{number}: {len(row)} cells, expected {len(header)}")
        entry = dict(zip(header, row))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise SpecDataError(f"{path}:{number}: value not a number: '{entry['value'][:40]}'")
        if not math.isfinite(entry["value"]):
            raise SpecDataError(f"{path}:{number}: value not finite")
        out.append(entry)
    return out


def code_errors(rows):
    """{corner: [(vin, |code error| in LSB), ...]} of the 16 DC inputs' row."""
    out = {}
    for entry in rows:
        if entry["row"] != CODES_ROW:
            continue
        match = WHERE_VIN.fullmatch(entry["where"])
        if not match:
            raise SpecDataError(f"{CODES_ROW}: can't read corner and vin from '{entry['where']}'")
        if entry["unit"] != "LSB":
            raise SpecDataError(f"{CODES_ROW}: unit '{entry['unit']}', expected LSB")
        corner, vin = match.group(1), float(match.group(2))
        out.setdefault(corner, []).append((vin, entry["value"]))
    if not out:
        raise SpecDataError(f"no {CODES_ROW} row")
    return {corner: sorted(points) for corner, points in out.items()}


# ---- supply current --------------------------------------------------------
def run_folder(spec_dir, bench, where):
    """The folder of one run: spaces and '=' of its conditions become '_'."""
    return os.path.join(spec_dir, bench, re.sub(r"[ =]", "_", where))


def read_current_parts(path, total):
    """{pin: delivered uA} from the power bench's post.log.

    The parts must add up, by magnitude as the bench adds them, to its
    i_total_ua and to the row's value `total`.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise SpecDataError(f"can't read {path}: {e.strerror}")
    parts = {}
    for line in text.splitlines():
        match = PART_LINE.fullmatch(line.strip())
        if match:
            parts[match.group(1)] = float(match.group(2))
    printed = parts.pop("total", None)
    if printed is None or not parts:
        raise SpecDataError(f"{path}: no i_total_ua or no part")
    if not all(math.isfinite(v) for v in parts.values()):
        raise SpecDataError(f"{path}: a part is not finite")
    added = sum(abs(v) for v in parts.values())
    for name, value in (("its i_total_ua", printed), (f"the {CURRENT_ROW} row", total)):
        if abs(added - value) > SUM_TOLERANCE * abs(value):
            raise SpecDataError(f"{path}: parts add up to {added:.6g} uA, not {name} {value:.6g} uA")
    return parts


def supply_current(located):
    """(corner, total uA, {pin: uA}) of the supply_current row.

    located: (spec folder, row) pairs, the folder holding the run folders.
    """
    found = [(d, e) for d, e in located if e["row"] == CURRENT_ROW]
    if len(found) != 1:
        raise SpecDataError(f"expected one {CURRENT_ROW} row, found {len(found)}")
    spec_dir, entry = found[0]
    if entry["unit"] != "uA":
        raise SpecDataError(f"{CURRENT_ROW}: unit '{entry['unit']}', expected uA")
    log = os.path.join(run_folder(spec_dir, "power", entry["where"]), "post.log")
    return entry["where"], entry["value"], read_current_parts(log, entry["value"])


# ---- model runs ------------------------------------------------------------
def model_run(located, row, greatest):
    """(spec folder, where, value) of the row's run of greatest or least value.

    On equal values the first listed is taken.
    """
    found = [(d, e) for d, e in located if e["row"] == row]
    if not found:
        raise SpecDataError(f"no {row} row")
    pick = max if greatest else min
    spec_dir, entry = pick(found, key=lambda pair: pair[1]["value"])
    return spec_dir, entry["where"], entry["value"]


def model_codes(spec_dir, where, name, expect):
    """The codes of one model run's record (codes_ramp or codes_sine)."""
    path = os.path.join(run_folder(spec_dir, "model", where), f"codes_{name}.txt")
    try:
        return linearity.read_codes(path, expect, 10)
    except linearity.CodeFileError as e:
        raise SpecDataError(str(e))


def checked(row, where, value, figure, digits=4):
    """A figure recomputed from a run's record must be the row's own value."""
    if abs(figure - value) > 10 ** -digits * max(1.0, abs(value)):
        raise SpecDataError(f"{row} at {where}: the record gives {figure:.6g}, "
                            f"the row {value:.6g}")


def density_of(located, row, greatest):
    spec_dir, where, value = model_run(located, row, greatest)
    result = linearity.density(model_codes(spec_dir, where, "ramp", model_bench.RAMP_CODES))
    checked(row, where, value, result["dnl_abs_lsb"])
    return where, linearity.density_columns(result)


def spectrum_of(located, row):
    spec_dir, where, value = model_run(located, row, greatest=False)
    codes = model_codes(spec_dir, where, "sine", model_bench.SINE_CODES)
    result = linearity.spectrum(codes, model_bench.SINE_CYCLES)
    checked(row, where, value, result["sndr_db"])
    return where, {"bin": np.arange(result["dbfs"].size), "dbfs": result["dbfs"]}


# ---- plots -----------------------------------------------------------------
def plot_code_errors(errors, netlist, run, path):
    fig, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    styles = [("o", 9), ("s", 6), ("^", 4)]
    greatest = 0.0
    for k, corner in enumerate(sorted(errors)):
        vin = [v for v, _ in errors[corner]]
        error = [e for _, e in errors[corner]]
        greatest = max(greatest, max(error))
        marker, size = styles[k % len(styles)]
        axis.plot(vin, error, marker=marker, ms=size, mfc="none", lw=0.8,
                  label=f"{corner} ({len(vin)} inputs)")
    axis.set_xlabel("VIN (V)")
    axis.set_ylabel("|code - ideal code| (LSB)")
    axis.set_xlim(-0.03, 1.23)
    axis.set_ylim(-0.05, max(1.0, 1.25 * greatest))
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title("Code error of the DC inputs by corner (transistors)", fontsize=10)
    fig.text(0.01, 0.01, f"{run}; signoff's netlist column: {netlist}", fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def plot_current(corner, total, parts, run, path):
    pins = list(parts)
    values = [parts[p] for p in pins]
    fig, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.bar(range(len(pins)), values, color="tab:blue", tick_label=[p.upper() for p in pins])

    # labels above the zero line, so a small negative part stays readable
    for k, v in enumerate(values):
        axis.text(k, max(v, 0.0), f"{v:.3g}", ha="center", va="bottom", fontsize=8)
    axis.axhline(0, lw=0.5, color="black")
    axis.set_ylabel("delivered current (uA)")
    axis.set_ylim(min(0.0, min(values)) * 1.15, max(values) * 1.15)
    axis.grid(True, axis="y", lw=0.3)
    axis.set_title(f"Supply and reference current at {corner}, 500 kS/s: "
                   f"{total:.1f} uA in all", fontsize=10)
    fig.text(0.01, 0.01, run, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# ---- command ---------------------------------------------------------------
def main(argv):
    parser = linearity.OneLineParser(prog="datasheet_plots.py")
    parser.add_argument("spec_dirs", nargs="+")
    parser.add_argument("--run", required=True)
    parser.add_argument("--codes-png", required=True)
    parser.add_argument("--current-png", required=True)
    parser.add_argument("--dnl-png", required=True)
    parser.add_argument("--spectrum-png", required=True)
    args = parser.parse_args(argv)
    try:
        located = [(d, e) for d in args.spec_dirs
                   for e in read_values(os.path.join(d, "values.csv"))]
        rows = [e for _, e in located]
        errors = code_errors(rows)
        netlists = sorted({e["netlist"] for e in rows if e["row"] == CODES_ROW})
        corner, total, parts = supply_current(located)
        plot_code_errors(errors, "/".join(netlists), args.run, args.codes_png)
        plot_current(corner, total, parts, args.run, args.current_png)
        nominal_at, nominal = density_of(located, NOMINAL_ROW, greatest=True)
        worst_at, worst = density_of(located, DNL_ROW, greatest=True)
        linearity_plots.plot_density_pair(
            [nominal, worst], [f"{nominal_at}, no mismatch", f"{worst_at}, worst DNL of the seeds"],
            "Code density of the model, 262,144 conversions a run", args.run, args.dnl_png)
        sine_at, sine = spectrum_of(located, SNDR_ROW)
        linearity_plots.plot_spectrum(
            sine, model_bench.SINE_CYCLES, model_bench.SINE_CODES, RATE_KSPS,
            f"Sine spectrum of the model, {sine_at}, least SNDR of the seeds",
            args.spectrum_png, footer=args.run)
    except (SpecDataError, linearity_plots.TableError, ValueError, OSError) as e:
        print(f"datasheet_plots.py: {e}", file=sys.stderr)
        return 1
    for c in sorted(errors):
        print(f"{CODES_ROW} {c}: {len(errors[c])} inputs, greatest error "
              f"{max(e for _, e in errors[c]):g} LSB")
    print(f"{CURRENT_ROW} {corner}: " + ", ".join(f"{p} {v:g} uA" for p, v in parts.items())
          + f", {total:g} uA in all")
    print(f"density: {nominal_at} (no mismatch) beside {worst_at} (worst {DNL_ROW})")
    print(f"spectrum: {sine_at} (least {SNDR_ROW})")
    print(f"wrote {args.codes_png}, {args.current_png}, {args.dnl_png} and {args.spectrum_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
