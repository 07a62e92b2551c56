#!/usr/bin/env python3
# ============================================================================
# post.py   figures of the converter benches from their records
# ============================================================================
import math
import os
import sys

NBITS           = 10
FULL            = 1 << NBITS
SEARCH_STEP_LSB = 0.125    # the testmode bench's input search: its last step
WIDE_CODE       = 1        # offset_no_trim's code, searched over +/-8 LSB
WIDE_FRAMES     = 7        # +/-8 LSB to 1/8 LSB
NARROW_FRAMES   = 5        # +/-2 LSB to 1/8 LSB, every other code


def test_frames(code):
    """Test frames of the testmode bench's search at a forced code."""
    return WIDE_FRAMES if code == WIDE_CODE else NARROW_FRAMES


# ---- records ---------------------------------------------------------------
class BenchDataError(Exception):
    """The bench's output can't be read as the bench promised."""


def read_table(path, want):
    """Columns named in `want` (plus time) from an ngspice wrdata file.

    Returns a dict of name -> list of floats. Fails on a missing file, a
    missing column, a row of the wrong length, a word that is not a number,
    or a file with fewer than two time points.
    """
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise BenchDataError(f"can't read {path}: {e.strerror}")
    if len(lines) < 3:
        raise BenchDataError(f"{path}: fewer than two time points")
    names = lines[0].split()
    missing = [w for w in ["time"] + list(want) if w not in names]
    if missing:
        raise BenchDataError(f"{path}: no column {', '.join(missing)}")
    cols = {n: [] for n in names}
    for no, ln in enumerate(lines[1:], start=2):
        words = ln.split()
        if len(words) != len(names):
            raise BenchDataError(f"{path}:{no}: {len(words)} values, expected {len(names)}")
        try:
            vals = [float(w) for w in words]
        except ValueError:
            raise BenchDataError(f"{path}:{no}: not a number: {ln.strip()[:60]}")
        if not all(math.isfinite(v) for v in vals):
            raise BenchDataError(f"{path}:{no}: value not finite")
        for n, v in zip(names, vals):
            cols[n].append(v)
    t = cols["time"]
    if any(b < a for a, b in zip(t, t[1:])):
        raise BenchDataError(f"{path}: time runs backwards")
    return {n: cols[n] for n in ["time"] + list(want)}


def value_at(t, y, when):
    """y at time `when`, linear between the two points around it."""
    if not t[0] <= when <= t[-1]:
        raise BenchDataError(f"time {when:.4g} s outside the record {t[0]:.4g}..{t[-1]:.4g} s")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= when:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[hi]
    return y[lo] + (y[hi] - y[lo]) * (when - t[lo]) / (t[hi] - t[lo])


def crossings(t, y, threshold):
    """(time, rising) of each crossing of threshold by y, interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = y[i - 1] - threshold, y[i] - threshold
        if a < 0 <= b or a >= 0 > b:
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), a < 0))
    return out


def pulses(t, y, threshold):
    """(rise, fall) times of each complete high pulse of y across threshold."""
    out, rise = [], None
    for when, rising in crossings(t, y, threshold):
        if rising:
            rise = when
        elif rise is not None:
            out.append((rise, when))
            rise = None
    return out


def bit(level, vdd):
    """A logic level read from a bridge output: fails unless near a rail."""
    if level < 0.2 * vdd:
        return 0
    if level > 0.8 * vdd:
        return 1
    raise BenchDataError(f"level {level:.3f} V is neither 0 nor 1 at VDD {vdd} V")


def codes_at_done(table, vdd):
    """DOUT read at the end of each DONE pulse (DOUT is then stable)."""
    t = table["time"]
    codes = []
    for _, fall in pulses(t, table["v(done)"], vdd / 2):
        when = fall - 1e-9
        codes.append(sum(bit(value_at(t, table[f"v(dout{k})"], when), vdd) << k
                         for k in range(NBITS)))
    return codes


def ideal_code(vin, vref):
    """The ideal quantiser: floor(VIN/LSB), clipped to the code range."""
    return min(FULL - 1, max(0, math.floor(vin / (vref / FULL))))


def flip_bracket(steps):
    """The two inputs around the decision's first turn from 0 to 1, upwards.

    steps: (vin, bit) pairs in any order. Returns the highest input that
    gave 0 below the lowest input that gave 1, and that 1; None when the
    inputs hold no 0-to-1 step.
    """
    ordered = sorted(steps)
    for (v0, b0), (v1, b1) in zip(ordered, ordered[1:]):
        if b0 == 0 and b1 == 1:
            return v0, v1
    return None


def flip_point(steps):
    """Input where the decision first turns from 0 to 1: the bracket's middle."""
    bracket = flip_bracket(steps)
    return None if bracket is None else sum(bracket) / 2


