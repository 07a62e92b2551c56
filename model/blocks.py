#!/usr/bin/env python3
# ============================================================================
# blocks.py   model parameters from block runs at one corner
# ============================================================================
import argparse
import math
import os
import re
import subprocess
import sys

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
UNITS    = 32
TAPS     = 32
NBITS    = 10
DROPS    = 14          # points of the input drop, benches/blocks/core.sp
ROOT_RUN = "root"      # link to the project in each run folder

# name, deck, figures the deck must print
DECKS = {
    "units":  ("benches/blocks/units.sp",  [f"unit_ff_{i}" for i in range(UNITS)]),
    "string": ("benches/blocks/string.sp", [f"tap_{k}" for k in range(1, TAPS)] + ["vrefr_drop_mv", "vrefrn_rise_mv"]),
    "core":   ("benches/blocks/core.sp",   ["attenuation", "vref_drop_uv", "top_total_ff",
                                            "topd_total_ff"]
                                           + [f"vin_grid_{k}" for k in range(DROPS)]
                                           + [f"vin_drop_uv_{k}" for k in range(DROPS)]),
    "offset": ("benches/comp_offset.sp",   ["vos_mv", "attenuation"]),
    "noise":  ("benches/blocks/noise.sp",  ["gain_dc", "band_hz", "pre_uv", "latch_part_uv",
                                            "vn_rms_uv", "attenuation"]),
}
NOISE_SUM_TOL = 1e-3   # the noise run's sum against its two parts, relative
DC_RUNS    = ["units", "string", "core", "offset"]
NOISE_RUNS = ["noise"]

FIGURE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INCLUDE  = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
RUN_FAIL = re.compile(r"^\s*error\b|^\s*fatal\b|aborted|timestep too small|is not available"
                      r"|no such vector", re.IGNORECASE)


class BlockRunError(Exception):
    """A block run that failed or printed less than its deck promises."""


# ---- conditions ------------------------------------------------------------
def conditions(environ=os.environ):
    """The run's header, netlist, corner, temperature, VREF and seed.

    The seed is SIGNOFF_SEED, or 1 when it is unset or empty (no mismatch).
    """
    cond = {}
    for key, name in [("header", "SIGNOFF_HEADER"), ("netlist", "SIGNOFF_NETLIST"),
                      ("corner", "SIGNOFF_CORNER"), ("temp", "SIGNOFF_TEMP"),
                      ("vref", "SIGNOFF_VREF")]:
        word = environ.get(name, "")
        if not word:
            raise BlockRunError(f"{name} is not set")
        cond[key] = word
    for key in ["header", "netlist"]:
        if not os.path.isfile(cond[key]):
            raise BlockRunError(f"{cond[key]}: no such file")
    for key in ["temp", "vref"]:
        try:
            cond[key] = float(cond[key])
        except ValueError:
            raise BlockRunError(f"SIGNOFF_{key.upper()} is not a number: {cond[key]!r}")
    seed = environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise BlockRunError(f"SIGNOFF_SEED is not a whole number: {seed!r}")
    cond["seed"] = int(seed) if seed else 1
    return cond


# ---- decks -----------------------------------------------------------------
def deck_body(path, root=None):
    """A deck's lines after its title, each .include $ROOT/... written in.

    Any other $ROOT then names the run folder's link to the project, which
    has no capitals (ngspice lowercases d_cosim's file names).
    """
    root = root or ROOT

    def expand(name, depth):
        if depth > 4:
            raise BlockRunError(f"{name}: includes nested too deep")
        try:
            with open(os.path.join(root, name)) as f:
                lines = f.read().splitlines()
        except OSError as e:
            raise BlockRunError(f"can't read {name}: {e.strerror}")
        out = []
        for line in lines:
            match = INCLUDE.match(line)
            out += expand(match.group(1), depth + 1) if match else [line]
        return out

    lines = expand(path, 0)[1:]
    return [line.replace("$ROOT", "./" + ROOT_RUN) for line in lines]


