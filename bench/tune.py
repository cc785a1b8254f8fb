#!/usr/bin/env python3

import math
import os
import re
import resource
import shutil
import subprocess
import sys

from measure import MeasureError, crossing, crossings, count_edges, half_cycle_peaks, oscillation_frequency, read_table
from model import environment, prepare, record, solve, write_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TUNER = os.path.join(ROOT, "rtl", "gmc_tuner.sv")

# Codes on the pins before the first calibration. A chip carries the static codes of
# its trim at 27 C, and these are the codes that the bench search finds on the
# nominal part at tt (ac bench, extracted core), so every corner starts from them.
START_FTRIM = 38
START_QTRIM = 37

CLOCK = 20e-9

# Time step of the releases. At 1 ns against 0.5 ns a hold at ff_hot and 20/18 read
# 19.680 against 19.691 MHz and an envelope there a residual of 0.00383 against
# 0.00385, with 40 % less time, and the count at tt and 40/37 read 103 at both
# steps (20.047 against 20.058 MHz) with 28 % less time.
STEP = 1e-9
RELEASE = 25.5e-9
SYNC_CYCLES = 2              # mlevel's two-flop synchroniser in the tuner

# Releases, from master_en. The rails dip when the master's switches close and
# recover within about 0.2 us, so the laws come from the envelope after that. The
# clamps open 0.1 to 0.25 us after master_en, once the comparators have stored their
# offsets, and the envelope also starts a half cycle after the kick at the slowest
# start code (10 MHz at ss_cold).
SETTLED = 0.2e-6
KICK_SETTLE = 30e-9
ENVELOPE_SPAN = 0.3e-6
ENVELOPE_STOP = 0.6e-6
FREQUENCY_WINDOW = (0.35e-6, 0.6e-6)
FREQUENCY_PERIODS = 5        # least periods in the window of a held release
PEAK_LOW = 0.2e-3            # V, half-cycle peaks kept in an envelope fit
PEAK_HIGH = 1.5              # times the level; the cells' cubic terms cancel well beyond it
FIRST_STEP = 8               # ftrim codes from the start code to the second frequency probe
MAX_THRESHOLD_PROBES = 5     # envelope runs a code to bracket the threshold

# Fit limits
ENVELOPE_SCATTER = 0.02      # rms of ln(peak) about the fitted line
FREQUENCY_SCATTER = 0.0025   # worst share of a probe's frequency off the law, a quarter count
THRESHOLD_SCATTER = 0.1      # rms of a code's residual about its line, in offset codes

# Counts of the transistors and the model at the same codes may differ by this
# much. Each count lies within one edge of four times the frequency over the window,
# so two exact laws can still read two counts apart.
COUNT_TOLERANCE = 2
LEVEL_FITS = 3               # RTL runs, each after the law's threshold is set by the level checks


# TUNER PARAMETERS

def tuner_parameters(path=TUNER):
    """Integer localparams of the tuner, by name."""
    with open(path) as handle:
        text = handle.read()
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;", text)}
    needed = ("SETTLE_CYCLES", "WATCH_CYCLES", "START_CYCLES", "WINDOW_CYCLES", "OFFSET_BELOW",
              "COUNT_TARGET", "OFFSET_LOW", "OFFSET_HIGH")
    missing = [name for name in needed if name not in found]
    if missing:
        raise MeasureError(f"{path}: no localparam {', '.join(missing)}")
    return found


def clip_code(code):
    return min(63, max(0, code))


# ENVELOPE AND LEVEL

def paired(peaks):
    """Mean of each two neighbouring half-cycle peaks, at their mean time.

    A differential offset on the node adds to one half cycle what it takes from the
    next, so the pairs follow the envelope where the single peaks alternate.
    """
    return [((t0 + t1) / 2, (a0 + a1) / 2) for (t0, a0), (t1, a1) in zip(peaks, peaks[1:])]


def envelope_fit(times, values, start, stop, low, high, least=4):
    """Least-squares line through ln of the paired half-cycle peaks between low and high in [start, stop).

    Returns the rate (1/s), ln of the envelope at `start` and the rms scatter of ln(peak).
    """
    points = [(t, math.log(a)) for t, a in paired(half_cycle_peaks(times, values, start, stop)) if low <= a <= high]
    if len(points) < least:
        raise MeasureError(f"only {len(points)} peaks between {low:g} and {high:g} V from {start:g} to {stop:g} s")
    t_mean = sum(t for t, _ in points) / len(points)
    y_mean = sum(y for _, y in points) / len(points)
    spread = sum((t - t_mean) ** 2 for t, _ in points)
    rate = sum((t - t_mean) * (y - y_mean) for t, y in points) / spread
    at_start = y_mean + rate * (start - t_mean)
    scatter = math.sqrt(sum((y - y_mean - rate * (t - t_mean)) ** 2 for t, y in points) / len(points))
    return rate, at_start, scatter


def common_rate(intervals):
    """One rate for several runs of ln(peak) against time, each with its own intercept.

    `intervals` is a list of lists of (time, amplitude). Intervals of one peak are
    dropped, and three peaks are needed in all.
    """
    kept = [[(t, math.log(a)) for t, a in interval] for interval in intervals if len(interval) >= 2]
    if sum(len(points) for points in kept) < 3:
        raise MeasureError("fewer than three peaks in intervals of two or more")
    numerator = denominator = 0.0
    for points in kept:
        t_mean = sum(t for t, _ in points) / len(points)
        y_mean = sum(y for _, y in points) / len(points)
        numerator += sum((t - t_mean) * (y - y_mean) for t, y in points)
        denominator += sum((t - t_mean) ** 2 for t, _ in points)
    if denominator <= 0:
        raise MeasureError("the intervals have no time span")
    return numerator / denominator


def residual(rate, frequency):
    """g_r/Gm of one cell from the envelope rate, positive on the lossy side."""
    if frequency <= 0:
        raise MeasureError(f"no oscillation frequency ({frequency:g} Hz)")
    return -rate / (2 * math.pi * frequency)


def kick_start(times, values, released, span=0.1e-6):
    """Delay from the release to the kick, where |va| first reaches half the largest peak of `span`."""
    peaks = [a for _, a in half_cycle_peaks(times, values, released, released + span)]
    if not peaks:
        raise MeasureError("no half cycle after the release")
    half = max(peaks) / 2
    for t, v in zip(times, values):
        if t > released and abs(v) >= half:
            return t - released
    raise MeasureError("the kick never reaches half its first peak")