def delivered_average(t, i, t0, t1):
    """Average current delivered by a source over [t0, t1].

    ngspice gives a voltage source's current flowing into its + terminal,
    so a source that delivers current reads negative: the sign is turned.
    Trapezoidal integration, with the ends interpolated.
    """
    if not t1 > t0:
        raise BenchDataError("averaging window is empty")
    pts = [(t0, value_at(t, i, t0))]
    pts += [(a, b) for a, b in zip(t, i) if t0 < a < t1]
    pts.append((t1, value_at(t, i, t1)))
    q = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pts, pts[1:]))
    return -q / (t1 - t0)


# ---- conditions ------------------------------------------------------------
def env_float(name):
    word = os.environ.get(name)
    if word is None:
        raise BenchDataError(f"{name} is not set")
    try:
        return float(word)
    except ValueError:
        raise BenchDataError(f"{name} is not a number: {word!r}")


def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchDataError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


DOUT_COLS = ["v(done)"] + [f"v(dout{k})" for k in range(NBITS)]


# ---- convert ---------------------------------------------------------------
def top_range(t, top, smp_top, vdd):
    """Least and greatest TOP while the top switch is open, at every point.

    The window runs from SMP_TOP's fall to its rise (vdd/2 crossings), with
    the ends interpolated; the record must hold exactly one such window.
    """
    opens = pulses(t, [vdd - v for v in smp_top], vdd / 2)
    if len(opens) != 1:
        raise BenchDataError(f"expected 1 window with the top switch open, found {len(opens)}")
    t_open, t_close = opens[0]
    held = [value_at(t, top, t_open), value_at(t, top, t_close)]
    held += [v for when, v in zip(t, top) if t_open < when < t_close]
    return min(held), max(held)


def falls(t, y, threshold):
    """Times at which y crosses threshold downwards, interpolated."""
    return [when for when, rising in crossings(t, y, threshold) if not rising]


def trial_codes(code):
    """The code on the DAC at each decision of a conversion that ends in `code`.

    Decision j (0 first) holds the bits above bit 9-j as decided, bit 9-j set
    on trial and the bits below it clear.
    """
    return [(code >> (NBITS - j)) << (NBITS - j) | 1 << (NBITS - 1 - j) for j in range(NBITS)]


def slope(xs, ys):
    """Least-squares slope of ys against xs."""
    mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise BenchDataError("no spread in the DAC levels of the fit")
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx


STRING_DECISIONS = 5      # the last five decisions move only the tap unit
DECISION_LEAD    = 1e-9   # TOP is read this long before each LCLK rise
ATTENUATION      = (0.5, 1.05)


def decision_times(t, smp, lclk, vdd):
    """The reference instant, just before SMP falls, and the ten decision instants."""
    smp_falls = falls(t, smp, vdd / 2)
    rises = rising_edges(t, lclk, vdd / 2)
    if len(smp_falls) != 1:
        raise BenchDataError(f"expected SMP to fall once, found {len(smp_falls)}")
    if len(rises) != NBITS:
        raise BenchDataError(f"expected {NBITS} LCLK rises, found {len(rises)}")
    if not smp_falls[0] < rises[0]:
        raise BenchDataError("LCLK rose before SMP fell")
    return smp_falls[0] - DECISION_LEAD, [r - DECISION_LEAD for r in rises]


def top_drift(t, top, vin, ref, decisions, code, vref):
    """TOP's drift over a conversion, in LSB at VIN (signed), and the attenuation.

    The top plate's charge is fixed once SMP_TOP opens, and the plates stay
    at VIN until SMP opens. So at the last decision, with the DAC at Vdac,
    charge conservation puts TOP at TOP_ref + a * (Vdac - VIN_ref), where
    TOP_ref and VIN_ref are read at `ref`, just before SMP falls. The drift
    is TOP's distance from that value divided by a. The attenuation a is
    the slope of TOP against the DAC level over the five string decisions
    of the same conversion, where TOP is within a few LSB of VCM, as it is
    at the reference.
    """
    lsb = vref / FULL
    top_ref, vin_ref = value_at(t, top, ref), value_at(t, vin, ref)
    tops = [value_at(t, top, when) for when in decisions]
    a = string_attenuation(tops, code, vref)
    return ((tops[-1] - top_ref) / a - (trial_codes(code)[-1] * lsb - vin_ref)) / lsb, a


