# ============================================================================
# test_post.py   tests of the bench readers
# ============================================================================
import contextlib
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import post  # noqa: E402

VDD = 1.8
LSB = 1.2 / 1024


def write_table(folder, name, cols):
    """An ngspice-style wrdata file (wr_singlescale, wr_vecnames)."""
    names = list(cols)
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in zip(*cols.values()):
            f.write(" ".join(f"{v:.8e}" for v in row) + "\n")
    return path


def dout_record(codes, frame=2e-6):
    """DONE pulses and DOUT bits for a sequence of codes, one a frame.

    DOUT takes the frame's code 20 ns before DONE rises and holds it; DONE
    is high for 125 ns. Points are 1 ns apart around each edge.
    """
    t, cols = [], {"v(done)": []}
    for k in range(10):
        cols[f"v(dout{k})"] = []
    def point(when, code, done):
        t.append(when)
        cols["v(done)"].append(VDD if done else 0.0)
        for k in range(10):
            cols[f"v(dout{k})"].append(VDD if (code >> k) & 1 else 0.0)
    point(0.0, 0, False)
    prev = 0
    for n, code in enumerate(codes):
        start = (n + 1) * frame
        point(start - 21e-9, prev, False)
        point(start - 20e-9, code, False)
        point(start - 1e-9, code, False)
        point(start, code, True)
        point(start + 124e-9, code, True)
        point(start + 125e-9, code, False)
        prev = code
    point((len(codes) + 1) * frame, prev, False)
    return {"time": t, **cols}



def edge_wave(edges):
    """(time, level) points of a wave from its (time, level) changes, 1 ns edges."""
    t, y = [0.0], [edges[0][1]]
    for when, level in edges[1:]:
        t += [when - 0.5e-9, when + 0.5e-9]
        y += [y[-1], level]
    return t, y


def merge(waves, t_end):
    """Columns of waves on one time grid: name -> (t, y), held after the last point."""
    grid = sorted({0.0, t_end} | {when for t, _ in waves.values() for when in t if when <= t_end})
    cols = {"time": grid}
    for name, (t, y) in waves.items():
        t, y = t + [t_end], y + [y[-1]]
        cols[name] = [post.value_at(t, y, when) for when in grid]
    return cols


def conversion_record(code, vin, atten=0.85, droop_lsb=0.0, glitches=(), dones=1):
    """One conversion as the convert bench writes it, on the logic's timing.

    Cycle k starts at 375 + 125 k ns and its controls change 20 ns later.
    SMP_TOP falls at cycle 3, SMP at cycle 3.5, LCLK rises 62.5 ns into each
    of cycles 4 to 13, DOUT and DONE come at cycle 14, and SMP_TOP rises at
    cycle 15. TOP follows charge conservation with attenuation `atten` from
    0.898 V (VCM less the switch's kick), and drops by `droop_lsb` LSB at VIN
    during the first decision. TOPD stays at 0.898 V. `glitches` are
    (time, level) spikes of TOP, 2 ns long.
    """
    ns = 1e-9
    cycle = lambda k: (375 + 125 * k) * ns
    trials = post.trial_codes(code)
    top_ref = 0.898
    droop = atten * droop_lsb * LSB
    top = [(0.0, 0.9), (cycle(3) + 20 * ns, top_ref)]
    for j, trial in enumerate(trials + [code]):
        level = top_ref + atten * (trial * LSB - vin)
        if j == 0:
            top += [(cycle(4) + 20 * ns, level), (cycle(4) + 40 * ns, level - droop)]
        else:
            top.append((cycle(4 + j) + 20 * ns, level - droop))
    top.append((cycle(15) + 20 * ns, 0.9))
    for when, level in glitches:
        before = [lv for w, lv in top if w <= when][-1]
        top += [(when, level), (when + 2 * ns, before)]
    top.sort()
    done = [(0.0, 0.0)]
    for n in range(dones):
        done += [(cycle(14 + n) + 20 * ns, VDD), (cycle(14 + n) + 100 * ns, 0.0)]
    waves = {
        "v(done)": edge_wave(done),
        "v(vin)": edge_wave([(0.0, 1.2), (cycle(0), vin)]),
        "v(xadc.smp_top)": edge_wave([(0.0, VDD), (cycle(3) + 20 * ns, 0.0), (cycle(15) + 20 * ns, VDD)]),
        "v(xadc.smp)": edge_wave([(0.0, VDD), (cycle(3.5) + 20 * ns, 0.0)]),
        "v(xadc.lclk)": edge_wave([(0.0, 0.0)] + [e for k in range(4, 14) for e in
                                                   ((cycle(k + 0.5), VDD), (cycle(k + 1), 0.0))]),
        "v(xadc.xcore.top)": edge_wave(top),
        "v(xadc.xcore.topd)": edge_wave([(0.0, 0.9), (cycle(3) + 20 * ns, top_ref)]),
    }
    for k in range(10):
        waves[f"v(dout{k})"] = edge_wave([(0.0, 0.0), (cycle(14) + 20 * ns, VDD * ((code >> k) & 1))])
    return merge(waves, cycle(16))