def level_estimate(times, values, fired):
    """Swing at which the level comparator fires: the geometric mean of the positive peak
    nearest its first rise and the positive peak before.

    A run that stops at the rise ends inside the half cycle that made the comparator
    fire, with no zero crossing after it, so that half cycle's peak up to the end counts.
    """
    positive = []
    for t, a in half_cycle_peaks(times, values, times[0], times[-1] + 1):
        index = min(range(len(times)), key=lambda k: abs(times[k] - t))
        if values[index] > 0:
            positive.append((t, a))
    passes = crossings(times, values)
    if passes and passes[-1][1]:
        tail = [k for k in range(len(times)) if times[k] > passes[-1][0]]
        if tail:
            peak = max(tail, key=lambda k: values[k])
            if values[peak] > 0 and (not positive or times[peak] > positive[-1][0]):
                positive.append((times[peak], values[peak]))
    if not positive:
        raise MeasureError("no positive half cycle")
    nearest = min(range(len(positive)), key=lambda k: abs(positive[k][0] - fired))
    if nearest == 0:
        raise MeasureError("the level fired on the first positive peak")
    return math.sqrt(positive[nearest][1] * positive[nearest - 1][1])


# LAWS

def fit_frequency_law(points, reference):
    """f = F (1 + slope d + curve d^2) with d = ftrim - reference, by least squares.

    Returns F, slope, curve and the worst share of a point's frequency off the law.
    """
    if len(points) < 3:
        raise MeasureError(f"{len(points)} frequency points are too few for the law")
    codes = [code for code, _ in points]
    if len(set(codes)) != len(codes):
        raise MeasureError("a frequency point is given twice")
    if any(f <= 0 for _, f in points):
        raise MeasureError("a frequency point shows no oscillation")
    matrix = [[0.0] * 3 for _ in range(3)]
    vector = [0.0] * 3
    for code, f in points:
        terms = [1.0, code - reference, (code - reference) ** 2]
        for r in range(3):
            vector[r] += terms[r] * f
            for c in range(3):
                matrix[r][c] += terms[r] * terms[c]
    c0, c1, c2 = solve(matrix, vector)
    if c0 <= 0:
        raise MeasureError(f"the law gives {c0:g} Hz at code {reference}")
    worst = max(abs(c0 + c1 * (code - reference) + c2 * (code - reference) ** 2 - f) / f for code, f in points)
    low, high = min(codes), max(codes)
    for code in range(low, high):
        if law_frequency(c0, c1 / c0, c2 / c0, reference, code + 1) <= law_frequency(c0, c1 / c0, c2 / c0, reference, code):
            raise MeasureError(f"the frequency law does not rise from code {code} to {code + 1}")
    return c0, c1 / c0, c2 / c0, worst


def law_frequency(f_hz, slope, curve, reference, code):
    d = code - reference
    return max(0.0, f_hz * (1 + slope * d + curve * d * d))


def threshold_line(points):
    """g = step (threshold - offset) through the (offset, g) points of one ftrim code, by least squares.

    Returns the step, the threshold and the rms scatter in offset codes, which is 0 for two points.
    """
    if len(points) < 2 or len({offset for offset, _ in points}) < 2:
        raise MeasureError("a threshold line needs two offsets")
    o_mean = sum(o for o, _ in points) / len(points)
    g_mean = sum(g for _, g in points) / len(points)
    step = -sum((o - o_mean) * (g - g_mean) for o, g in points) / sum((o - o_mean) ** 2 for o, _ in points)
    if step <= 0:
        raise MeasureError(f"the residual does not fall as the offset rises (step {step:g})")
    threshold = o_mean + g_mean / step
    scatter = math.sqrt(sum((step * (threshold - o) - g) ** 2 for o, g in points) / len(points)) / step
    return step, threshold, scatter


def near_threshold(points):
    """The (offset, g) points of one code from one offset below the sign change to one above.

    Residuals far from the threshold bend away from the line, so they stay out.
    """
    lossy = [o for o, g in points if g > 0]
    growing = [o for o, g in points if g <= 0]
    if not lossy or not growing:
        raise MeasureError("the residual holds one sign at every offset")
    below = max(lossy)
    if below > min(growing):
        raise MeasureError(f"a lossy release at offset {below} lies above a growing one at {min(growing)}")
    if below + 1 not in growing:
        raise MeasureError(f"no growing release at offset {below + 1}, next to the highest lossy one")
    return sorted((o, g) for o, g in points if below - 1 <= o <= below + 2)


def next_offset(points, low, high, reach=3):
    """Offset of the next release in the search for the threshold of one code, or None once
    two neighbouring offsets hold residuals of both signs.

    From one side alone the next offset lies where the line through the last two
    releases crosses zero, at most `reach` codes on, and one code on while there is
    one release. Between a lossy and a growing release it lies nearest the crossing.
    """
    if not points:
        raise MeasureError("no release to start from")
    known = dict(points)
    lossy = sorted(o for o, g in known.items() if g > 0)
    growing = sorted(o for o, g in known.items() if g <= 0)
    if lossy and growing:
        a, b = lossy[-1], growing[0]
        if b == a + 1:
            return None
        if b < a:
            raise MeasureError(f"a lossy release at offset {a} lies above a growing one at {b}")
        crossing = a + known[a] / (known[a] - known[b]) * (b - a)
        return min(b - 1, max(a + 1, round(crossing)))
    side = lossy if lossy else growing
    up = bool(lossy)
    edge = side[-1] if up else side[0]
    move = 1
    if len(side) >= 2:
        other = side[-2] if up else side[1]
        step = (known[other] - known[edge]) / (edge - other)
        if step > 0:
            move = min(reach, max(1, math.ceil(abs(known[edge]) / step)))
    candidate = edge + move if up else edge - move
    if not low <= candidate <= high:
        raise MeasureError(f"the threshold lies beyond the offset window at {'+' if up else ''}{candidate}")
    return candidate


def threshold_law(points, reference, start):
    """Threshold law of the model from the envelope points (ftrim, offset, g).

    The model has one step for every code, but the step of the master changes with
    ftrim by up to half between the start code and the answer. The law therefore
    takes the step and the threshold at the reference code, where the last search
    and the checks run, and the threshold at the start code, where the first search
    runs, and draws the threshold as a line through both. Returns the step, the
    threshold at the reference, the slope a code and the worst scatter of a code's
    line in offset codes.
    """
    lines = {}
    for code in {reference, start}:
        lines[code] = threshold_line(near_threshold([(o, g) for c, o, g in points if c == code]))
    step, threshold, _ = lines[reference]
    slope = 0.0 if start == reference else (lines[start][1] - threshold) / (start - reference)
    return step, threshold, slope, max(line[2] for line in lines.values())


