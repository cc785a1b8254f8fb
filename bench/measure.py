#!/usr/bin/env python3

import bisect
import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


# DATA FILES

def read_table(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in header {' '.join(header)}")
    table = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field}") from None
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path}:{number}: {field} in column {name}")
            table[name].append(value)
    return table


# SPECTRAL LINES

def tone(times, values, frequency, start, stop):
    """Complex amplitude (peak) of one frequency over [start, stop), uniform samples.

    The window must hold a whole number of periods of every frequency that matters,
    so that a rectangular window leaks nothing.
    """
    samples = [(t, v) for t, v in zip(times, values) if start - 1e-15 <= t < stop - 1e-15]
    if len(samples) < 16:
        raise MeasureError(f"only {len(samples)} samples between {start:g} s and {stop:g} s")
    step = samples[1][0] - samples[0][0]
    for (t0, _), (t1, _) in zip(samples, samples[1:]):
        if abs((t1 - t0) - step) > 1e-3 * step:
            raise MeasureError(f"samples are not uniform near {t0:g} s")
    span = len(samples) * step
    if abs(span - (stop - start)) > 1.5 * step:
        raise MeasureError(f"samples cover {span:g} s of a {stop - start:g} s window")
    total = 0j
    for t, v in samples:
        total += v * cmath.exp(-2j * math.pi * frequency * t)
    return 2 * total / len(samples)


def mean(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start - 1e-15 <= t < stop - 1e-15]
    if len(window) < 2:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    return sum(window) / len(window)


def db(ratio):
    if ratio <= 0:
        raise MeasureError(f"cannot take dB of {ratio:g}")
    return 20 * math.log10(ratio)


# TWO-TONE INTERMODULATION

def im3(times, values, f1, f2, start, stop):
    """IM3 in dBc: the larger product at 2 f1 - f2 or 2 f2 - f1 over the smaller tone."""
    low = abs(tone(times, values, f1, start, stop))
    high = abs(tone(times, values, f2, start, stop))
    lower_product = abs(tone(times, values, 2 * f1 - f2, start, stop))
    upper_product = abs(tone(times, values, 2 * f2 - f1, start, stop))
    smaller_tone = min(low, high)
    if smaller_tone <= 0:
        raise MeasureError("no tone at the output")
    return {
        "im3_dbc": db(max(lower_product, upper_product, 1e-30) / smaller_tone),
        "im3_low_dbc": db(max(lower_product, 1e-30) / smaller_tone),
        "im3_high_dbc": db(max(upper_product, 1e-30) / smaller_tone),
        "tone_low_mv": 1e3 * low,
        "tone_high_mv": 1e3 * high,
    }


# SELECTIVITY

def selectivity(times, vin, vout, passband, middle, stopband, start, stop):
    """Gains at three tones applied together; selectivity is passband over stopband gain."""
    tones = (("pass", passband), ("middle", middle), ("stop", stopband))
    source = {name: abs(tone(times, vin, frequency, start, stop)) for name, frequency in tones}
    gain = {}
    for name, frequency in tones:
        if source[name] < 1e-3 * max(source.values()):
            raise MeasureError(f"no input tone at {frequency:g} Hz")
        gain[name] = db(abs(tone(times, vout, frequency, start, stop)) / source[name])
    return {
        "selectivity_db": gain["pass"] - gain["stop"],
        "ratio_20m_db": gain["middle"] - gain["pass"],
        "gain_5m_db": gain["pass"],
    }


# CROSSINGS

def crossing(times, values, level, rising, after=0.0):
    """First time after `after` at which the signal crosses `level` in the given sense."""
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t1 <= after:
            continue
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    sense = "rise" if rising else "fall"
    raise MeasureError(f"no {sense} through {level:g} after {after:g} s")


# SETTLING

def settling(times, values, start, share=0.01):
    """Time from `start` after which the signal stays within `share` of its last value."""
    final = values[-1]
    band = share * abs(final)
    if band <= 0:
        raise MeasureError("the signal ends at zero, so there is no band to settle into")
    return settling_into(times, values, start, band, final)