def ripple_record(codes, vin=0.600586):
    """The ripple bench's four conversions, with its input held."""
    table = dout_record(codes)
    table["v(vins)"] = [vin] * len(table["time"])
    return table


def bounce_record(codes, vin=0.600586, atten=0.8, offsets=None, after=1e-3):
    """Four frames of the bounce bench, back to back, on the logic's timing.

    Frame n's cycle k starts at 375 + 2000 n + 125 k ns; SMP falls at cycle
    3.5 and rises at the next frame's cycle 0, LCLK rises at cycles 4.5 to
    13.5, DONE and DOUT come at cycle 14. TOP follows each frame's own
    trials by charge conservation from 0.898 V. TOPD is 0.898 V plus
    offsets[n][k] (volts) from decision k's control edge until 5 ns after
    its LCLK rise, then plus `after` until the next control edge, so that a
    reading at any other edge than LCLK's rise is off.
    """
    ns = 1e-9
    top_ref = 0.898
    offsets = offsets or [[0.0] * 10 for _ in codes]
    top, topd = [(0.0, 0.9)], [(0.0, 0.9)]
    smp, lclk, done = [(0.0, VDD)], [(0.0, 0.0)], [(0.0, 0.0)]
    dout = {k: [(0.0, 0.0)] for k in range(10)}
    for n, code in enumerate(codes):
        cycle = lambda k: (375 + 2000 * n + 125 * k) * ns
        if n:
            smp.append((cycle(0) + 20 * ns, VDD))
        smp.append((cycle(3.5) + 20 * ns, 0.0))
        top.append((cycle(3) + 20 * ns, top_ref))
        topd.append((cycle(3) + 20 * ns, top_ref))
        for j, trial in enumerate(post.trial_codes(code)):
            top.append((cycle(4 + j) + 20 * ns, top_ref + atten * (trial * LSB - vin)))
            topd += [(cycle(4 + j) + 20 * ns, top_ref + offsets[n][j]),
                     (cycle(4.5 + j) + 5 * ns, top_ref + after)]
            lclk += [(cycle(4.5 + j), VDD), (cycle(5 + j), 0.0)]
        top += [(cycle(14) + 20 * ns, top_ref + atten * (code * LSB - vin)),
                (cycle(15) + 20 * ns, 0.9)]
        topd.append((cycle(15) + 20 * ns, 0.9))
        done += [(cycle(14) + 20 * ns, VDD), (cycle(14) + 100 * ns, 0.0)]
        for k in range(10):
            dout[k].append((cycle(14) + 20 * ns, VDD * ((code >> k) & 1)))
    waves = {"v(done)": edge_wave(done), "v(xadc.smp)": edge_wave(smp),
             "v(xadc.lclk)": edge_wave(lclk), "v(xadc.xcore.top)": edge_wave(top),
             "v(xadc.xcore.topd)": edge_wave(topd)}
    for k in range(10):
        waves[f"v(dout{k})"] = edge_wave(dout[k])
    return merge(waves, (375 + 2000 * len(codes)) * ns)


def search_steps(code, flip_lsb, frames=None):
    """(vin, bit) of each frame of the testmode bench's tester for a known flip.

    The tester's offset counts eighths of an LSB above code - 8 LSB and
    starts at 64. Code 1 begins at trial 6 (+/-8 LSB in 7 frames), every
    other code at trial 4 (+/-2 LSB in 5 frames); at trial k an input above
    the flip takes 2^k off, and the next trial adds 2^(k-1).
    """
    first = 6 if code == 1 else 4
    frames = first + 1 if frames is None else frames
    offset, steps = 64, []
    for trial in range(first, first - frames, -1):
        vin_lsb = code + offset / 8 - 8
        decision = 1 if vin_lsb - code > flip_lsb else 0
        steps.append((vin_lsb * LSB, decision))
        offset -= decision << trial
        if trial > 0:
            offset += 1 << (trial - 1)
    return steps


def testmode_record(steps, t0=375e-9, frame=625e-9):
    """The testmode bench's record: one test frame a step, 5 cycles of 125 ns.

    Frame j begins at t0 + j * frame with its input; SMP is high from 20 ns to
    332.5 ns, LCLK from 438 to 500 ns, DONE from 520 to 645 ns, and CMP_OUT
    takes the frame's decision at 520 ns.
    """
    vins, smp, lclk, done, cmp_out = [(0.0, steps[0][0])], [(0.0, 0.0)], [(0.0, 0.0)], \
        [(0.0, 0.0)], [(0.0, 0.0)]
    for j, (vin, decision) in enumerate(steps):
        start = t0 + j * frame
        if j:
            vins.append((start, vin))
        smp += [(start + 20e-9, VDD), (start + 332.5e-9, 0.0)]
        lclk += [(start + 438e-9, VDD), (start + 500e-9, 0.0)]
        done += [(start + 520e-9, VDD), (start + 645e-9, 0.0)]
        cmp_out.append((start + 520e-9, VDD * decision))
    waves = {"v(vins)": edge_wave(vins), "v(xadc.smp)": edge_wave(smp),
             "v(xadc.lclk)": edge_wave(lclk), "v(done)": edge_wave(done),
             "v(cmp_out)": edge_wave(cmp_out)}
    return merge(waves, t0 + len(steps) * frame + 30e-9)