def parse_figures(text):
    """name -> value of every `name = number` line; the last one counts."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def failure_lines(text):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if RUN_FAIL.search(line)]


def run_deck(name, path, want, outdir, cond):
    """Run one deck through signoff's header and netlist in outdir.

    Returns the figures that it printed. Fails on a non-zero exit, an error
    in the log, or a figure in `want` that is missing or not finite.
    """
    deck = os.path.join(outdir, f"{name}.sp")
    with open(deck, "w") as f:
        f.write(f"bankcapsar block run {name} at {cond['corner']}, {cond['temp']:g} C, "
                f"seed {cond['seed']}\n")
        f.write(f".include {cond['header']}\n.include {cond['netlist']}\n")
        f.write("\n".join(deck_body(path)) + "\n")
    link = os.path.join(outdir, ROOT_RUN)
    if not os.path.lexists(link):
        os.symlink(ROOT, link)
    log = os.path.join(outdir, f"{name}.log")
    with open(log, "w") as out:
        code = subprocess.call(["ngspice", "-b", f"{name}.sp"], cwd=outdir,
                               stdout=out, stderr=subprocess.STDOUT)
    with open(log) as f:
        text = f.read()
    if code != 0:
        raise BlockRunError(f"{name}: ngspice exited with {code} (log {log})")
    failed = failure_lines(text)
    if failed:
        raise BlockRunError(f"{name}: {failed[0]} (log {log})")
    figures = parse_figures(text)
    missing = [w for w in want if not math.isfinite(figures.get(w, math.nan))]
    if missing:
        raise BlockRunError(f"{name}: no figure {', '.join(missing[:4])} (log {log})")
    return figures


def converter_deck(bench, deck, outdir):
    """Figures of a converter deck through this run's header and netlist,
    read by post.py BENCH in this run's folder. Its lines that are not
    figures (the top plate's drift, a search with no flip) are printed."""
    run_deck(bench, deck, [], outdir, conditions())
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), bench],
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=outdir),
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockRunError(result.stderr.strip() or f"post.py {bench} failed")
    for line in result.stdout.splitlines():
        if not FIGURE.match(line):
            print(line)
    return parse_figures(result.stdout)


# ---- parameters of the model -----------------------------------------------
def noise_sum(noise_run):
    """The comparator's input noise, uV: the preamp and the latch in quadrature.

    The noise deck prints both parts and their sum; a sum that disagrees
    with its parts is a garbled run.
    """
    total = math.hypot(noise_run["pre_uv"], noise_run["latch_part_uv"])
    if abs(noise_run["vn_rms_uv"] - total) > NOISE_SUM_TOL * total:
        raise BlockRunError(f"noise: vn_rms_uv {noise_run['vn_rms_uv']:g} is not the sum of "
                            f"{noise_run['pre_uv']:g} and {noise_run['latch_part_uv']:g}")
    return total


def model_parameters(runs, cond, noise):
    """(name, index, value) lines of the model's parameter file, in SI units.

    c_top is what TOP carries beside the units: the core run gives TOP's
    whole capacitance and the share of it that the units hold (the
    attenuation, VIN to TOP with the bottom plates on VIN). a_cmp is the
    comparator's own attenuation, plates to TOP - TOPD, from the offset run,
    which every model run makes: the model refers the comparator's offset
    and noise to VIN through it (V6).
    """
    units, string, core, offset = (runs[k] for k in ["units", "string", "core", "offset"])
    params = [("c_unit", i, 1e-15 * units[f"unit_ff_{i}"]) for i in range(UNITS)]
    params += [("c_top", 0, 1e-15 * (1 - core["attenuation"]) * core["top_total_ff"]),
               ("c_topd", 0, 1e-15 * core["topd_total_ff"])]
    params += [("tap", k, string[f"tap_{k}"]) for k in range(1, TAPS)]
    params += [("vin_grid", k, core[f"vin_grid_{k}"]) for k in range(DROPS)]
    params += [("vin_drop", k, 1e-6 * core[f"vin_drop_uv_{k}"]) for k in range(DROPS)]
    params += [("vrefr_drop", 0, 1e-3 * string["vrefr_drop_mv"]),
               ("vrefrn_rise", 0, 1e-3 * string["vrefrn_rise_mv"]),
               ("vref_drop", 0, 1e-6 * core["vref_drop_uv"]),
               ("vos", 0, 1e-3 * offset["vos_mv"]),
               ("vn_rms", 0, 1e-6 * noise_sum(runs["noise"]) if noise else 0.0),
               ("a_cmp", 0, offset["attenuation"]),
               ("temp", 0, cond["temp"]),
               ("seed", 0, cond["seed"]),
               ("noise", 0, 1 if noise else 0)]
    return params


def write_params(path, params):
    with open(path, "w") as f:
        for name, index, value in params:
            f.write(f"{name} {index} {value:.10g}\n")


def tap_error_lsb(taps):
    """Worst tap's distance from k/32 of the string's top, in LSB.

    A tap drives one unit of 32, so one tap step is one LSB and a tap's
    error in LSB is 32 times its error as a fraction of the string.
    """
    if len(taps) != TAPS - 1:
        raise ValueError(f"{len(taps)} taps, expected {TAPS - 1}")
    return max(abs(t - k / TAPS) * TAPS for k, t in enumerate(taps, start=1))