def settling_into(times, values, start, band, final):
    """Time from `start` after which the signal stays within `band` of `final`."""
    last_outside = None
    for t, v in zip(times, values):
        if t >= start and abs(v - final) > band:
            last_outside = t
    if last_outside is None:
        return 0.0
    if last_outside >= times[-1]:
        raise MeasureError("the signal never settles within the run")
    return last_outside - start


def settle(table, columns, supply, share=0.01):
    times = table["time"]
    start = crossing(times, table["enable"], supply / 2, rising=True)
    spans = {name: settling(times, table[name], start, share) for name in columns}
    tail = times[-1] - start
    for name, span in spans.items():
        if span > 0.8 * tail:
            raise MeasureError(f"{name} settles too close to the end of the run to be trusted")
    return spans


# WAKE-UP

def wakeup(table, frequency, supply):
    """Ready time from the release of pd, and CM and gain at ready against the end of the run."""
    times = table["time"]
    period = 1 / frequency
    released = crossing(times, table["pd"], supply / 2, rising=False)
    ready = crossing(times, table["ready"], supply / 2, rising=True, after=released)
    differential = [p - n for p, n in zip(table["outp"], table["outn"])]
    common = [(p + n) / 2 for p, n in zip(table["outp"], table["outn"])]
    end = times[-1]
    if end - ready < 2 * period:
        raise MeasureError("the run ends less than two periods after ready")
    amplitude_ready = abs(tone(times, differential, frequency, ready, ready + period))
    amplitude_end = abs(tone(times, differential, frequency, end - period, end))
    cm_ready = mean(times, common, ready, ready + period)
    cm_end = mean(times, common, end - period, end)
    return {
        "t_ready_us": 1e6 * (ready - released),
        "cm_error_mv": 1e3 * abs(cm_ready - cm_end),
        "gain_error_db": abs(db(amplitude_ready / amplitude_end)),
        "amplitude_end_mv": 1e3 * amplitude_end,
    }


# LOOP GAIN

def phase_margin(frequencies, real, imaginary):
    """Phase margin in degrees of a return ratio T (positive at low frequency).

    Returns the margin at the first fall of |T| through 1 and that frequency.
    """
    loop = [complex(re, im) for re, im in zip(real, imaginary)]
    if abs(loop[0]) <= 1:
        raise MeasureError(f"|T| is {abs(loop[0]):.3g} at {frequencies[0]:g} Hz, no gain to cross")
    if loop[0].real <= 0:
        raise MeasureError("T is not positive at the lowest frequency, so the loop is not negative feedback")
    phase = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for index in range(1, len(loop)):
        m0, m1 = abs(loop[index - 1]), abs(loop[index])
        if m0 >= 1 > m1:
            share = math.log(m0) / (math.log(m0) - math.log(m1))
            f0, f1 = frequencies[index - 1], frequencies[index]
            unity = f0 * (f1 / f0) ** share
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + angle, unity
    raise MeasureError("|T| never falls through 1")


def worst(values, lowest=True):
    if not values:
        raise MeasureError("nothing to pick from")
    return min(values) if lowest else max(values)


# DROPOUT

def dropout(supply, output, share=0.01):
    """Supply less output where the output has fallen by `share` below its value at the highest supply."""
    pairs = sorted(zip(supply, output), reverse=True)
    top = pairs[0][1]
    level = (1 - share) * top
    for (s0, v0), (s1, v1) in zip(pairs, pairs[1:]):
        if v0 >= level > v1:
            at = s0 + (s1 - s0) * (level - v0) / (v1 - v0)
            return {"dropout_mv": 1e3 * (at - level), "setpoint_v": top}
    raise MeasureError(f"the output never falls 1% below {top:.4g} V in the sweep")


# LOW-PASS RESPONSE

def _crossing(x, y, level):
    """x at the first fall of y through `level`, interpolated, or None."""
    for index in range(1, len(y)):
        if y[index - 1] > level >= y[index]:
            share = (level - y[index - 1]) / (y[index] - y[index - 1])
            return x[index - 1] + share * (x[index] - x[index - 1])
    return None


def _interpolate(x, y, at):
    for index in range(1, len(x)):
        if x[index - 1] <= at <= x[index]:
            share = (at - x[index - 1]) / (x[index] - x[index - 1])
            return y[index - 1] + share * (y[index] - y[index - 1])
    raise MeasureError(f"{10 ** at:g} Hz lies outside the sweep")