class Environment:
    """The conditions that signoff sets for a post script, restored after."""

    def __init__(self, **names):
        self.names = {f"SIGNOFF_{k.upper()}": str(v) for k, v in names.items()}

    def __enter__(self):
        self.old = dict(os.environ)
        os.environ.update(self.names)

    def __exit__(self, *exc):
        os.environ.clear()
        os.environ.update(self.old)

class CodesFromDout(unittest.TestCase):
    def test_known_codes_in_order(self):
        # 6 and 700 are not bit-reversals of each other: a swapped bit order
        # reads 384 and 221.
        table = dout_record([6, 700])
        self.assertEqual(post.codes_at_done(table, VDD), [6, 700])

    def test_mid_level_is_not_a_bit(self):
        table = dout_record([5])
        table["v(dout0)"] = [0.9 for _ in table["time"]]
        with self.assertRaises(post.BenchDataError):
            post.codes_at_done(table, VDD)

    def test_pulse_edges(self):
        t = [0, 1, 2, 3, 4]
        y = [0, 0, 1.8, 0, 0]
        (rise, fall), = post.pulses(t, y, 0.9)
        self.assertAlmostEqual(rise, 1.5)
        self.assertAlmostEqual(fall, 2.5)


class TrialCodes(unittest.TestCase):
    def test_known_sequences(self):
        self.assertEqual(post.trial_codes(1), [512, 256, 128, 64, 32, 16, 8, 4, 2, 1])
        # 700 = 1010111100b: each trial keeps the bits decided above it.
        self.assertEqual(post.trial_codes(700), [512, 768, 640, 704, 672, 688, 696, 700, 702, 701])


class TopDrift(unittest.TestCase):
    def times(self, record):
        return post.decision_times(record["time"], record["v(xadc.smp)"], record["v(xadc.lclk)"], VDD)

    def test_drift_sign(self):
        # TOP lower than charge conservation gives a negative drift, higher a positive one.
        for droop, want in ((0.2, -0.2), (-0.3, 0.3)):
            record = conversion_record(1, 0.001758, droop_lsb=droop)
            ref, decisions = self.times(record)
            drift, atten = post.top_drift(record["time"], record["v(xadc.xcore.top)"], record["v(vin)"],
                                          ref, decisions, 1, 1.2)
            self.assertAlmostEqual(drift, want, places=5)
            self.assertAlmostEqual(atten, 0.85, places=6)

    def test_decision_count(self):
        record = conversion_record(1, 0.001758)
        t, lclk = record["time"], record["v(xadc.lclk)"]
        n = next(i for i, when in enumerate(t) if when > 2.0e-6)
        with self.assertRaises(post.BenchDataError):
            post.decision_times(t[:n], record["v(xadc.smp)"][:n], lclk[:n], VDD)

    def test_flat_top_fails(self):
        record = conversion_record(1, 0.001758)
        ref, decisions = self.times(record)
        with self.assertRaises(post.BenchDataError):
            post.top_drift(record["time"], [0.9] * len(record["time"]), record["v(vin)"],
                           ref, decisions, 1, 1.2)


class IdealCode(unittest.TestCase):
    def test_code_centres(self):
        # Known answers of the 16-input list's ends and its mid-scale row.
        self.assertEqual(post.ideal_code(0.000586, 1.2), 0)
        self.assertEqual(post.ideal_code(0.559570, 1.2), 477)
        self.assertEqual(post.ideal_code(1.199414, 1.2), 1023)

    def test_clipped(self):
        self.assertEqual(post.ideal_code(-0.01, 1.2), 0)
        self.assertEqual(post.ideal_code(1.3, 1.2), 1023)


class FlipPoint(unittest.TestCase):
    def steps(self, code, flip_lsb):
        offs = list(range(-10, -1)) + [x / 4 for x in range(-6, 7)] + list(range(2, 11))
        return [((code + o) * LSB, 1 if o > flip_lsb else 0) for o in offs]

    def test_known_flip(self):
        # Decisions turn to 1 above +0.6 LSB: last 0 at +0.5, first 1 at +0.75.
        flip = post.flip_point(self.steps(512, 0.6))
        self.assertAlmostEqual(flip / LSB, 512.625, places=6)

    def test_either_order(self):
        steps = self.steps(31, -1.1)
        self.assertAlmostEqual(post.flip_point(steps), post.flip_point(list(reversed(steps))))
        self.assertAlmostEqual(post.flip_point(steps) / LSB, 31 - 1.125, places=6)

    def test_no_flip(self):
        self.assertIsNone(post.flip_point(self.steps(0, 20)))
        self.assertIsNone(post.flip_point(self.steps(0, -20)))

    def test_falling_sign_is_no_flip(self):
        # A comparator of the wrong sign gives 1 then 0: not a transition into the code.
        steps = [(v, 1 - b) for v, b in self.steps(512, 0.0)]
        self.assertIsNone(post.flip_point(steps))