def crossing_time(law, ftrim, qtrim):
    """Seconds from master_en to the model's swing reaching the level, or None if it never does."""
    f = law_frequency(law["f_hz"], law["f_slope"], law["f_curve"], law["f_code"], ftrim)
    onset = law["threshold"] + law["threshold_slope"] * (ftrim - law["f_code"])
    rate = -2 * math.pi * f * law["residual_step"] * (onset - (qtrim - ftrim))
    if f <= 0 or rate <= 0:
        return None
    return law["start_ns"] * 1e-9 + math.log(law["level"] / law["kick"]) / rate


def threshold_code(law, ftrim, low, high, deadline):
    """Lowest offset in low..high whose release reaches the level within the deadline, as the
    tuner's binary search finds it on a monotonic master, or high when none does."""
    found = high
    for offset in range(high, low - 1, -1):
        crossed = crossing_time(law, ftrim, clip_code(ftrim + offset))
        if crossed is not None and crossed < deadline:
            found = offset
        else:
            break
    return found


def threshold_through(law, ftrim, found, deadline, start):
    """The law with its threshold at ftrim moved so that the model's first offset there that
    reaches the level within the deadline is found, a tenth of a code inside that offset's
    span. The threshold at the start code stays where it was, unless ftrim is the start code."""
    f = law_frequency(law["f_hz"], law["f_slope"], law["f_curve"], law["f_code"], ftrim)
    wait = deadline - 1e-9 * law["start_ns"]
    if f <= 0 or law["residual_step"] <= 0 or wait <= 0 or law["level"] <= law["kick"]:
        raise MeasureError("the law gives no growth to fit the threshold to")
    margin = math.log(law["level"] / law["kick"]) / (2 * math.pi * f * law["residual_step"] * wait)
    reference = law["f_code"]
    onset = law["threshold"] + law["threshold_slope"] * (ftrim - reference)
    if onset + margin >= found:
        onset = found - 0.1 - margin
    elif onset + margin < found - 1:
        onset = found - 0.9 - margin
    else:
        return dict(law)
    moved = dict(law)
    if ftrim == start:
        moved["threshold"] = onset - law["threshold_slope"] * (ftrim - reference)
    else:
        at_start = law["threshold"] + law["threshold_slope"] * (start - reference)
        moved["threshold_slope"] = (at_start - onset) / (start - ftrim)
        moved["threshold"] = onset - moved["threshold_slope"] * (ftrim - reference)
    return moved


def nearest_code(frequencies, target):
    """Code of a {code: frequency} table whose frequency lies nearest the target, the higher on a tie."""
    if not frequencies:
        raise MeasureError("no frequency to choose from")
    return min(sorted(frequencies, reverse=True), key=lambda code: abs(frequencies[code] - target))


def secant_code(points, target):
    """Code at which the line through the two latest points reaches the target, within 0..63."""
    (c0, f0), (c1, f1) = points[-2], points[-1]
    if f1 == f0:
        raise MeasureError(f"codes {c0} and {c1} give the same frequency")
    return clip_code(round(c1 + (target - f1) * (c1 - c0) / (f1 - f0)))


# LAW FILE

def law_file(corner, law):
    def number(value):
        text = f"{value:.9g}"
        return text if re.search(r"[.e]", text) else text + ".0"

    lines = [
        f"// Laws of the master at {corner}, fitted by bench/tune.py from the block runs.",
        "`timescale 1ns/1ps",
        "package gmc_master_laws;",
        f'  localparam string CORNER = "{corner}";',
        "",
        "  // FREQUENCY",
        f"  localparam real F_HZ    = {number(law['f_hz'])};",
        f"  localparam real F_CODE  = {number(float(law['f_code']))};",
        f"  localparam real F_SLOPE = {number(law['f_slope'])};",
        f"  localparam real F_CURVE = {number(law['f_curve'])};",
        "",
        "  // THRESHOLD",
        f"  localparam real THRESHOLD       = {number(law['threshold'])};",
        f"  localparam real THRESHOLD_SLOPE = {number(law['threshold_slope'])};",
        f"  localparam real RESIDUAL_STEP   = {number(law['residual_step'])};",
        "",
        "  // SWING",
        f"  localparam real LEG       = {number(law['leg'])};",
        f"  localparam real KICK      = {number(law['kick'])};",
        f"  localparam real START_NS  = {number(law['start_ns'])};",
        f"  localparam real LEVEL     = {number(law['level'])};",
        f"  localparam real SWING_MAX = {number(law['swing_max'])};",
        "endpackage",
    ]
    return "\n".join(lines) + "\n"


# RTL RESULT