def lowpass(frequencies, gain_db, phase_deg):
    """Cutoff, w0 and Q of a second-order low-pass response.

    The passband gain is the gain at the lowest frequency, and the cutoff is where the
    gain has fallen 3.01 dB below it. w0 is where the phase falls through -90 degrees,
    and Q is the gain there over the passband gain, both exact for a second-order
    low-pass and close for one whose other poles lie far above w0.
    """
    if len(frequencies) < 8:
        raise MeasureError(f"only {len(frequencies)} points in the response")
    if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise MeasureError("the frequencies are not positive and rising")
    if abs(phase_deg[0]) > 10:
        raise MeasureError(f"phase {phase_deg[0]:.1f} degrees at {frequencies[0]:g} Hz, "
                           "so the response is not a low-pass in phase at its lowest frequency")
    logf = [math.log10(f) for f in frequencies]
    passband = gain_db[0]
    cutoff = _crossing(logf, gain_db, passband - 3.0103)
    if cutoff is None:
        raise MeasureError("the gain never falls 3.01 dB below its passband value")
    centre = _crossing(logf, phase_deg, -90.0)
    if centre is None:
        raise MeasureError("the phase never falls through -90 degrees, so there is no stable pole pair")
    gain_centre = _interpolate(logf, gain_db, centre)
    figures = {
        "fc_mhz": 10 ** cutoff / 1e6,
        "w0_mhz": 10 ** centre / 1e6,
        "q": 10 ** ((gain_centre - passband) / 20),
        "passband_db": passband,
        "peaking_db": max(gain_db) - passband,
    }
    if frequencies[0] <= 1e6 <= frequencies[-1]:
        figures["gain_1m_db"] = _interpolate(logf, gain_db, 6.0)
    return figures


# IM3 AGAINST LEVEL

def im3_slope(levels, im3_dbc, limit=-32.0):
    """Least-squares slope of IM3 (dBc) against level (dB), and the level at `limit` dBc.

    A third-order product rises 2 dB for each dB of level. The level at the limit is
    read off the fitted line, so it may lie outside the measured range.
    """
    if len(levels) < 2 or len(levels) != len(im3_dbc):
        raise MeasureError("a slope needs at least two levels, each with one IM3 figure")
    if any(level <= 0 for level in levels):
        raise MeasureError("levels must be positive")
    pairs = [(20 * math.log10(level), value) for level, value in zip(levels, im3_dbc)]
    x_mean = sum(x for x, _ in pairs) / len(pairs)
    y_mean = sum(y for _, y in pairs) / len(pairs)
    spread = sum((x - x_mean) ** 2 for x, _ in pairs)
    if spread == 0:
        raise MeasureError("every level is the same")
    slope = sum((x - x_mean) * (y - y_mean) for x, y in pairs) / spread
    figures = {"slope_db_per_db": slope}
    if slope > 0:
        figures["level_at_limit"] = 10 ** ((x_mean + (limit - y_mean) / slope) / 20)
    return figures


# MASTER OSCILLATOR

def crossings(times, values, level=0.0):
    """Times at which the signal passes `level`, interpolated, each with True for a rise."""
    return [(t, rising) for t, rising, _ in _passes(times, values, level)]


def _passes(times, values, level):
    found = []
    for index in range(len(values) - 1):
        v0, v1 = values[index], values[index + 1]
        if v0 < level <= v1 or v0 > level >= v1:
            t0, t1 = times[index], times[index + 1]
            found.append((t0 + (t1 - t0) * (level - v0) / (v1 - v0), v1 > v0, index))
    return found


def count_edges(times, values, level, start, stop):
    """Rising and falling passes through `level` in [start, stop)."""
    return sum(1 for t, _ in crossings(times, values, level) if start <= t < stop)