class FlipSearch(unittest.TestCase):
    def test_known_flip(self):
        # Flip at +0.6 LSB: the search closes on +0.5 (0) and +0.625 (1).
        steps = search_steps(512, 0.6)
        self.assertEqual(len(steps), 5)
        low, high = post.flip_bracket(steps)
        self.assertAlmostEqual(low / LSB, 512.5, places=6)
        self.assertAlmostEqual(high / LSB, 512.625, places=6)
        self.assertAlmostEqual(post.flip_point(steps) / LSB, 512.5625, places=6)

    def test_same_resolution_across_the_span(self):
        # code 1 over +/-8 LSB, code 31 over +/-2 LSB
        for code, flips in [(1, [-7.8, -5.3, -4.05, -0.01, 0.01, 3.3, 4.2, 7.8]),
                            (31, [-1.85, -1.3, -0.01, 0.01, 0.7, 1.8])]:
            for flip in flips:
                steps = search_steps(code, flip)
                low, high = post.flip_bracket(steps)
                self.assertAlmostEqual((high - low) / LSB, 0.125, places=6, msg=flip)
                self.assertLessEqual(abs(post.flip_point(steps) / LSB - code - flip), 1 / 16,
                                     msg=flip)

    def test_frames_by_code(self):
        self.assertEqual(post.test_frames(1), 7)
        for code in [0, 31, 32, 511, 512, 1023]:
            self.assertEqual(post.test_frames(code), 5)

    def test_either_order(self):
        steps = search_steps(1, 5.3)
        self.assertEqual(post.flip_bracket(steps), post.flip_bracket(list(reversed(steps))))

    def test_flip_outside_the_span(self):
        self.assertIsNone(post.flip_bracket(search_steps(1, 8.1)))
        self.assertIsNone(post.flip_bracket(search_steps(1, -8.1)))
        self.assertIsNone(post.flip_bracket(search_steps(512, 2.1)))
        self.assertIsNone(post.flip_bracket(search_steps(512, -2.1)))


class TopRange(unittest.TestCase):
    # SMP_TOP falls at 2 ns and rises at 6 ns; TOP is 0.9 V, with a dip to
    # 0.07 V at 3 ns and a peak of 1.45 V at 5 ns inside that window, and
    # -0.5 V and 2.5 V outside it.
    T = [0e-9, 1e-9, 1.5e-9, 2.5e-9, 3e-9, 4e-9, 5e-9, 5.5e-9, 6.5e-9, 7e-9, 8e-9]
    SMP_TOP = [VDD, VDD, VDD, 0.0, 0.0, 0.0, 0.0, 0.0, VDD, VDD, VDD]

    def test_dip_and_peak_both_orders(self):
        top = [-0.5, 0.9, 0.9, 0.9, 0.07, 0.9, 1.45, 0.9, 0.9, 2.5, 0.9]
        self.assertEqual(post.top_range(self.T, top, self.SMP_TOP, VDD), (0.07, 1.45))
        top = [-0.5, 0.9, 0.9, 0.9, 1.45, 0.9, 0.07, 0.9, 0.9, 2.5, 0.9]
        self.assertEqual(post.top_range(self.T, top, self.SMP_TOP, VDD), (0.07, 1.45))

    def test_window_ends_interpolated(self):
        # TOP rises from 0 to 0.8 V across SMP_TOP's fall at 2 ns: 0.4 V there.
        top = [0.0, 0.0, 0.0, 0.8, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9, 0.9]
        low, high = post.top_range(self.T, top, self.SMP_TOP, VDD)
        self.assertAlmostEqual(low, 0.4)
        self.assertAlmostEqual(high, 0.9)

    def test_window_count(self):
        top = [0.9] * len(self.T)
        with self.assertRaises(post.BenchDataError):
            post.top_range(self.T, top, [VDD] * len(self.T), VDD)
        twice = [VDD, 0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD, VDD, VDD]
        with self.assertRaises(post.BenchDataError):
            post.top_range(self.T, top, twice, VDD)

class SmpLead(unittest.TestCase):
    @staticmethod
    def wave(edges):
        """A 0/VDD wave from (time, level) pairs, 1 ns edges."""
        t, y = [0.0], [0.0]
        for when, level in edges:
            t += [when - 0.5e-9, when + 0.5e-9]
            y += [y[-1], VDD * level]
        t.append(1e-6)
        y.append(y[-1])
        return t, y

    def lead(self, smp_edges, lclk_edges):
        ts, smp = self.wave(smp_edges)
        tl, lclk = self.wave(lclk_edges)
        grid = sorted(set(ts + tl))
        return post.smp_lead(grid, [post.value_at(ts, smp, g) for g in grid],
                             [post.value_at(tl, lclk, g) for g in grid], VDD)

    def test_least_lead_both_orders(self):
        # Frame A: SMP falls at 100 ns, LCLK at 140 (40 ns); frame B: 400 and 430 (30 ns).
        a = self.lead([(50e-9, 1), (100e-9, 0), (350e-9, 1), (400e-9, 0)],
                      [(140e-9, 1), (160e-9, 0), (430e-9, 1), (450e-9, 0)])
        b = self.lead([(50e-9, 1), (100e-9, 0), (350e-9, 1), (400e-9, 0)],
                      [(130e-9, 1), (160e-9, 0), (440e-9, 1), (460e-9, 0)])
        self.assertAlmostEqual(a * 1e9, 30.0, places=6)
        self.assertAlmostEqual(b * 1e9, 30.0, places=6)

    def test_lclk_while_sampling_is_negative(self):
        lead = self.lead([(50e-9, 1), (100e-9, 0), (300e-9, 1), (400e-9, 0)],
                         [(140e-9, 1), (160e-9, 0), (350e-9, 1), (370e-9, 0)])
        self.assertLess(lead, 0)

    def test_no_lclk_fails(self):
        with self.assertRaises(post.BenchDataError):
            self.lead([(50e-9, 1), (100e-9, 0)], [])