def string_attenuation(tops, code, vref):
    """The plates-to-top attenuation from a conversion's string decisions.

    The slope of a top-plate voltage, read at each decision of a conversion
    that ends in `code`, against the DAC level over the last five decisions,
    which move only the tap unit by 16 LSB or less: there TOP is within a
    few LSB of VCM and the preamp near balance, as at a close decision.
    """
    levels = [c * vref / FULL for c in trial_codes(code)]
    a = slope(levels[-STRING_DECISIONS:], tops[-STRING_DECISIONS:])
    if not ATTENUATION[0] < a < ATTENUATION[1]:
        raise BenchDataError(f"attenuation {a:.4g} from the string decisions is not "
                             f"within {ATTENUATION[0]}..{ATTENUATION[1]}")
    return a


def post_convert():
    vdd, vref, vin = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VREF"), env_float("SIGNOFF_VIN")
    table = read_table(data_path("convert.dat"),
                       DOUT_COLS + ["v(vin)", "v(xadc.smp_top)", "v(xadc.smp)", "v(xadc.lclk)",
                                    "v(xadc.xcore.top)", "v(xadc.xcore.topd)"])
    t, top, topd = table["time"], table["v(xadc.xcore.top)"], table["v(xadc.xcore.topd)"]
    codes = codes_at_done(table, vdd)
    if len(codes) != 1:
        raise BenchDataError(f"expected 1 conversion, found {len(codes)}")
    low, high = top_range(t, top, table["v(xadc.smp_top)"], vdd)

    # droop along the conversion (T8); the dummy's plates stay at VSS
    ref, decisions = decision_times(t, table["v(xadc.smp)"], table["v(xadc.lclk)"], vdd)
    drift, a = top_drift(t, top, table["v(vin)"], ref, decisions, codes[0], vref)
    dummy = (value_at(t, topd, decisions[-1]) - value_at(t, topd, ref)) / a / (vref / FULL)
    print(f"TOP drift {drift:+.4f} LSB at VIN over the conversion (attenuation {a:.4f}); "
          f"TOPD moved {dummy:+.4f} LSB")
    return {"code": codes[0], "abs_error_lsb": abs(codes[0] - ideal_code(vin, vref)),
            "top_min_v": low, "top_headroom_v": vdd - high, "top_max_v": high,
            "top_drift_lsb": abs(drift)}


# ---- testmode --------------------------------------------------------------
def post_testmode():
    vdd, vref, code = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VREF"), env_float("SIGNOFF_CODE")
    table = read_table(data_path("testmode.dat"),
                       ["v(vins)", "v(cmp_out)", "v(done)", "v(xadc.smp)", "v(xadc.lclk)"])
    t = table["time"]
    figures = {"smp_lead_ns": 1e9 * smp_lead(t, table["v(xadc.smp)"], table["v(xadc.lclk)"], vdd)}
    steps = []
    for rise, fall in pulses(t, table["v(done)"], vdd / 2):
        # VIN held since the frame began; CMP_OUT stable by the pulse's end.
        steps.append((value_at(t, table["v(vins)"], rise),
                      bit(value_at(t, table["v(cmp_out)"], fall - 1e-9), vdd)))
    if len(steps) != test_frames(code):
        raise BenchDataError(f"expected {test_frames(code)} test frames, found {len(steps)}")
    lsb = vref / FULL
    bracket = flip_bracket(steps)
    if bracket is None:
        print("no flip of CMP_OUT in the search span: flip_v has no value")
        return figures
    if bracket[1] - bracket[0] > 1.001 * SEARCH_STEP_LSB * lsb:
        raise BenchDataError(f"the search closed to {(bracket[1] - bracket[0]) / lsb:.4g} LSB, "
                             f"not {SEARCH_STEP_LSB} LSB")
    flip = flip_point(steps)
    return {"flip_v": flip, "flip_error_lsb": abs(flip - code * lsb) / lsb, **figures}