def oscillation_frequency(times, values, start, stop):
    """Frequency from the first and last rising zero crossings in [start, stop)."""
    rises = [t for t, rising in crossings(times, values) if rising and start <= t < stop]
    if len(rises) < 3:
        raise MeasureError(f"only {len(rises)} rising zero crossings between {start:g} s and {stop:g} s")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def half_cycle_peaks(times, values, start, stop):
    """Largest magnitude of each half cycle between zero crossings, with its time, in [start, stop)."""
    passes = _passes(times, values, 0.0)
    peaks = []
    for (_, _, first), (_, _, last) in zip(passes, passes[1:]):
        amplitude, at = max((abs(values[k]), times[k]) for k in range(first + 1, last + 1))
        if start <= at < stop:
            peaks.append((at, amplitude))
    return peaks


def envelope_rate(times, values, start, stop, low, high):
    """Growth rate (1/s, negative for a decay) of the half-cycle peaks that lie between low and high."""
    points = [(t, math.log(a)) for t, a in half_cycle_peaks(times, values, start, stop) if low <= a <= high]
    if len(points) < 4:
        raise MeasureError(f"only {len(points)} peaks between {low:g} and {high:g} in the window")
    t_mean = sum(t for t, _ in points) / len(points)
    y_mean = sum(y for _, y in points) / len(points)
    spread = sum((t - t_mean) ** 2 for t, _ in points)
    return sum((t - t_mean) * (y - y_mean) for t, y in points) / spread


def comparator_delays(times, signal, logic, level, start, stop):
    """Mean delay from each zero crossing of `signal` in [start, stop) to the logic edge of the same sense.

    Returns the rise and fall delays, and each delay with the peak of the half cycle that
    follows its crossing, so that a delay that depends on the swing shows.
    """
    passes = crossings(times, signal)
    edges = {True: [], False: []}
    for t, rising in crossings(times, logic, level):
        edges[rising].append(t)
    peaks = half_cycle_peaks(times, signal, times[0], times[-1] + 1)
    delays = {True: [], False: []}
    pairs = []
    for number, (at, rising) in enumerate(passes[:-1]):
        if not start <= at < stop:
            continue
        following = edges[rising][bisect.bisect_left(edges[rising], at):]
        next_pass = passes[number + 1][0]
        if not following or following[0] > next_pass:
            sense = "rising" if rising else "falling"
            raise MeasureError(f"no {sense} logic edge follows the crossing at {at:g} s within its half cycle")
        delay = following[0] - at
        delays[rising].append(delay)
        swing = [a for t, a in peaks if at <= t < next_pass]
        if swing:
            pairs.append((swing[0], delay))
    if not delays[True] or not delays[False]:
        raise MeasureError(f"no crossings of both senses between {start:g} s and {stop:g} s")
    return sum(delays[True]) / len(delays[True]), sum(delays[False]) / len(delays[False]), pairs