class SharedDecisions(unittest.TestCase):
    def test_known_parting(self):
        self.assertEqual(post.shared_decisions(512, 512), 10)
        self.assertEqual(post.shared_decisions(512, 520), 7)     # bit 3 differs
        self.assertEqual(post.shared_decisions(512, 511), 1)     # the MSB differs
        self.assertEqual(post.shared_decisions(512, 513), 10)    # only the last bit
        self.assertEqual(post.shared_decisions(955, 954), 10)

    def test_differences_signed_and_cut(self):
        quiet = [0.1 * k for k in range(10)]
        disturbed = [[q + 0.002 for q in quiet], [q - 0.003 for q in quiet]]
        diffs = post.bounce_differences(quiet, disturbed, 512, [512, 520])
        self.assertEqual([round(d, 9) for d in diffs[0]], [0.002] * 10)
        self.assertEqual([round(d, 9) for d in diffs[1][:7]], [-0.003] * 7)
        self.assertEqual(diffs[1][7:], [None] * 3)


class CodeShift(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(post.code_shift([512, 512], [510, 515]), 3)
        self.assertEqual(post.code_shift([512, 512], [515, 510]), 3)
        self.assertEqual(post.code_shift([513, 511], [512, 512]), 1)
        self.assertEqual(post.code_shift([511, 513], [512, 512]), 1)

    def test_empty_fails(self):
        with self.assertRaises(post.BenchDataError):
            post.code_shift([], [512])


def power_record(code=512, vin=0.600586, done=True, inside=-1e-4, outside=-1e-3):
    """A power bench record: 8 MHz CLK from 0.3 us, RST_N up at 0.375 us.

    The first frame runs from the edge at 0.4255 us to that at 2.4255 us.
    Each pin draws `inside` between 0.41 and 2.43 us and `outside` before
    and after, so a window that starts at the first CLK edge or ends late
    reads a different average. DONE is high from 2.25 to 2.375 us.
    """
    t = sorted({k * 1e-9 for k in range(0, 2441)} | {0.4255e-6, 2.4255e-6})
    cols = {"v(clk)": [], "v(rst_n)": [], "v(vins)": [], "v(done)": []}
    cols.update({f"v(dout{k})": [] for k in range(10)})
    cols.update({c: [] for _, c in post.POWER_PINS})
    for when in t:
        ns = when * 1e9
        phase = (ns - 300) % 125 if ns >= 300 else -1
        cols["v(clk)"].append(VDD * min(1.0, phase) if 0 <= phase < 62.5 else
                              VDD * max(0.0, 1 - (phase - 62.5)) if phase >= 62.5 else 0.0)
        cols["v(rst_n)"].append(VDD if ns > 375.5 else 0.0)
        cols["v(vins)"].append(vin)
        high = done and 2250 < ns < 2375
        cols["v(done)"].append(VDD if high else 0.0)
        for k in range(10):
            cols[f"v(dout{k})"].append(VDD if (code >> k) & 1 else 0.0)
        level = inside if 410 <= ns <= 2430 else outside
        for _, c in post.POWER_PINS:
            cols[c].append(level)
    return {"time": t, **cols}


class DeliveredCurrent(unittest.TestCase):
    def test_constant_sign(self):
        t = [0.0, 1e-6, 2e-6]
        self.assertAlmostEqual(post.delivered_average(t, [-1e-4] * 3, 0.0, 2e-6), 1e-4)

    def test_window_interpolated(self):
        # A ramp from 0 to -2 mA over 2 us: the average over [0.5, 1.5] us is 1 mA.
        t = [0.0, 2e-6]
        self.assertAlmostEqual(post.delivered_average(t, [0.0, -2e-3], 0.5e-6, 1.5e-6), 1e-3)

    def test_total_counts_each_part(self):
        t = [0.0, 1e-6]
        table = {"time": t, "i(vdd)": [-1e-4] * 2, "i(vref)": [-2e-5] * 2,
                 "i(vrefr)": [-3e-5] * 2, "i(vcm)": [4e-6] * 2}
        figs = post.power_figures(table, 0.0, 1e-6)
        self.assertAlmostEqual(figs["i_vdd_ua"], 100)
        self.assertAlmostEqual(figs["i_vcm_ua"], -4)
        self.assertAlmostEqual(figs["i_total_ua"], 154)

    def test_known_loads_in_ngspice(self):
        # 100, 10, 30 and 2 uA into resistors, read with ngspice's own sign.
        with tempfile.TemporaryDirectory() as d:
            subprocess.run(["ngspice", "-b", os.path.join(HERE, "cases", "resistor_load.sp")],
                           cwd=d, check=True, capture_output=True)
            env = dict(os.environ, SIGNOFF_DIR=d, SIGNOFF_VDD="1.8", SIGNOFF_VREF="1.2")
            run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post.py"),
                                  "power"], env=env, capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stderr)
        figs = dict(ln.split(" = ") for ln in run.stdout.splitlines() if " = " in ln)
        for name, want in [("i_vdd_ua", 100), ("i_vref_ua", 10), ("i_vrefr_ua", 30),
                           ("i_vcm_ua", 2), ("i_total_ua", 142)]:
            self.assertAlmostEqual(float(figs[name]), want, places=3)