def smp_lead(t, smp, lclk, vdd):
    """Least time from SMP falling to the next LCLK rising, over all frames.

    Design review R1: each decision must come after the bottom plates have
    left VIN. Negative when an LCLK pulse rises while SMP is still high.
    """
    falls = [f for _, f in pulses(t, smp, vdd / 2)]
    rises = [r for r, _ in pulses(t, lclk, vdd / 2)]
    if not rises:
        raise BenchDataError("LCLK never rose")
    leads = []
    for r in rises:
        before = [f for f in falls if f <= r]
        if not before:
            raise BenchDataError(f"LCLK rose at {r:.4g} s before SMP had ever fallen")
        # SMP is high again (sampling) if it rose after its last fall.
        if value_at(t, smp, r) > vdd / 2:
            leads.append(-(r - before[-1]))
        else:
            leads.append(r - before[-1])
    return min(leads)


# ---- ripple ----------------------------------------------------------------
def code_shift(quiet, rippled):
    """Largest distance of a rippled code from any quiet code."""
    if not quiet or not rippled:
        raise BenchDataError("need quiet and rippled conversions")
    return max(abs(r - q) for r in rippled for q in quiet)


RIPPLE_QUIET = 1           # the first conversion is on a quiet VDD, the rest rippled


def post_ripple():
    vdd, vref = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VREF")
    table = read_table(data_path("ripple.dat"), DOUT_COLS + ["v(vins)"])
    codes = codes_at_done(table, vdd)
    if len(codes) != 4:
        raise BenchDataError(f"expected 4 conversions, found {len(codes)}")
    quiet, rippled = codes[:RIPPLE_QUIET], codes[RIPPLE_QUIET:]
    # the input is held through the record: its ideal code at the last point
    ideal = ideal_code(table["v(vins)"][-1], vref)
    distances = [c - ideal for c in rippled]
    print("codes quiet " + " ".join(map(str, quiet)) + ", rippled " + " ".join(map(str, rippled)))
    print(f"rippled codes from the ideal code {ideal} (LSB): "
          + " ".join(f"{d:+d}" for d in distances))
    return {"code_shift_lsb": code_shift(quiet, rippled),
            "ideal_distance_lsb": max(abs(d) for d in distances)}


# ---- bounce ----------------------------------------------------------------
BOUNCE_FRAMES = 4         # one quiet frame, then three disturbed frames


def frame_decisions(t, smp, lclk, vdd):
    """The LCLK rises of each frame, ten a frame, grouped by SMP's falls.

    Frame n's decisions are the rises after SMP's n-th fall and before the
    next one (or the record's end). Every rise must fall in a frame.
    """
    starts = falls(t, smp, vdd / 2)
    rises = rising_edges(t, lclk, vdd / 2)
    if len(starts) != BOUNCE_FRAMES:
        raise BenchDataError(f"expected SMP to fall {BOUNCE_FRAMES} times, found {len(starts)}")
    frames = []
    for start, end in zip(starts, starts[1:] + [t[-1]]):
        inside = [r for r in rises if start < r <= end]
        if len(inside) != NBITS:
            raise BenchDataError(f"expected {NBITS} LCLK rises after SMP fell at "
                                 f"{start:.4g} s, found {len(inside)}")
        frames.append(inside)
    if sum(map(len, frames)) != len(rises):
        raise BenchDataError("LCLK rose before SMP first fell")
    return frames


def shared_decisions(quiet_code, code):
    """How many leading decisions of a conversion ending in `code` had the
    quiet conversion's trials: decision k counts while the bits decided
    before it equal the quiet code's."""
    for k in range(1, NBITS):
        if code >> (NBITS - k) != quiet_code >> (NBITS - k):
            return k
    return NBITS


def bounce_differences(quiet, disturbed, quiet_code, codes):
    """Each disturbed frame's TOPD - TOP at each decision less the quiet
    frame's, in volts, or None where its trial differs from the quiet one."""
    out = []
    for values, code in zip(disturbed, codes):
        shared = shared_decisions(quiet_code, code)
        out.append([v - q if k < shared else None
                    for k, (v, q) in enumerate(zip(values, quiet))])
    return out