def unit_spread(caps):
    """Mean, sigma over mean and worst distance from the mean over mean (%)."""
    if len(caps) < 2:
        raise ValueError("need two units or more")
    mean = sum(caps) / len(caps)
    sigma = math.sqrt(sum((c - mean) ** 2 for c in caps) / (len(caps) - 1))
    return mean, 100 * sigma / mean, 100 * max(abs(c - mean) for c in caps) / mean


def block_figures(params, runs, vref):
    """The figures printed for the parameters that the model takes.

    The comparator's offset and noise are referred to VIN through the
    attenuation that its own run measured, plates to TOP - TOPD (T4), which
    is lower than plates to TOP: the preamp's Miller capacitance pulls TOPD
    along with TOP. The offset run's is the model's a_cmp (vos_attenuation),
    and the noise run's is printed beside it (vn_attenuation).
    """
    value = {}
    for name, index, v in params:
        value.setdefault(name, {})[index] = v
    caps = [value["c_unit"][i] for i in range(UNITS)]
    mean, sigma_pct, spread_pct = unit_spread(caps)
    attenuation = sum(caps) / (sum(caps) + value["c_top"][0])
    lsb = vref / (1 << NBITS)
    figures = {
        "unit_mean_ff": 1e15 * mean,
        "unit_sigma_pct": sigma_pct,
        "unit_spread_pct": spread_pct,
        "c_top_ff": 1e15 * value["c_top"][0],
        "c_topd_ff": 1e15 * value["c_topd"][0],
        "attenuation": attenuation,
        "tap_error_lsb": tap_error_lsb([value["tap"][k] for k in range(1, TAPS)]),
        "vrefr_drop_mv": 1e3 * value["vrefr_drop"][0],
        "vrefrn_rise_mv": 1e3 * value["vrefrn_rise"][0],
        "vref_drop_uv": 1e6 * value["vref_drop"][0],
        "vin_drop_max_uv": 1e6 * max(abs(value["vin_drop"][k]) for k in range(DROPS)
                                     if -1e-9 <= value["vin_grid"][k] <= vref + 1e-9),
        "vos_mv": 1e3 * value["vos"][0],
        "vos_attenuation": value["a_cmp"][0],
        "vos_lsb": value["vos"][0] / value["a_cmp"][0] / lsb,
    }
    if value["noise"][0]:
        noise = runs["noise"]
        figures["vn_preamp_uv"] = noise["pre_uv"]
        figures["vn_latch_uv"] = noise["latch_part_uv"]
        figures["vn_rms_uv"] = 1e6 * value["vn_rms"][0]
        figures["vn_attenuation"] = noise["attenuation"]
        figures["vn_rms_lsb"] = value["vn_rms"][0] / noise["attenuation"] / lsb
        figures["preamp_gain"] = noise["gain_dc"]
        figures["preamp_band_mhz"] = 1e-6 * noise["band_hz"]
    return figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_blocks(outdir, noise):
    """Every block run in outdir, params.txt written; returns the figures."""
    cond = conditions()
    runs = {}
    for name in DC_RUNS + (NOISE_RUNS if noise else []):
        path, want = DECKS[name]
        runs[name] = run_deck(name, path, want, outdir, cond)
    params = model_parameters(runs, cond, noise)
    write_params(os.path.join(outdir, "params.txt"), params)
    caps = " ".join(f"{1e15 * v:.4f}" for name, _, v in params if name == "c_unit")
    print(f"unit capacitances in fF, unit 0 first: {caps}")
    if not noise:
        print("comparator noise not run (noise off): vn_rms written as 0")
    return block_figures(params, runs, cond["vref"])


# ---- commands --------------------------------------------------------------
def command_bench(prog, names, measure):
    """A command bench: measure(*values of the named variables) -> figures.

    Prints the figures, or one line on stderr and returns 1 when a variable
    is unset or any run fails.
    """
    values = [os.environ.get(name, "") for name in names]
    try:
        if not all(values):
            raise BlockRunError(f"{' and '.join(names)} must be set")
        figures = measure(*values)
    except (BlockRunError, OSError, ValueError) as e:
        print(f"{prog}: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(prog="blocks.py")
    parser.add_argument("outdir")
    parser.add_argument("--noise", type=int, choices=[0, 1], default=1)
    args = parser.parse_args(argv)
    try:
        os.makedirs(args.outdir, exist_ok=True)
        figures = run_blocks(os.path.abspath(args.outdir), args.noise == 1)
    except (BlockRunError, OSError, ValueError) as e:
        print(f"blocks.py: {e}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