def rtl_result(text):
    """Probes, counts and the result that bench/tune_tb.sv prints."""
    probes, counts, result = [], [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("probe", "count", "result"):
            continue
        pairs = fields[1:]
        if len(pairs) % 2:
            raise MeasureError(f"odd number of fields in: {line.strip()}")
        values = {}
        for name, field in zip(pairs[0::2], pairs[1::2]):
            try:
                values[name] = float(field)
            except ValueError:
                raise MeasureError(f"not a number: {field} in: {line.strip()}") from None
        if fields[0] == "probe":
            probes.append(values)
        elif fields[0] == "count":
            counts.append(values)
        elif result is not None:
            raise MeasureError("two result lines")
        else:
            result = values
    if result is None:
        raise MeasureError("the RTL run printed no result")
    missing = [name for name in ("ftrim", "qtrim", "threshold", "threshold_ftrim", "first_threshold", "cal_us")
               if name not in result]
    if missing:
        raise MeasureError(f"the result lacks {', '.join(missing)}")
    if "end of run" not in text.splitlines():
        raise MeasureError("the RTL run did not finish")
    return probes, counts, result


# SIMULATION

class Runner:
    """Assembles the bench's decks, runs ngspice and Verilator, and keeps their CPU time by part."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.cpu = {}
        self.runs = 0

    def child(self, part, command, log, cwd=None):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(self.folder, log), "w") as out, open(os.path.join(self.folder, log + ".err"), "w") as err:
            status = subprocess.run(command, cwd=cwd or self.folder, stdout=out, stderr=err).returncode
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu[part] = self.cpu.get(part, 0.0) + used
        return status

    def deck(self, source, name, values):
        """Writes NAME.sp from a bench deck with its .param defaults replaced by `values`."""
        with open(os.path.join(ROOT, "bench", source)) as handle:
            lines = handle.read().splitlines()
        left = dict(values)
        body = []
        for line in lines[1:]:
            if re.match(r"\s*\.include\s+\.\./ip/", line, re.I):
                continue
            match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if match:
                line = ".include " + os.path.join(ROOT, "bench", match.group(1))
            if re.match(r"\s*\.param\s", line, re.I):
                for key in list(left):
                    line, count = re.subn(rf"(\s{key}=)\S+", rf"\g<1>{left[key]}", line)
                    if count:
                        del left[key]
            body.append(line)
        if left:
            raise MeasureError(f"{source} has no parameter {', '.join(left)}")
        text = [lines[0], f".include {self.header}", f".include {self.netlist}", ".include top.spice"] + body
        with open(os.path.join(self.folder, name + ".sp"), "w") as handle:
            handle.write("\n".join(text) + "\n")

    def ngspice(self, part, name, interrupted=False):
        status = self.child(part, ["ngspice", "-b", name + ".sp"], name + ".log")
        self.runs += 1
        with open(os.path.join(self.folder, name + ".log")) as handle:
            text = handle.read()
        with open(os.path.join(self.folder, name + ".log.err")) as handle:
            lines = text.splitlines() + handle.read().splitlines()
        if status != 0:
            raise MeasureError(f"ngspice exit status {status} on {name}.sp, see {name}.log")
        # A level run that stops at its condition reports the interrupted transient as
        # too many iterations, which is no fault there.
        stopped = any("condition met" in line for line in lines)
        if stopped and not interrupted:
            raise MeasureError(f"{name}: a transient stopped on a condition it did not set")
        faults = [line for line in lines
                  if line.lower().startswith("error") or "aborted" in line or "Timestep too small" in line
                  or ("Too many iterations without convergence" in line and not stopped)]
        if faults:
            raise MeasureError(f"{name}: {faults[0].strip()} (see {name}.log)")
        return text

    def release(self, part, name, ftrim, qtrim, leg, stop, until_level=False):
        """One release of the master; returns its table."""
        self.deck("tune_master.sp", name, {
            "ftrim": ftrim, "qtrim": qtrim, "leg_rule": 1 if leg else 0,
            "step": f"{STEP:.6g}",
            "stop": f"{RELEASE + stop:.6g}", "until_level": 1 if until_level else 0,
            "release": f"{RELEASE:.6g}", "clock_period": f"{CLOCK:.6g}" if leg else "10u"})
        self.ngspice(part, name, interrupted=until_level)
        path = os.path.join(self.folder, name + ".dat")
        shutil.move(os.path.join(self.folder, "tune_master.dat"), path)
        return read_table(path, ["time", "va", "vb", "mclk_a", "mclk_b", "mlevel", "leg", "en", "rail_f", "rail_q",
                                 "settle"])


# RELEASE MEASURES

def released_at(table, supply):
    return crossing(table["time"], table["en"], supply / 2, rising=True)


def opened_at(table, supply, released):
    """Time at which the master's clamps open, the first fall of settle after the release."""
    falls = [t for t, rising in crossings(table["time"], table["settle"], supply / 2) if not rising and t > released]
    if not falls:
        raise MeasureError("the master's clamps never open after the release")
    return falls[0]


def level_rises(table, supply, after):
    return [t for t, rising in crossings(table["time"], table["mlevel"], supply / 2) if rising and t > after]


def envelope_run(table, supply):
    """Residual, frequency, kick and level of a release with the leg off.

    A master far above its threshold leaves the linear range before the rails have
    settled. Its residual then comes from the time that the kick takes to reach the
    level, marked early, which serves to find the threshold and enters no law.
    """
    times = table["time"]
    released = released_at(table, supply)
    # The nodes come up from ground with a few mV of differential ripple while the
    # comparators store their offsets, so the kick is sought after the clamps open.
    opened = opened_at(table, supply, released)
    start = max(released + SETTLED, opened + KICK_SETTLE)
    stop = min(start + ENVELOPE_SPAN, times[-1])
    rises = level_rises(table, supply, released)
    level = level_estimate(times, table["va"], rises[0]) if rises else None
    frequency = oscillation_frequency(times, table["va"], opened, times[-1])
    delay = opened - released + kick_start(times, table["va"], opened)
    high = PEAK_HIGH * level if level else max(abs(v) for v in table["va"])
    try:
        rate, at_start, scatter = envelope_fit(times, table["va"], start, stop, PEAK_LOW, high)
    except MeasureError:
        if not rises or rises[0] > start:
            raise
        # from the first peak above a quarter of the level, past the clamps' ripple
        first = [t for t, a in half_cycle_peaks(times, table["va"], opened, rises[0]) if a >= level / 4]
        if not first:
            raise
        rate, _, _ = envelope_fit(times, table["va"], first[0], rises[0], PEAK_LOW, high, least=2)
        return {"g": residual(rate, frequency), "rate": rate, "frequency": frequency, "early": True,
                "start_s": delay, "level": level, "fired_s": rises[0] - released}
    if scatter > ENVELOPE_SCATTER:
        raise MeasureError(f"the envelope scatters by {scatter:.3f} about its line, more than {ENVELOPE_SCATTER}")
    return {
        "g": residual(rate, frequency), "rate": rate, "frequency": frequency, "scatter": scatter, "early": False,
        "start_s": delay, "ln_kick": at_start + rate * (released + delay - start), "level": level,
        "fired_s": rises[0] - released if rises else None,
    }


def frequency_run(table, supply, span=FREQUENCY_WINDOW[1] - FREQUENCY_WINDOW[0]):
    """Frequency in the count's time, the growth rate with the leg on and the level of a held release."""
    times = table["time"]
    released = released_at(table, supply)
    window = (released + FREQUENCY_WINDOW[0], released + FREQUENCY_WINDOW[0] + span)
    f_a = oscillation_frequency(times, table["va"], *window)
    f_b = oscillation_frequency(times, table["vb"], *window)
    rises = level_rises(table, supply, released)

    # Peaks while the leg is on, one list a stretch. The swing often reaches the level
    # again within a period of the leg coming back, so the stretches start before the
    # rails have settled, and the leg is known to about a fifth. It only has to hold
    # the model's swing above the comparators' hysteresis.
    stretches, on_from = [], released
    for t, rising in crossings(times, table["leg"], supply / 2):
        if t <= released:
            continue
        if rising:
            on_from = t
        elif on_from is not None:
            stretches.append((on_from, t))
            on_from = None
    if on_from is not None:
        stretches.append((on_from, times[-1]))
    peaks = half_cycle_peaks(times, table["va"], released + SETTLED / 2, times[-1])
    half_period = 0.5 / f_a
    intervals = [[(t, a) for t, a in paired([(t, a) for t, a in peaks if begin + half_period <= t < end])
                  if a >= PEAK_LOW] for begin, end in stretches]
    # Where the swing grows with the leg off too (a code whose threshold lies below
    # the count offset) the stretches can be too short for three peaks, and such a
    # release gives no leg; the others give it.
    try:
        leg_rate = common_rate(intervals)
    except MeasureError:
        leg_rate = None
    return {
        "frequency": (f_a + f_b) / 2, "leg_rate": leg_rate,
        "level": level_estimate(times, table["va"], rises[0]) if rises else None,
        "rail_f": table["rail_f"][-1], "rail_q": table["rail_q"][-1],
    }


def window_count(table, supply, released, start, window):
    level = supply / 2
    begin, end = released + start, released + start + window
    if table["time"][-1] < end:
        raise MeasureError(f"the count run ends at {table['time'][-1]:g} s, before its window closes at {end:g} s")
    return (count_edges(table["time"], table["mclk_a"], level, begin, end)
            + count_edges(table["time"], table["mclk_b"], level, begin, end))


# BENCH

def calibrate(folder, header, netlist, corner, supply, fadj=0, qadj=0):
    """Laws from block runs, one calibration of the RTL against them, and the checks on
    transistors at its codes, with the per-part trims fadj and qadj."""
    began = resource.getrusage(resource.RUSAGE_SELF)
    prepare(folder)
    run = Runner(folder, header, netlist)
    tuner = tuner_parameters()
    low, high = tuner["OFFSET_LOW"], tuner["OFFSET_HIGH"]
    window = tuner["WINDOW_CYCLES"] * CLOCK
    target = (tuner["COUNT_TARGET"] + fadj) / (4 * window)
    deadline = (tuner["WATCH_CYCLES"] - SYNC_CYCLES) * CLOCK
    envelopes, holds = {}, {}

    def envelope(ftrim, offset, part="laws"):
        if (ftrim, offset) not in envelopes:
            table = run.release(part, f"tune_envelope_{ftrim}_{offset}", ftrim, clip_code(ftrim + offset),
                                False, ENVELOPE_STOP)
            envelopes[ftrim, offset] = envelope_run(table, supply)
        return envelopes[ftrim, offset]["g"]

    def bracket(ftrim, offset):
        """Envelope runs until two neighbouring offsets hold residuals of both signs."""
        envelope(ftrim, offset)
        for _ in range(MAX_THRESHOLD_PROBES - 1):
            offset = next_offset([(o, e["g"]) for (c, o), e in envelopes.items() if c == ftrim], low, high)
            if offset is None:
                return
            envelope(ftrim, offset)
        raise MeasureError(f"no neighbouring residuals of both signs at ftrim {ftrim} in {MAX_THRESHOLD_PROBES} releases")

    def hold(ftrim, offset):
        if ftrim not in holds:
            # the window holds FREQUENCY_PERIODS at the frequency of the nearest code below
            known = {c: e["frequency"] for (c, _), e in envelopes.items()}
            known.update({c: h["frequency"] for c, h in holds.items()})
            below = [c for c in known if c <= ftrim]
            slowest = known[max(below)] if below else min(known.values())
            span = max(FREQUENCY_WINDOW[1] - FREQUENCY_WINDOW[0], FREQUENCY_PERIODS / slowest)
            table = run.release("laws", f"tune_hold_{ftrim}", ftrim, clip_code(ftrim + offset), True,
                                FREQUENCY_WINDOW[0] + span + 2 * CLOCK)
            holds[ftrim] = frequency_run(table, supply, span)
        return holds[ftrim]["frequency"]

    def swing_laws():
        # The level comparator fires later at a higher frequency, and the tuner's
        # first search makes most of its probes at the start code, so the model's
        # level is the one seen there.
        runs = [r for r in envelopes.values() if not r["early"]]
        levels = [r["level"] for (c, _), r in envelopes.items() if c == START_FTRIM and r["level"]]
        levels += [r["level"] for c, r in holds.items() if c == START_FTRIM and r["level"]]
        levels += starts
        if not levels:
            raise MeasureError("no release at the start code reached the level comparator")
        return {"kick": math.exp(sum(r["ln_kick"] for r in runs) / len(runs)),
                "start_ns": 1e9 * sum(r["start_s"] for r in runs) / len(runs),
                "level": sum(levels) / len(levels)}

    # THRESHOLD AT THE START CODE
    # The tuner's first search runs at the start code, and its result less
    # OFFSET_BELOW is the offset of every count. The lowest growing offset stands in
    # for it until the level is known, and the start code's own step gives the first
    # prediction. The model's one step then gives the last word, since the RTL counts
    # where the model puts the threshold, and where it moves the first threshold the
    # held releases run again at the new offset.
    bracket(START_FTRIM, START_QTRIM - START_FTRIM)
    settled = [(o, e["g"]) for (f, o), e in envelopes.items() if not e["early"]]
    step, start_threshold, _ = threshold_line(near_threshold(settled))
    first_threshold = min(o for o, g in settled if g <= 0)
    laws_path = os.path.join(folder, "gmc_master_laws.svh")
    work = os.path.join(folder, "verilator")
    sources = [laws_path] + [os.path.join(ROOT, path) for path in (
        "bench/logic/gmc_master_model.sv", "rtl/gmc_sequencer.sv", "rtl/gmc_tuner.sv", "rtl/gmc_digital.sv",
        "bench/tune_tb.sv")]

    def tuner_run(law, first_threshold):
        """The tuner's RTL calibrating against the laws; its counts and result."""
        with open(laws_path, "w") as handle:
            handle.write(law_file(corner, law))
        shutil.rmtree(work, ignore_errors=True)
        status = run.child("rtl", ["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "1", "--top-module",
                                   "tune_tb", "-Mdir", work, "-o", "tune_tb"] + sources, "verilator.log")
        binary = os.path.join(work, "tune_tb")
        if status != 0 or not os.path.isfile(binary):
            raise MeasureError("Verilator did not build the tuner's run, see verilator.log")
        status = run.child("rtl", [binary, f"+ftrim_pin={START_FTRIM}", f"+qtrim_pin={START_QTRIM}", f"+fadj={fadj}",
                                   f"+qadj={qadj}"], "tune_tb.log")
        with open(os.path.join(folder, "tune_tb.log")) as handle:
            text = handle.read()
        if status != 0:
            raise MeasureError(f"the RTL run stopped with status {status}, see tune_tb.log")
        _, counts, result = rtl_result(text)
        if int(result["first_threshold"]) != first_threshold:
            raise MeasureError(f"the loop's first threshold is {int(result['first_threshold'])}, the held releases "
                               f"ran at {first_threshold} less {tuner['OFFSET_BELOW']}")
        return counts, result

    # A release's own outcome up to the level, taken from a release of the laws where
    # it settles the answer: one that reached the level, or one whose envelope decays
    # and so never can. Otherwise the check runs for the whole wait, or up to the level.
    checked = {}

    def fires(ftrim, offset):
        if (ftrim, offset) in checked:
            return checked[ftrim, offset]
        known = envelopes.get((ftrim, offset))
        if known and known["fired_s"] is not None:
            outcome = known["fired_s"]
        elif known and known["g"] > 0:
            outcome = None
        else:
            table = run.release("checks", f"tune_level_{ftrim}_{offset}", ftrim, clip_code(ftrim + offset), False,
                                deadline + 2 * CLOCK, until_level=True)
            released = released_at(table, supply)
            rises = level_rises(table, supply, released)
            outcome = rises[0] - released if rises else None
        checked[ftrim, offset] = outcome
        return outcome

    def reaches(ftrim, offset):
        return 0 <= ftrim + offset <= 63 and (fires(ftrim, offset) or deadline) < deadline

    # The transistors' own first offset at a code, where a level check disagreed with
    # the law, as (ftrim, offset). Every law built after it passes through it.
    pins = []

    def pinned(law):
        for ftrim, found in pins:
            law = threshold_through(law, ftrim, found, deadline, START_FTRIM)
        return law

    fits = 0
    starts = []
    for rerun in range(2):
        for attempt in range(3):
            count_offset = first_threshold - tuner["OFFSET_BELOW"]
            hold(START_FTRIM, count_offset)
            if attempt == 0:
                # Where no release at the start code has reached the level, the offset
                # above the lowest growing one runs up to the level, and the lowest
                # growing one only if that does not reach it. The lowest often grows too
                # slowly to reach it within the wait, and a whole wait costs four times
                # a release up to the level. The comparator's delay is a few ns, over
                # which either swing grows by well under 1 %, so both give the same level.
                for offset in (first_threshold + 1, first_threshold):
                    try:
                        swing_laws()
                        break
                    except MeasureError:
                        table = run.release("laws", f"tune_level_start_{offset}", START_FTRIM,
                                            clip_code(START_FTRIM + offset), False, deadline + 2 * CLOCK, until_level=True)
                        released = released_at(table, supply)
                        rises = level_rises(table, supply, released)
                        if rises:
                            starts.append(level_estimate(table["time"], table["va"], rises[0]))
                law = {"f_hz": holds[START_FTRIM]["frequency"], "f_code": START_FTRIM, "f_slope": 0.0,
                       "f_curve": 0.0, "threshold": start_threshold, "threshold_slope": 0.0, "residual_step": step}
                law.update(swing_laws())
                law = pinned(law)
                predicted = threshold_code(law, START_FTRIM, low, high, deadline)
                if predicted != first_threshold:
                    first_threshold = predicted
                    holds.clear()
                    continue

            # FREQUENCY AT THE COUNT OFFSET
            # From the start code, a second code FIRST_STEP towards the target, the
            # secant through both, then the code nearest the target on the law of those
            # three, and its neighbour across the target where that code was probed already.
            toward = 1 if holds[START_FTRIM]["frequency"] < target else -1
            second = clip_code(START_FTRIM + toward * FIRST_STEP)
            hold(second, count_offset)
            guess = secant_code([(START_FTRIM, holds[START_FTRIM]["frequency"]), (second, holds[second]["frequency"])],
                                target)
            while guess in holds:
                guess = clip_code(guess + (1 if holds[guess]["frequency"] < target else -1))
            hold(guess, count_offset)
            f_hz, f_slope, f_curve, _ = fit_frequency_law(sorted((c, h["frequency"]) for c, h in holds.items()), guess)
            answer = nearest_code({c: law_frequency(f_hz, f_slope, f_curve, guess, c) for c in range(64)}, target)
            if answer not in holds:
                hold(answer, count_offset)
            if len(holds) < 4:
                across = clip_code(answer + (1 if holds[answer]["frequency"] < target else -1))
                hold(across if across not in holds else clip_code(2 * answer - across), count_offset)
            f_hz, f_slope, f_curve, f_worst = fit_frequency_law(sorted((c, h["frequency"]) for c, h in holds.items()),
                                                                answer)
            if f_worst > FREQUENCY_SCATTER:
                raise MeasureError(f"a frequency point lies {100 * f_worst:.2f} % off the law, more than "
                                   f"{100 * FREQUENCY_SCATTER:.2f} %")

            # THRESHOLD AT THE ANSWER
            if answer != START_FTRIM:
                bracket(answer, math.floor(start_threshold))
            step, threshold, threshold_slope, t_scatter = threshold_law(
                [(f, o, e["g"]) for (f, o), e in envelopes.items() if not e["early"]], answer, START_FTRIM)
            if t_scatter > THRESHOLD_SCATTER:
                raise MeasureError(f"the residual lies {t_scatter:.2f} codes off its line, more than {THRESHOLD_SCATTER}")

            # LEG
            # While the leg is on the swing grows at 2 pi f (leg - g), with g from the threshold law.
            legs = []
            for code, h in holds.items():
                if h["leg_rate"] is None:
                    continue
                g = step * (threshold + threshold_slope * (code - answer) - (clip_code(code + count_offset) - code))
                legs.append(residual(-h["leg_rate"], h["frequency"]) + g)
            if not legs:
                raise MeasureError("no held release had three peaks while its leg was on")
            law = {"f_hz": f_hz, "f_code": answer, "f_slope": f_slope, "f_curve": f_curve,
                   "threshold": threshold, "threshold_slope": threshold_slope, "residual_step": step,
                   "leg": sum(legs) / len(legs), "leg_releases": len(legs), "swing_max": min(h["rail_f"] for h in holds.values())}
            law.update(swing_laws())
            law = pinned(law)
            predicted = threshold_code(law, START_FTRIM, low, high, deadline)
            if predicted == first_threshold:
                break
            first_threshold = predicted
            holds.clear()
        else:
            raise MeasureError("the first threshold moves with each set of held releases")
        rehold = False
        for fit in range(LEVEL_FITS):
            fits += 1
            counts, result = tuner_run(law, first_threshold)
            ftrim, qtrim = int(result["ftrim"]), int(result["qtrim"])
            loop_threshold = int(result["threshold"])

            # TRANSISTORS AT THE LOOP'S THRESHOLD
            # The level checks run where the loop found its threshold, at the ftrim of its
            # last threshold probe. After a refinement the loop's ftrim can lie one code
            # from it, and the threshold carries over to that code, as on silicon. The code
            # below gets its envelope first, since it nearly always decays.
            level_f = int(result["threshold_ftrim"])
            if 0 <= level_f + loop_threshold - 1 <= 63:
                envelope(level_f, loop_threshold - 1, "checks")
            if reaches(level_f, loop_threshold) and not reaches(level_f, loop_threshold - 1):
                break

            # The threshold sits where the master's growth is slow, so that a tenth of a
            # code in the law moves the first offset that reaches the level within the
            # wait. The transistors' own first offset at this ftrim then sets the law's
            # threshold there, and the RTL runs again.
            found = loop_threshold
            while found < high and not reaches(level_f, found):
                found += 1
            while found > low and reaches(level_f, found - 1):
                found -= 1
            if fit == LEVEL_FITS - 1 or not reaches(level_f, found):
                break
            pins.append((level_f, found))
            law = threshold_through(law, level_f, found, deadline, START_FTRIM)
            # A level check at the start code moves the threshold there, and with it the
            # tuner's first threshold and the offset of every count, so the held
            # releases run again at the new offset.
            moved = threshold_code(law, START_FTRIM, low, high, deadline)
            if moved != first_threshold:
                first_threshold = moved
                holds.clear()
                rehold = True
                break
        if not rehold:
            break
    else:
        raise MeasureError("the first threshold moves after each level check at the start code")


    # The last count at the loop's ftrim decided it: the frequency search's, or the
    # refinement's at the second threshold where that differs from the first.
    model_counts = [c for c in counts if int(c["ftrim"]) == ftrim]
    if not model_counts:
        raise MeasureError(f"no count of the RTL run at ftrim {ftrim}")
    model_count = model_counts[-1]
    fired = {name: fires(level_f, offset) if 0 <= level_f + offset <= 63 else None
             for name, offset in (("at", loop_threshold), ("below", loop_threshold - 1))}
    reused = sum(1 for key in checked if key in envelopes)
    start = tuner["START_CYCLES"] * CLOCK
    table = run.release("checks", "tune_count", ftrim, int(model_count["qtrim"]), True, start + window + CLOCK)
    released = released_at(table, supply)
    count = window_count(table, supply, released, start, window)
    count_frequency = oscillation_frequency(table["time"], table["va"], released + start, released + start + window)

    # WHOLE MACRO AT THE LOOP'S CODES
    run.deck("tune_ac.sp", "tune_ac", {"force_f": ftrim, "force_q": qtrim})
    text = run.ngspice("ac", "tune_ac")
    response = record(text, "tune_ac", ["ftrim", "qtrim", "fc_mhz", "gain_1m_db"])
    if (int(response["ftrim"]), int(response["qtrim"])) != (ftrim, qtrim):
        raise MeasureError(f"the AC run applied {response['ftrim']:.0f}/{response['qtrim']:.0f}, not {ftrim}/{qtrim}")

    # A check that disagrees ends the run
    at_q, below_q = clip_code(level_f + loop_threshold), clip_code(level_f + loop_threshold - 1)
    count_error = abs(count - model_count["count"])
    disagree = []
    if fired["at"] is None or fired["at"] >= deadline:
        disagree.append(f"the master at {level_f}/{at_q} does not reach the level within {1e6 * deadline:.2f} us")
    if fired["below"] is not None and fired["below"] < deadline:
        disagree.append(f"the master at {level_f}/{below_q} reaches the level after {1e6 * fired['below']:.2f} us")
    if count_error > COUNT_TOLERANCE:
        disagree.append(f"the transistors count {count} at {ftrim}/{int(model_count['qtrim'])}, the model "
                        f"{model_count['count']:.0f}")
    if disagree:
        raise MeasureError("; ".join(disagree))

    figures = {
        "ftrim": ftrim, "qtrim": qtrim, "threshold": loop_threshold, "first_threshold": first_threshold,
        "threshold_ftrim": level_f,
        "fc_mhz": response["fc_mhz"], "gain_1m_db": response["gain_1m_db"], "cal_us": result["cal_us"],
        "level_at_threshold": 1, "level_below": 0, "level_at_us": 1e6 * fired["at"],
        "count_transistors": count, "count_model": model_count["count"], "count_error": count_error,
        "count_transistors_mhz": count_frequency / 1e6,
        "count_law_mhz": law_frequency(f_hz, f_slope, f_curve, answer, ftrim) / 1e6,
        "law_f_mhz": f_hz / 1e6, "law_f_code": answer, "law_f_slope": f_slope, "law_f_curve": f_curve,
        "law_f_worst_pct": 100 * f_worst, "law_threshold": law["threshold"],
        "law_threshold_slope": law["threshold_slope"], "law_threshold_envelopes": threshold, "level_fits": fits,
        "law_residual_step": step, "law_threshold_scatter": t_scatter, "law_leg": law["leg"],
        "law_leg_releases": law["leg_releases"],
        "law_kick_mv": 1e3 * law["kick"], "law_start_ns": law["start_ns"], "law_level_mv": 1e3 * law["level"],
        "law_swing_max_v": law["swing_max"], "releases": run.runs - 1, "level_checks_reused": reused,
    }
    for (code, offset), e in sorted(envelopes.items()):
        figures[f"g_{code}_{offset}".replace("-", "m")] = e["g"]
    for code, h in sorted(holds.items()):
        figures[f"f_{code}_mhz"] = h["frequency"] / 1e6
    for name, seconds in run.cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    own = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_total_s"] = (sum(run.cpu.values()) + own.ru_utime - began.ru_utime
                              + own.ru_stime - began.ru_stime)
    return figures