def post_bounce():
    vdd, vref, vin = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VREF"), env_float("SIGNOFF_VIN")
    table = read_table(data_path("bounce.dat"),
                       DOUT_COLS + ["v(xadc.smp)", "v(xadc.lclk)",
                                    "v(xadc.xcore.top)", "v(xadc.xcore.topd)"])
    t, top, topd = table["time"], table["v(xadc.xcore.top)"], table["v(xadc.xcore.topd)"]
    codes = codes_at_done(table, vdd)
    if len(codes) != BOUNCE_FRAMES:
        raise BenchDataError(f"expected {BOUNCE_FRAMES} conversions, found {len(codes)}")
    frames = frame_decisions(t, table["v(xadc.smp)"], table["v(xadc.lclk)"], vdd)

    # TOPD - TOP at each decision; the first frame is the quiet one
    values = [[value_at(t, topd, r) - value_at(t, top, r) for r in rises] for rises in frames]
    # TOP - TOPD follows the DAC as TOP does; the attenuation is read from the
    # quiet frame's string decisions, since the MSB trial's step reads high:
    # a fully steered preamp pulls TOPD less through its Miller capacitance
    a = string_attenuation([-v for v in values[0]], codes[0], vref)
    lsb = vref / FULL
    diffs = bounce_differences(values[0], values[1:], codes[0], codes[1:])
    ideal = ideal_code(vin, vref)
    print(f"codes quiet {codes[0]}, disturbed " + " ".join(map(str, codes[1:]))
          + f" (ideal {ideal})")
    for n, frame in enumerate(diffs, start=2):
        print(f"frame {n} change of TOPD - TOP at decisions 1 to {NBITS} (LSB at VIN): "
              + " ".join("--" if d is None else f"{d / a / lsb:+.3f}" for d in frame))
    worst = max(abs(d) for frame in diffs for d in frame if d is not None)
    return {"code_error_lsb": max(abs(c - ideal) for c in codes[1:]),
            "disturbance_lsb": worst / a / lsb, "attenuation": a}


# ---- power -----------------------------------------------------------------
POWER_PINS = [("i_vdd_ua", "i(vdd)"), ("i_vref_ua", "i(vref)"),
              ("i_vrefr_ua", "i(vrefr)"), ("i_vcm_ua", "i(vcm)")]
FRAME_CYCLES = 16        # clock cycles of a normal frame
CODE_MARGIN_LSB = 2      # the converter's own limit (codes_16dc)


def rising_edges(t, y, threshold):
    """Times at which y crosses threshold upwards, interpolated."""
    return [when for when, rising in crossings(t, y, threshold) if rising]


def frame_window(t, clk, rst_n, vdd):
    """Cycle 0 of the first frame after reset, and cycle 0 of the next.

    The first frame begins at the first rising CLK edge after RST_N rises;
    the next begins FRAME_CYCLES rising edges later.
    """
    released = rising_edges(t, rst_n, vdd / 2)
    if not released:
        raise BenchDataError("RST_N never rose")
    edges = [e for e in rising_edges(t, clk, vdd / 2) if e > released[0]]
    if len(edges) < FRAME_CYCLES + 1:
        raise BenchDataError(f"{len(edges)} rising CLK edges after reset, "
                             f"expected {FRAME_CYCLES + 1}")
    return edges[0], edges[FRAME_CYCLES]


def power_figures(table, t0, t1):
    """Each pin's delivered average in uA, and their sum as i_total_ua.

    A pin that on average takes current back (negative delivered current)
    counts by its magnitude in the total, so the total never hides a part.
    """
    out = {}
    for name, col in POWER_PINS:
        out[name] = 1e6 * delivered_average(table["time"], table[col], t0, t1)
    out["i_total_ua"] = sum(abs(v) for v in out.values())
    return out


def post_power():
    vdd, vref = env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VREF")
    table = read_table(data_path("power.dat"), ["v(clk)", "v(rst_n)", "v(vins)"] + DOUT_COLS
                       + [c for _, c in POWER_PINS])
    t = table["time"]
    t0, t1 = frame_window(t, table["v(clk)"], table["v(rst_n)"], vdd)

    # The current counts only if the frame made a right conversion.
    done = pulses(t, table["v(done)"], vdd / 2)
    if len(done) != 1 or not t0 < done[0][0] < done[0][1] < t1:
        raise BenchDataError(f"expected one DONE pulse inside the frame "
                             f"{t0:.4g}..{t1:.4g} s, found {len(done)}")
    code, = codes_at_done(table, vdd)
    vin = value_at(t, table["v(vins)"], t0)
    error = abs(code - ideal_code(vin, vref))
    print(f"frame {1e6 * t0:.4f} to {1e6 * t1:.4f} us: code {code} of {vin:.6f} V, "
          f"{error} LSB from ideal")
    if error > CODE_MARGIN_LSB:
        raise BenchDataError(f"code {code} is {error} LSB from ideal: not a working conversion")
    return power_figures(table, t0, t1)


BENCHES = {"convert": post_convert, "testmode": post_testmode,
           "ripple": post_ripple, "bounce": post_bounce,
           "power": post_power}


# ---- command ---------------------------------------------------------------
def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]]()
    except BenchDataError as e:
        print(f"post.py {argv[1]}: {e}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
