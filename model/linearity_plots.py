#!/usr/bin/env python3
# ============================================================================
# linearity_plots.py   DNL, INL and spectrum plots from linearity tables
# ============================================================================
import csv
import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import linearity  # noqa: E402

SIZE_IN = (6.4, 4.0)       # 640 x 400 px at 100 dpi
DPI     = 100


class TableError(Exception):
    """A table that can't be read as linearity.py writes it."""


# ---- tables ----------------------------------------------------------------
def read_table(path, columns):
    """Named columns of a CSV table as float arrays; a blank cell is NaN."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise TableError(f"can't read {path}: {e.strerror}")
    if len(rows) < 2:
        raise TableError(f"{path}: no rows")
    header = rows[0]
    missing = [c for c in columns if c not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    where = [header.index(c) for c in columns]
    out = {c: [] for c in columns}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise TableError(f"{path}:{number}: {len(row)} cells, expected {len(header)}")
        for c, i in zip(columns, where):
            cell = row[i].strip()
            try:
                out[c].append(float(cell) if cell else math.nan)
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: '{cell[:40]}'")
    return {c: np.array(v) for c, v in out.items()}


def read_density_table(path):
    return read_table(path, ["code", "hits", "dnl", "inl"])


def read_spectrum_table(path):
    return read_table(path, ["bin", "dbfs"])


# ---- plots -----------------------------------------------------------------
def draw_density(axes, table, label=None):
    """DNL on the first axis, INL on the second, each titled with its worst."""
    code = table["code"]
    for axis, name in zip(axes, ("dnl", "inl")):
        values = table[name]
        known = ~np.isnan(values)
        value, index = linearity.worst(values[known])
        at = int(code[known][index])
        axis.plot(code[known], values[known], lw=0.6, color="tab:blue")
        axis.axhline(0, lw=0.5, color="black")
        axis.set_ylabel(f"{name.upper()} (LSB)")
        head = f"{label}: " if label else ""
        axis.set_title(f"{head}{name.upper()} worst {value:+.3f} LSB at code {at}",
                       fontsize=9, loc="left")
        axis.grid(True, lw=0.3)
        axis.set_xlim(0, code.max())
    axes[-1].set_xlabel("code")


def plot_density(table, title, path):
    fig, axes = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    draw_density(axes, table)
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_density_pair(tables, labels, title, footer, path):
    """Two records side by side, each column DNL above INL, on shared scales."""
    fig, axes = plt.subplots(2, 2, sharex=True, sharey="row",
                             figsize=(2 * SIZE_IN[0], SIZE_IN[1] * 1.2), dpi=DPI)
    for column, (table, label) in enumerate(zip(tables, labels)):
        draw_density(axes[:, column], table, label)
    fig.suptitle(title, fontsize=10)
    fig.text(0.01, 0.01, footer, fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def plot_spectrum(table, cycles, points, rate_ksps, title, path, footer=None):
    bins = table["bin"].astype(int)
    if bins[-1] != points // 2:
        raise TableError(f"spectrum table ends at bin {bins[-1]}, not {points // 2} "
                         f"of {points} points")
    dbfs = table["dbfs"]
    power = 10 ** (dbfs / 10)
    figures = linearity.spectral_figures(power, cycles)

    # DC is left out, as in the figures
    shown = (bins > 0) & np.isfinite(dbfs)
    khz = bins * rate_ksps / points
    fig, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.plot(khz[shown], dbfs[shown], lw=0.6, color="tab:blue")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_xlim(0, rate_ksps / 2)
    axis.set_ylim(max(-160.0, dbfs[shown].min() - 5), 5)
    axis.set_title(f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB "
                   f"(largest spur at {khz[figures['spur_bin']]:.1f} kHz)",
                   fontsize=9, loc="left")
    axis.grid(True, lw=0.3)
    fig.suptitle(title, fontsize=10)
    if footer:
        fig.text(0.01, 0.01, footer, fontsize=7)
    fig.tight_layout(rect=(0, 0.03 if footer else 0, 1, 1))
    fig.savefig(path)
    plt.close(fig)


# ---- command ---------------------------------------------------------------
def main(argv):
    parser = linearity.OneLineParser(prog="linearity_plots.py")
    parser.add_argument("density_table")
    parser.add_argument("spectrum_table")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--rate-ksps", type=float, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--density-png", required=True)
    parser.add_argument("--spectrum-png", required=True)
    args = parser.parse_args(argv)
    try:
        plot_density(read_density_table(args.density_table),
                     f"Code density, {args.title}", args.density_png)
        plot_spectrum(read_spectrum_table(args.spectrum_table), args.cycles, args.points,
                      args.rate_ksps, f"Sine spectrum, {args.title}", args.spectrum_png)
    except (TableError, ValueError, OSError) as e:
        print(f"linearity_plots.py: {e}", file=sys.stderr)
        return 1
    print(f"wrote {args.density_png} and {args.spectrum_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