def bench():
    settings = environment()
    return calibrate(settings["SIGNOFF_DIR"], settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"],
                     settings["SIGNOFF_CORNER"], float(settings["SIGNOFF_VDD"]))


# PER-PART TRIMS OVER MISMATCH

PART_TEMPERATURES = (0, 85)
TRIM_TEMPERATURE = 27


def header_at(header, temperature, path):
    """The sample's header with its temperature line alone replaced, so the seed and with it
    every mismatch draw stay those of the sample."""
    with open(header) as handle:
        lines = handle.read().splitlines()
    found = [k for k, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    if len(found) != 1:
        raise MeasureError(f"{header}: {len(found)} .temp lines, expected one")
    lines[found[0]] = f".temp {temperature}"
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def printed(text, names):
    """Figures that a deck prints as "name = value", each once or with one value."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise MeasureError(f"not a number: {line.strip()}") from None
            # a measure and a print of it give the same value twice
            if abs(found.get(match.group(1), value) - value) > 1e-5 * abs(value):
                raise MeasureError(f"{match.group(1)} printed twice with different values")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    return found


def part_trims(figures, search, tuner):
    """fadj from the count law at the search's ftrim, qadj from the search's offset, both
    against the loop at the trim temperature with no trims."""
    window = tuner["WINDOW_CYCLES"] * CLOCK
    f = law_frequency(1e6 * figures["law_f_mhz"], figures["law_f_slope"], figures["law_f_curve"],
                      figures["law_f_code"], int(search["ftrim"]))
    fadj = round(4 * f * window - tuner["COUNT_TARGET"])
    qadj = int(search["offset"]) - int(figures["threshold"])
    if not -16 <= fadj <= 15 or not -8 <= qadj <= 7:
        raise MeasureError(f"the part needs fadj {fadj} and qadj {qadj}, outside -16..15 and -8..7")
    return fadj, qadj


def part():
    settings = environment()
    folder, netlist = settings["SIGNOFF_DIR"], settings["SIGNOFF_NETLIST"]
    corner, supply = settings["SIGNOFF_CORNER"], float(settings["SIGNOFF_VDD"])
    tuner = tuner_parameters()
    figures = {}

    # TRIMS AT 27 C
    # The bench search, the same pair again in the loop's AC deck to show that both
    # decks see the same part, and the loop with no trims.
    trim_folder = os.path.join(folder, f"t{TRIM_TEMPERATURE}")
    os.makedirs(trim_folder, exist_ok=True)
    header = header_at(settings["SIGNOFF_HEADER"], TRIM_TEMPERATURE, os.path.join(folder, "header_trim.spice"))
    prepare(trim_folder)
    run = Runner(trim_folder, header, netlist)
    run.deck("ac.sp", "search", {})
    search = printed(run.ngspice("search", "search"), ["ftrim", "qtrim", "offset", "fc_mhz", "gain_1m_db"])
    run.deck("tune_ac.sp", "same_pair", {"force_f": int(search["ftrim"]), "force_q": int(search["qtrim"])})
    same = record(run.ngspice("search", "same_pair"), "tune_ac", ["fc_mhz", "gain_1m_db"])
    loop = calibrate(trim_folder, header, netlist, corner, supply)
    fadj, qadj = part_trims(loop, search, tuner)
    figures.update({
        "search_ftrim": search["ftrim"], "search_qtrim": search["qtrim"], "search_offset": search["offset"],
        "search_fc_mhz": search["fc_mhz"], "search_gain_1m_db": search["gain_1m_db"],
        "same_pair_fc_mhz": same["fc_mhz"], "same_pair_gain_1m_db": same["gain_1m_db"],
        "trim_ftrim": loop["ftrim"], "trim_threshold": loop["threshold"], "trim_fc_mhz": loop["fc_mhz"],
        "fadj": fadj, "qadj": qadj,
    })
    cpu = sum(run.cpu.values()) + loop["cpu_total_s"]

    # LOOP AT EACH TEMPERATURE WITH THE TRIMS
    for temperature in PART_TEMPERATURES:
        sub = os.path.join(folder, f"t{temperature}")
        os.makedirs(sub, exist_ok=True)
        header = header_at(settings["SIGNOFF_HEADER"], temperature, os.path.join(folder, f"header_{temperature}.spice"))
        result = calibrate(sub, header, netlist, corner, supply, fadj, qadj)
        for name in ("ftrim", "qtrim", "threshold", "fc_mhz", "gain_1m_db", "cal_us", "level_at_threshold",
                     "level_below", "count_transistors", "count_model", "count_error"):
            figures[f"{name}_{temperature}"] = result[name]
        cpu += result["cpu_total_s"]
    figures["cpu_total_s"] = cpu
    return figures


# CALIBRATION ON TRANSISTORS

def cosim(path, supply):
    """Codes, calibration time and probes of the d_cosim run of make tune."""
    bits = [f"ftrim{k}" for k in range(6)] + [f"qtrim{k}" for k in range(6)]
    table = read_table(path, ["time", "pd", "cal", "ready", "cal_busy", "master_en", "master_leg", *bits])
    times, half = table["time"], supply / 2
    woken = crossing(times, table["pd"], half, rising=False)
    ready = crossing(times, table["ready"], half, rising=True, after=woken)
    raised = crossing(times, table["cal"], half, rising=True)
    if raised < ready:
        raise MeasureError("cal rose before the wake-up reached ready")
    done = crossing(times, table["ready"], half, rising=True, after=raised)

    def code(name, at):
        index = min(range(len(times)), key=lambda k: abs(times[k] - at))
        return sum(1 << k for k in range(6) if table[f"{name}{k}"][index] > half)

    probes = []
    for t, rising in crossings(times, table["master_en"], half):
        if rising and raised < t < done:
            index = min(range(len(times)), key=lambda k: abs(times[k] - t - 1e-9))
            probes.append((code("ftrim", t + 1e-9), code("qtrim", t + 1e-9), int(table["master_leg"][index] > half)))
    settled = done + 20e-9
    if times[-1] < settled:
        raise MeasureError("the run ends within 20 ns of ready")
    ftrim, qtrim = code("ftrim", settled), code("qtrim", settled)
    return {
        "ftrim": ftrim, "qtrim": qtrim, "offset": qtrim - ftrim, "cal_us": 1e6 * (done - raised),
        "ready_us": 1e6 * (ready - woken), "probes": len(probes),
        "threshold_probes": sum(1 for _, _, leg in probes if not leg),
        "frequency_probes": sum(1 for _, _, leg in probes if leg),
    }, probes


def main(arguments):
    if arguments and arguments[0] == "cosim":
        if len(arguments) != 3:
            raise MeasureError("usage: tune.py cosim DATA SUPPLY")
        figures, probes = cosim(os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments[1]), float(arguments[2]))
        for number, (ftrim, qtrim, leg) in enumerate(probes, start=1):
            print(f"probe {number} ftrim {ftrim} qtrim {qtrim} leg {leg}")
        print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
        return
    if arguments == ["part"]:
        figures = part()
    elif arguments:
        raise MeasureError("usage: tune.py, tune.py part or tune.py cosim DATA SUPPLY")
    else:
        figures = bench()
    write_figures(figures)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError, KeyError, OSError) as error:
        print(f"tune.py: {error}", file=sys.stderr)
        sys.exit(1)