def read_run(path):
    """Key and value lines written by the master bench; `probe` may repeat."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    known = {"release", "supply", "w0_search", "threshold", "w0_threshold", "fc_threshold", "probe", "count"}
    run = {"probe": []}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in known:
                raise MeasureError(f"{path}:{number}: expected one of {', '.join(sorted(known))} and a value")
            key, value = fields
            if key in ("probe", "count"):
                if key == "probe":
                    run["probe"].append(value)
                else:
                    run["count"] = value
                continue
            try:
                run[key] = float(value)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {value}") from None
    missing = sorted(known - set(run))
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if not run["probe"]:
        raise MeasureError(f"{path}: no probe")
    return run


def master_probes(tables, threshold, release, stop):
    """Envelope rate and g_r/Gm = -rate/(2 pi f) of each probe, keyed by offset, and the change of g_r/Gm per code."""
    residuals = {}
    rates = {}
    for table in tables:
        offset = table["offset_column"][0]
        fired = table["fired_column"][0]
        if round(offset) != offset or fired not in (0.0, 1.0):
            raise MeasureError("a probe carries no whole offset or no fired flag")
        if fired != (offset >= threshold):
            raise MeasureError(f"the probe at offset {offset:g} disagrees with the threshold {threshold:g}")
        times, va = table["time"], table["va"]
        start = release + 0.1e-6
        rate = envelope_rate(times, va, start, stop, 0.2e-3, 60e-3)
        frequency = oscillation_frequency(times, va, start, stop)
        residuals[int(offset)] = -rate / (2 * math.pi * frequency)
        rates[int(offset)] = rate
    if int(threshold) not in residuals or int(threshold) - 1 not in residuals:
        raise MeasureError("the threshold and the code below it must both be probed")
    offsets = sorted(residuals)
    mean_offset = sum(offsets) / len(offsets)
    mean_residual = sum(residuals.values()) / len(offsets)
    step = (sum((k - mean_offset) * (residuals[k] - mean_residual) for k in offsets)
            / sum((k - mean_offset) ** 2 for k in offsets))
    return residuals, rates, step


def master_count(table, release, window=1.28e-6, settle=0.5e-6, supply=1.8):
    """Edge count of both master clocks, frequency, swing, currents and comparator delays."""
    times = table["time"]
    start, stop = release + settle, release + settle + window
    if times[-1] < stop:
        raise MeasureError(f"the run ends at {times[-1]:g} s, before the window closes at {stop:g} s")
    level = supply / 2
    count = count_edges(times, table["mclk_a"], level, start, stop) + count_edges(times, table["mclk_b"], level, start, stop)
    f_a = oscillation_frequency(times, table["va"], start, stop)
    f_b = oscillation_frequency(times, table["vb"], start, stop)
    swing = [a for _, a in half_cycle_peaks(times, table["va"], start, stop)]
    figures = {
        "count": count,
        "f_count_mhz": count / (4 * window) / 1e6,
        "f_master_mhz": (f_a + f_b) / 2 / 1e6,
        "f_a_b_ppm": 1e6 * (f_a - f_b) / f_b,
        "swing_min_mv": 1e3 * min(swing),
        "swing_max_mv": 1e3 * max(swing),
    }
    pairs = []
    for node, logic in (("a", "mclk_a"), ("b", "mclk_b")):
        rise, fall, swings = comparator_delays(times, table[f"v{node}"], table[logic], level, start, stop)
        figures[f"delay_{node}_rise_ns"] = 1e9 * rise
        figures[f"delay_{node}_fall_ns"] = 1e9 * fall
        pairs += swings
    streams = [figures[f"delay_{n}_{e}_ns"] for n in "ab" for e in ("rise", "fall")]
    figures["delay_spread_ns"] = max(streams) - min(streams)
    pairs.sort()
    half = len(pairs) // 2
    if half < 2:
        raise MeasureError("too few edges to compare the delay at low and high swing")
    figures["delay_low_swing_ns"] = 1e9 * sum(d for _, d in pairs[:half]) / half
    figures["delay_high_swing_ns"] = 1e9 * sum(d for _, d in pairs[-half:]) / half
    figures["delay_swing_change_ns"] = figures["delay_high_swing_ns"] - figures["delay_low_swing_ns"]
    for name, column in (("vdd", "ia_vdd"), ("f", "ia_f"), ("q", "ia_q")):
        figures[f"i_{name}_on_ua"] = 1e6 * mean(times, table[column], start, stop)
        figures[f"i_{name}_off_na"] = 1e9 * mean(times, table[column], release - 50e-9, release - 5e-9)
    figures["i_off_na"] = sum(figures[f"i_{name}_off_na"] for name in ("vdd", "f", "q"))
    figures["drop_f_mv"] = 1e3 * mean(times, table["drop_f"], start, stop)
    figures["drop_q_mv"] = 1e3 * mean(times, table["drop_q"], start, stop)
    return figures


def master(folder, run_path):
    """Every figure of the master bench from its run file and the data files that it names."""
    run = read_run(os.path.join(folder, run_path))
    count_columns = ["time", "va", "vb", "mclk_a", "mclk_b", "ia_vdd", "ia_f", "ia_q", "drop_f", "drop_q"]
    count = read_table(os.path.join(folder, run["count"]), count_columns)
    figures = master_count(count, run["release"], supply=run["supply"])
    tables = [read_table(os.path.join(folder, name), ["time", "va", "offset_column", "fired_column"])
              for name in run["probe"]]
    stop = min(table["time"][-1] for table in tables)
    residuals, rates, step = master_probes(tables, run["threshold"], run["release"], stop)
    threshold = int(run["threshold"])
    for offset, residual in sorted(residuals.items()):
        shift = offset - threshold
        label = "" if shift == 0 else f"_{'m' if shift < 0 else 'p'}{abs(shift)}"
        figures[f"rate_threshold{label}_per_us"] = rates[offset] / 1e6
        figures[f"gr_gm_threshold{label}"] = residual
    figures["gr_gm_step"] = step
    for name in ("w0_search", "w0_threshold", "fc_threshold"):
        if run[name] <= 0:
            raise MeasureError(f"{name} is {run[name]:g}, so the search found no value")
    figures["ratio"] = 1e6 * figures["f_master_mhz"] / run["w0_threshold"]
    figures["ratio_count"] = 1e6 * figures["f_count_mhz"] / run["w0_threshold"]
    figures["ratio_search"] = 1e6 * figures["f_master_mhz"] / run["w0_search"]
    figures["ratio_cutoff"] = 1e6 * figures["f_master_mhz"] / run["fc_threshold"]
    return figures


# COMMANDS
# Data files come from ngspice's wrdata with wr_singlescale and wr_vecnames set.
# Figures are printed as "name = value". Anything missing, short or garbled ends
# the run with exit code 1.

def main(arguments):
    if len(arguments) < 1:
        raise MeasureError("usage: measure.py im3|wakeup|selectivity|settle|pm|dropout|response|master ...")
    command, rest = arguments[0], arguments[1:]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = {}
    if command == "im3":
        path, f1, f2, start, stop = rest[0], *map(float, rest[1:5])
        table = read_table(os.path.join(folder, path), ["time", "vout"])
        figures = im3(table["time"], table["vout"], f1, f2, start, stop)
    elif command == "wakeup":
        path, frequency, supply = rest[0], float(rest[1]), float(rest[2])
        table = read_table(os.path.join(folder, path), ["time", "pd", "ready", "outp", "outn"])
        figures = wakeup(table, frequency, supply)
    elif command == "selectivity":
        path, start, stop = rest[0], float(rest[1]), float(rest[2])
        passband, middle, stopband = map(float, rest[3:6])
        table = read_table(os.path.join(folder, path), ["time", "vin", "vout"])
        figures = selectivity(table["time"], table["vin"], table["vout"], passband, middle, stopband, start, stop)
    elif command == "settle":
        path, supply, names = rest[0], float(rest[1]), rest[2:]
        if not names:
            raise MeasureError("settle needs at least one column")
        table = read_table(os.path.join(folder, path), ["time", "enable", *names])
        spans = settle(table, names, supply)
        for name, span in spans.items():
            figures[f"{name}_settle_ns"] = 1e9 * span
        figures["t_settle_ns"] = 1e9 * worst(list(spans.values()), lowest=False)
    elif command == "pm":
        # files are named RAIL_LOAD.dat, and each rail's margin is the worst of its loads
        if not rest:
            raise MeasureError("pm needs at least one data file")
        margins = {}
        for name in rest:
            tag = os.path.splitext(os.path.basename(name))[0]
            if "_" not in tag:
                raise MeasureError(f"{name}: expected a file named RAIL_LOAD.dat")
            table = read_table(os.path.join(folder, name), ["frequency", "re", "im"])
            margin, unity = phase_margin(table["frequency"], table["re"], table["im"])
            figures[f"{tag}_pm_deg"] = margin
            figures[f"{tag}_unity_mhz"] = unity / 1e6
            margins.setdefault(tag.split("_")[0], []).append(margin)
        for rail, values in margins.items():
            figures[f"{rail}_pm_deg"] = worst(values)
    elif command == "response":
        table = read_table(os.path.join(folder, rest[0]), ["frequency", "gain_db", "phase_deg"])
        figures = lowpass(table["frequency"], table["gain_db"], table["phase_deg"])
    elif command == "dropout":
        path, names = rest[0], rest[1:]
        if not names:
            raise MeasureError("dropout needs at least one output column")
        table = read_table(os.path.join(folder, path), ["vdd", *names])
        for name in names:
            result = dropout(table["vdd"], table[name])
            figures[f"{name}_dropout_mv"] = result["dropout_mv"]
            figures[f"{name}_setpoint_v"] = result["setpoint_v"]
    elif command == "master":
        figures = master(folder, rest[0])
    else:
        raise MeasureError(f"unknown command {command}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