class FrameWindow(unittest.TestCase):
    def test_first_frame_after_reset(self):
        table = power_record()
        t0, t1 = post.frame_window(table["time"], table["v(clk)"], table["v(rst_n)"], VDD)
        self.assertAlmostEqual(t0 * 1e9, 425.5, places=6)
        self.assertAlmostEqual(t1 * 1e9, 2425.5, places=6)

    def test_reset_never_released_fails(self):
        table = power_record()
        with self.assertRaises(post.BenchDataError):
            post.frame_window(table["time"], table["v(clk)"], [0.0] * len(table["time"]), VDD)

    def test_short_record_fails(self):
        table = power_record()
        n = next(i for i, when in enumerate(table["time"]) if when > 2.4e-6)
        with self.assertRaises(post.BenchDataError):
            post.frame_window(table["time"][:n], table["v(clk)"][:n], table["v(rst_n)"][:n], VDD)


class PostPower(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()
        self.old = dict(os.environ)
        os.environ.update({"SIGNOFF_DIR": self.dir, "SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "1.2"})

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.old)
        shutil.rmtree(self.dir)

    def post(self, **record):
        write_table(self.dir, "power.dat", power_record(**record))
        return post.post_power()

    def test_average_over_the_frame_only(self):
        figs = self.post()
        self.assertAlmostEqual(figs["i_vdd_ua"], 100, places=6)
        self.assertAlmostEqual(figs["i_total_ua"], 400, places=6)

    def test_code_near_ideal_passes(self):
        # 0.600586 V is code 512; 514 is 2 LSB off, the converter's own limit.
        self.assertAlmostEqual(self.post(code=514)["i_total_ua"], 400, places=6)

    def test_wrong_code_fails(self):
        for code in (515, 509, 256):
            with self.assertRaises(post.BenchDataError):
                self.post(code=code)

    def test_no_done_fails(self):
        with self.assertRaises(post.BenchDataError):
            self.post(done=False)

    def test_missing_current_fails(self):
        table = power_record()
        del table["i(vcm)"]
        write_table(self.dir, "power.dat", table)
        with self.assertRaises(post.BenchDataError):
            post.post_power()


class BadInput(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.dir)

    def test_missing_file(self):
        with self.assertRaises(post.BenchDataError):
            post.read_table(os.path.join(self.dir, "none.dat"), ["v(done)"])

    def test_missing_column(self):
        path = write_table(self.dir, "a.dat", {"time": [0, 1, 2], "v(x)": [0, 0, 0]})
        with self.assertRaises(post.BenchDataError):
            post.read_table(path, ["v(done)"])

    def test_garbled_word(self):
        path = write_table(self.dir, "a.dat", {"time": [0, 1, 2], "v(done)": [0, 0, 0]})
        with open(path, "a") as f:
            f.write("3.0e+00 abc\n")
        with self.assertRaises(post.BenchDataError):
            post.read_table(path, ["v(done)"])

    def test_truncated_row(self):
        path = write_table(self.dir, "a.dat", {"time": [0, 1, 2], "v(done)": [0, 0, 0]})
        with open(path, "a") as f:
            f.write("3.0e+00\n")
        with self.assertRaises(post.BenchDataError):
            post.read_table(path, ["v(done)"])

    def test_convert_one_conversion(self):
        glitches = [(0.9e-6, 0.07), (0.95e-6, 1.45)]
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.55957):
            write_table(self.dir, "convert.dat", conversion_record(479, 0.55957, glitches=glitches))
            figures = post.post_convert()
            self.assertEqual(figures["code"], 479)
            self.assertEqual(figures["abs_error_lsb"], 2)
            self.assertAlmostEqual(figures["top_min_v"], 0.07, places=6)
            self.assertAlmostEqual(figures["top_headroom_v"], 1.8 - 1.45, places=6)
            self.assertAlmostEqual(figures["top_max_v"], 1.45, places=6)
            self.assertAlmostEqual(figures["top_drift_lsb"], 0.0, places=6)

    def test_convert_known_drift(self):
        # Code 1 at 1.5 LSB, as at the droop crossing: 0.2 LSB lost in the
        # first decision, at two attenuations, so a drift left in TOP's
        # volts or a fixed attenuation reads wrong.
        for atten in (0.85, 0.7):
            with Environment(dir=self.dir, vdd=1.7, vref=1.2, vin=0.001758):
                write_table(self.dir, "convert.dat",
                            conversion_record(1, 0.001758, atten=atten, droop_lsb=0.2))
                figures = post.post_convert()
                self.assertEqual(figures["code"], 1)
                self.assertAlmostEqual(figures["top_drift_lsb"], 0.2, places=5, msg=atten)
                self.assertAlmostEqual(figures["top_max_v"],
                                       0.898 + atten * (512 * LSB - 0.001758), places=6)

    def test_convert_needs_one_conversion(self):
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.55957):
            write_table(self.dir, "convert.dat", conversion_record(477, 0.55957, dones=2))
            with self.assertRaises(post.BenchDataError):
                post.post_convert()

    def test_convert_missing_lclk_fails(self):
        table = conversion_record(477, 0.55957)
        del table["v(xadc.lclk)"]
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.55957):
            write_table(self.dir, "convert.dat", table)
            with self.assertRaises(post.BenchDataError):
                post.post_convert()

    def test_ripple_distance_from_ideal(self):
        # 0.600586 V is code 512. The quiet code is 513, so the shift from
        # it (4, then 2) and the distance from the ideal code (3) differ.
        for rippled in ([515, 509, 513], [509, 515, 513]):
            with Environment(dir=self.dir, vdd=1.8, vref=1.2):
                write_table(self.dir, "ripple.dat", ripple_record([513] + rippled))
                figures = post.post_ripple()
                self.assertEqual(figures["code_shift_lsb"], 4)
                self.assertEqual(figures["ideal_distance_lsb"], 3)
        with Environment(dir=self.dir, vdd=1.8, vref=1.2):
            write_table(self.dir, "ripple.dat", ripple_record([513, 515, 513, 513]))
            figures = post.post_ripple()
            self.assertEqual(figures["code_shift_lsb"], 2)
            self.assertEqual(figures["ideal_distance_lsb"], 3)

    def test_ripple_conversion_count(self):
        with Environment(dir=self.dir, vdd=1.8, vref=1.2):
            write_table(self.dir, "ripple.dat", ripple_record([512] * 8))
            with self.assertRaises(post.BenchDataError):
                post.post_ripple()

    def test_ripple_needs_the_input(self):
        table = ripple_record([512] * 4)
        del table["v(vins)"]
        with Environment(dir=self.dir, vdd=1.8, vref=1.2):
            write_table(self.dir, "ripple.dat", table)
            with self.assertRaises(post.BenchDataError):
                post.post_ripple()

    def test_bounce_known_disturbance(self):
        # Attenuation 0.8. The quiet frame carries kicks of its own, which
        # the disturbed frames share, so only the offsets added count: the
        # worst is -3 mV at frame 2's decision 4. Frame 4's +2 mV at decision
        # 9 does not count, since 511 parts from 512 at the MSB. A reading at
        # LCLK's fall sees `after` (7 mV) instead. The kicks are alike over
        # the five string decisions, which give the attenuation.
        kicks = [0.0, 0.0, 0.4e-3, -0.2e-3, 0.1e-3, 0.3e-3, 0.3e-3, 0.3e-3, 0.3e-3, 0.3e-3]
        frame2 = [q + (-3e-3 if k == 3 else 1e-3) for k, q in enumerate(kicks)]
        frame3 = [q + 0.5e-3 for q in kicks]
        frame4 = [q + (2e-3 if k == 8 else 0.0) for k, q in enumerate(kicks)]
        table = bounce_record([512, 512, 513, 511], offsets=[kicks, frame2, frame3, frame4],
                              after=7e-3)
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.600586):
            write_table(self.dir, "bounce.dat", table)
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                figures = post.post_bounce()
        self.assertAlmostEqual(figures["attenuation"], 0.8, places=6)
        self.assertAlmostEqual(figures["disturbance_lsb"], 3e-3 / 0.8 / LSB, places=4)
        self.assertEqual(figures["code_error_lsb"], 1)
        lines = out.getvalue().splitlines()
        self.assertIn("codes quiet 512, disturbed 512 513 511 (ideal 512)", lines)
        frame2_line = [ln for ln in lines if ln.startswith("frame 2 ")][0]
        self.assertEqual(frame2_line.split(": ")[1].split()[3], f"{-3e-3 / 0.8 / LSB:+.3f}")
        # 511 parts from 512 at the MSB: only its first decision counts
        frame4_line = [ln for ln in lines if ln.startswith("frame 4 ")][0]
        self.assertEqual(frame4_line.split(": ")[1].split()[1:], ["--"] * 9)

    def test_bounce_attenuation_from_the_string_decisions(self):
        # Every frame's first decision carries 20 mV on TOPD, as a fully
        # steered preamp's Miller pull would: the MSB step from it reads
        # 0.633, the string decisions give the record's attenuation, 0.7.
        offsets = [[0.0] * 10 for _ in range(4)]
        for n in range(4):
            offsets[n][0] = 20e-3
        offsets[2][6] = 1e-3
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.600586):
            write_table(self.dir, "bounce.dat", bounce_record([512] * 4, atten=0.7, offsets=offsets))
            with contextlib.redirect_stdout(io.StringIO()):
                figures = post.post_bounce()
        self.assertAlmostEqual(figures["attenuation"], 0.7, places=6)
        self.assertAlmostEqual(figures["disturbance_lsb"], 1e-3 / 0.7 / LSB, places=4)

    def test_bounce_worst_both_orders(self):
        small, large = [0.0] * 10, [0.0] * 10
        small[5], large[2] = 1.5e-3, -2.5e-3
        for order in ([small, large], [large, small]):
            with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.600586):
                write_table(self.dir, "bounce.dat",
                            bounce_record([512] * 4, offsets=[[0.0] * 10] + order + [[0.0] * 10]))
                with contextlib.redirect_stdout(io.StringIO()):
                    figures = post.post_bounce()
                self.assertAlmostEqual(figures["disturbance_lsb"], 2.5e-3 / 0.8 / LSB, places=4)
                self.assertEqual(figures["code_error_lsb"], 0)

    def test_bounce_counts_decisions_until_bits_part(self):
        # Frame 2 ends in 520: bit 3 (decision 7) parts from the quiet 512,
        # so decision 7 counts and decision 8 does not, whatever it holds.
        offsets = [[0.0] * 10 for _ in range(4)]
        offsets[1][6] = 1e-3
        offsets[1][7] = 50e-3
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.600586):
            write_table(self.dir, "bounce.dat", bounce_record([512, 520, 512, 512], offsets=offsets))
            with contextlib.redirect_stdout(io.StringIO()):
                figures = post.post_bounce()
        self.assertAlmostEqual(figures["disturbance_lsb"], 1e-3 / 0.8 / LSB, places=4)
        self.assertEqual(figures["code_error_lsb"], 8)

    def test_bounce_bad_records_fail(self):
        good = bounce_record([512] * 4)
        no_topd = dict(good)
        del no_topd["v(xadc.xcore.topd)"]
        flat = dict(good, **{"v(xadc.xcore.top)": [0.898] * len(good["time"])})
        three = bounce_record([512] * 3)
        for name, table in (("no TOPD", no_topd), ("flat TOP", flat), ("three frames", three)):
            with Environment(dir=self.dir, vdd=1.8, vref=1.2, vin=0.600586):
                write_table(self.dir, "bounce.dat", table)
                with self.assertRaises(post.BenchDataError, msg=name):
                    with contextlib.redirect_stdout(io.StringIO()):
                        post.post_bounce()

    def test_bounce_command_fails_on_garbled_record(self):
        path = write_table(self.dir, "bounce.dat", bounce_record([512] * 4))
        with open(path) as f:
            lines = f.read().splitlines()
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        self.assert_command_fails("bounce", vin="0.600586")

    def test_testmode_known_flip(self):
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, code=512):
            write_table(self.dir, "testmode.dat", testmode_record(search_steps(512, 0.6)))
            figures = post.post_testmode()
            self.assertAlmostEqual(figures["flip_v"] / LSB, 512.5625, places=4)
            self.assertAlmostEqual(figures["flip_error_lsb"], 0.5625, places=4)
            # LCLK rises 105.5 ns after SMP falls in every frame.
            self.assertAlmostEqual(figures["smp_lead_ns"], 105.5, places=3)

    def test_testmode_no_flip_prints_lead_only(self):
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, code=0):
            write_table(self.dir, "testmode.dat", testmode_record(search_steps(0, 20)))
            self.assertEqual(list(post.post_testmode()), ["smp_lead_ns"])

    def test_testmode_coarse_search_fails(self):
        # Steps 0.25 LSB apart at the flip: the search did not reach 1/8 LSB.
        steps = [((512 + k / 4) * LSB, 1 if k > 1 else 0) for k in range(-2, 3)]
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, code=512):
            write_table(self.dir, "testmode.dat", testmode_record(steps))
            with self.assertRaises(post.BenchDataError):
                post.post_testmode()

    def test_testmode_frame_count(self):
        with Environment(dir=self.dir, vdd=1.8, vref=1.2, code=512):
            write_table(self.dir, "testmode.dat", testmode_record(search_steps(512, 0.6, frames=4)))
            with self.assertRaises(post.BenchDataError):
                post.post_testmode()

    def test_command_fails_without_data(self):
        self.assert_command_fails("convert", vin="0.5")

    def assert_command_fails(self, bench, vin):
        """post.py BENCH on this folder exits non-zero and prints no figure."""
        env = dict(os.environ, SIGNOFF_DIR=self.dir, SIGNOFF_VDD="1.8",
                   SIGNOFF_VREF="1.2", SIGNOFF_VIN=vin)
        run = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "post.py"), bench],
                             env=env, capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("=", run.stdout)


if __name__ == "__main__":
    unittest.main()
