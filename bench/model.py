#!/usr/bin/env python3

import cmath
import math
import os
import re
import shutil
import subprocess
import sys
import time

from measure import MeasureError, crossing, im3, read_table, settle, settling_into, tone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Wake-up run of the macro: the IM3 window is its last microsecond, in seconds and volts
WINDOW_SPAN = 1e-6
RAIL_BAND = 0.01
CM_BAND = 1e-3

# Model runs, in ns. The model wakes at 0 and its rails are settled to well
# under a microvolt after 2 us.
MODEL_SETTLE_NS = 2000.0
TONE_WINDOW_NS = 4000.0
TWO_TONE_WINDOW_NS = 1000.0
NOISE_SAMPLES = 32768
NOISE_BAND = (1e5, 4e7)
TONE_LEVEL = 1e-3
IM3_TARGET = -32.0
TWO_TONE_VPP = 0.2


# LOG RECORDS
# Lines that ngspice echoes as "tag name value name value ..."

def records(text, tag):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        pairs = fields[1:]
        if len(pairs) % 2:
            raise MeasureError(f"odd number of fields in: {line.strip()}")
        record = {}
        for name, field in zip(pairs[0::2], pairs[1::2]):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"not a number: {field} in: {line.strip()}") from None
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{field} in: {line.strip()}")
            record[name] = value
        found.append(record)
    return found


def record(text, tag, names):
    found = records(text, tag)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} lines tagged {tag}, expected one")
    missing = [name for name in names if name not in found[0]]
    if missing:
        raise MeasureError(f"line tagged {tag} lacks {', '.join(missing)}")
    return found[0]


# FITS

def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= share * rows[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def polyfit(x, y, degree):
    """Least-squares coefficients c0..c_degree of y = sum c_k x^k."""
    terms = degree + 1
    if len(x) != len(y):
        raise MeasureError(f"{len(x)} abscissae against {len(y)} values")
    if len(x) < 2 * terms:
        raise MeasureError(f"{len(x)} points are too few for a fit of degree {degree}")
    if max(x) - min(x) <= 0:
        raise MeasureError("the sweep has no span")
    matrix = [[sum(xi ** (r + c) for xi in x) for c in range(terms)] for r in range(terms)]
    vector = [sum(yi * xi ** r for xi, yi in zip(x, y)) for r in range(terms)]
    return solve(matrix, vector)


def transconductance(voltage, current):
    """Gm and a3 of i = Gm (v - a3 v^3), with offset and square terms fitted and dropped."""
    c0, c1, c2, c3 = polyfit(voltage, current, 3)
    if c1 == 0:
        raise MeasureError("no transconductance in the sweep")
    return c1, -c3 / c1


def conductance(voltage, current):
    """Loss conductance g of a node whose current in is -g v, from the linear term."""
    return -polyfit(voltage, current, 3)[1]


# SETTLING

def periodic_settling(times, values, start, period, band):
    """Settling from `start` of a signal that repeats with `period` once settled.

    Each sample is compared with the one a period later, which takes out a steady
    ripple. Returns the time after which the difference stays within `band`, and
    the difference of largest size (signed).
    """
    step = (times[-1] - times[0]) / (len(times) - 1)
    for t0, t1 in zip(times, times[1:]):
        if abs((t1 - t0) - step) > 1e-3 * step:
            raise MeasureError(f"samples are not uniform near {t0:g} s")
    shift = int(round(period / step))
    pairs = [(t, values[k + shift] - v) for k, (t, v) in enumerate(zip(times, values))
             if t >= start and k + shift < len(values)]
    if not pairs:
        raise MeasureError(f"no period of {period:g} s after {start:g} s in the run")
    last_outside = None
    for t, difference in pairs:
        if abs(difference) > band:
            last_outside = t
    if last_outside is not None and last_outside >= pairs[-1][0]:
        raise MeasureError("the signal never settles within the run")
    span = 0.0 if last_outside is None else last_outside - start
    return span, -max((d for _, d in pairs), key=abs)


def lag_constant(span, step, band):
    """Time constant of a first-order lag that takes `span` to settle from `step` into `band`."""
    if span < 0 or band <= 0:
        raise MeasureError(f"settling span {span:g} s or band {band:g} is negative")
    if span == 0 or abs(step) <= band:
        return 0.0
    return span / math.log(abs(step) / band)


def mean_between(times, values, start, stop):
    window = [v for t, v in zip(times, values) if start <= t < stop]
    if not window:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    return sum(window) / len(window)


# RESPONSE

def schroeder_phases(count):
    return [-math.pi * k * k / count for k in range(count)]


def cutoff(frequencies, gains_db, reference_db):
    """First frequency at which the gain falls through reference - 3.01 dB, interpolated."""
    if len(frequencies) != len(gains_db) or len(frequencies) < 2:
        raise MeasureError("the response needs two or more points")
    if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
        raise MeasureError("the frequencies do not rise")
    level = reference_db - 3.0103
    if gains_db[0] <= level:
        raise MeasureError(f"the gain at {frequencies[0]:g} Hz is already below the -3 dB level")
    for f0, f1, g0, g1 in zip(frequencies, frequencies[1:], gains_db, gains_db[1:]):
        if g0 > level >= g1:
            return f0 + (f1 - f0) * (g0 - level) / (g0 - g1)
    raise MeasureError(f"the gain stays above the -3 dB level up to {frequencies[-1]:g} Hz")


def level_at(levels_db, im3_dbc, target):
    """Level at which IM3 rises through `target`, interpolated in dB between two runs."""
    if len(levels_db) != len(im3_dbc) or len(levels_db) < 2:
        raise MeasureError("the IM3 sweep needs two or more levels")
    if im3_dbc[0] >= target:
        raise MeasureError(f"IM3 is {im3_dbc[0]:.1f} dBc already at the lowest level")
    for l0, l1, d0, d1 in zip(levels_db, levels_db[1:], im3_dbc, im3_dbc[1:]):
        if d0 < target <= d1:
            return l0 + (l1 - l0) * (target - d0) / (d1 - d0)
    raise MeasureError(f"IM3 stays below {target:g} dBc up to the highest level")


# NOISE

def fft(values):
    size = len(values)
    if size < 2 or size & (size - 1):
        raise MeasureError(f"{size} samples is not a power of two")
    data = [complex(v) for v in values]
    j = 0
    for i in range(1, size):
        bit = size >> 1
        while j & bit:
            j ^= bit
            bit >>= 1
        j |= bit
        if i < j:
            data[i], data[j] = data[j], data[i]
    length = 2
    while length <= size:
        twiddle = cmath.exp(-2j * math.pi / length)
        for start in range(0, size, length):
            factor = 1.0 + 0j
            for k in range(length // 2):
                even = data[start + k]
                odd = data[start + k + length // 2] * factor
                data[start + k] = even + odd
                data[start + k + length // 2] = even - odd
                factor *= twiddle
        length <<= 1
    return data


def band_rms(times, values, low, high):
    """RMS of the part of a uniformly sampled signal between `low` and `high` (Hann window)."""
    size = len(values)
    if size < 64 or size & (size - 1):
        raise MeasureError(f"{size} samples: the noise record needs a power of two, 64 or more")
    step = (times[-1] - times[0]) / (size - 1)
    if step <= 0:
        raise MeasureError("the noise record has no time span")
    for t0, t1 in zip(times, times[1:]):
        if abs((t1 - t0) - step) > 1e-3 * step:
            raise MeasureError(f"noise samples are not uniform near {t0:g} s")
    rate = 1 / step
    if not 0 < low < high <= rate / 2:
        raise MeasureError(f"band {low:g} to {high:g} Hz does not fit a rate of {rate:g} Hz")
    average = sum(values) / size
    window = [0.5 - 0.5 * math.cos(2 * math.pi * k / size) for k in range(size)]
    spectrum = fft([w * (v - average) for w, v in zip(window, values)])
    weight = sum(w * w for w in window)
    resolution = rate / size
    power = 0.0
    for k in range(1, size // 2):
        if low <= k * resolution <= high:
            power += 2 * abs(spectrum[k]) ** 2 / (rate * weight) * resolution
    return math.sqrt(power)


# NETLISTS

def width_ratios(path):
    """Balanced nfet widths of the cells that gm_in and gm_q instantiate in gmc_core,
    over that of gmc_nauta_unit."""
    widths, instances = {}, {}
    cell = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower() == ".subckt":
                cell = fields[1]
            elif fields[0].lower() == ".ends":
                cell = None
            elif cell and fields[0].lower() == "xbal_p_n":
                match = re.search(r"\bw=([0-9.]+)", line)
                if not match:
                    raise MeasureError(f"{path}: no width on xbal_p_n of {cell}")
                widths[cell] = float(match.group(1))
            elif cell == "gmc_core" and fields[0].lower() in ("xgm_in", "xgm_q"):
                instances[fields[0].lower()] = fields[-1]
    for name in ("xgm_in", "xgm_q"):
        if name not in instances:
            raise MeasureError(f"{path}: gmc_core has no {name}")
    missing = sorted({"gmc_nauta_unit", *instances.values()} - set(widths))
    if missing:
        raise MeasureError(f"{path}: no balanced nfet in {', '.join(missing)}")
    unit = widths["gmc_nauta_unit"]
    return widths[instances["xgm_in"]] / unit, widths[instances["xgm_q"]] / unit


def assemble(deck, folder, header, netlist, parameters=None):
    """Run deck from a bench deck: the kit's header, the signoff netlist and the analog top
    in place of the deck's own include of the blocks."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.include\s+\.\./ip/", line, re.I)]
    text = [lines[0], f".include {header}", f".include {netlist}", ".include top.spice"]
    if parameters:
        text.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items()))
    path = os.path.join(folder, os.path.basename(deck))
    with open(path, "w") as handle:
        handle.write("\n".join(text + body) + "\n")
    return os.path.basename(deck)


def prepare(folder):
    # The top level without its includes, since the netlist holds every block.
    with open(os.path.join(ROOT, "ip", "alk_gmc_baseband.spice")) as source:
        top = [line for line in source if not line.lstrip().lower().startswith(".include")]
    with open(os.path.join(folder, "top.spice"), "w") as handle:
        handle.writelines(top)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
        handle.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def ngspice(folder, deck):
    # Notes on stderr land inside echoed lines when both streams share a file, so
    # they are kept apart.
    log = os.path.splitext(deck)[0] + ".log"
    messages = os.path.splitext(deck)[0] + ".err"
    started = time.time()
    with open(os.path.join(folder, log), "w") as out, open(os.path.join(folder, messages), "w") as err:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err).returncode
    with open(os.path.join(folder, log)) as handle:
        text = handle.read()
    with open(os.path.join(folder, messages)) as handle:
        lines = text.splitlines() + handle.read().splitlines()
    if status != 0:
        raise MeasureError(f"ngspice exit status {status} on {deck}, see {log} and {messages}")
    faults = [line for line in lines
              if line.lower().startswith("error") or "aborted" in line or "Timestep too small" in line]
    if faults:
        raise MeasureError(f"{deck}: {faults[0].strip()} (see {log} and {messages})")
    return text, time.time() - started


# PARAMETER FILE

def parameter_file(corner, values, rails_f, rails_q):
    def number(value):
        text = f"{value:.9g}"
        return text if re.search(r"[.e]", text) else text + ".0"

    lines = [
        "// Generated by make model (bench/model.py) from the block runs at " + corner + ".",
        "`timescale 1ns/1ps",
        "package gmc_biquad_params;",
        f'  localparam string CORNER = "{corner}";',
        "",
        "  // TRIM AND RAILS",
        f"  localparam int  FTRIM = {values['ftrim']:d};",
        f"  localparam int  QTRIM = {values['qtrim']:d};",
    ]
    for name in ("VREF", "VDD_F", "VDD_Q", "VCM", "VCM_SLOPE", "CM_OFFSET", "CM_KICK"):
        lines.append(f"  localparam real {name} = {number(values[name.lower()])};")
    for name, table in (("rail_f", rails_f), ("rail_q", rails_q)):
        lines += ["", f"  function automatic real {name}(input int code);", "    case (code)"]
        lines += [f"      {code}: return {number(level)};" for code, level in enumerate(table)]
        lines += ["      default: return 0.0;", "    endcase", "  endfunction"]
    lines += ["", "  // CELLS"]
    for name in ("GM", "GM_SLOPE", "A3", "GR", "GR_SLOPE_F", "GR_SLOPE_Q", "RATIO_IN", "RATIO_Q", "CELLS_A",
                 "C_A", "C_B", "C_AB", "C_BA", "C_IN"):
        lines.append(f"  localparam real {name} = {number(values[name.lower()])};")
    lines += ["", "  // NOISE",
              f"  localparam real NOISE_DENSITY = {number(values['noise_density'])};",
              f"  localparam int  NOISE_SEED = {values['noise_seed']:d};",
              "", "  // SETTLING"]
    for name in ("TAU_BIAS_NS", "TAU_RAIL_F_NS", "TAU_RAIL_Q_NS", "TAU_CM_NS"):
        lines.append(f"  localparam real {name} = {number(values[name.lower()])};")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


# MODEL RUNS

def build_model(folder, parameters):
    work = os.path.join(folder, "verilator")
    shutil.rmtree(work, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "--build-jobs", "1", "-Wno-fatal",
               "--top-module", "model_tb", "-Mdir", work, "-o", "model_tb", parameters,
               os.path.join(ROOT, "model", "gmc_biquad.sv"), os.path.join(ROOT, "bench", "model_tb.sv")]
    with open(os.path.join(folder, "verilator.log"), "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    binary = os.path.join(work, "model_tb")
    if status != 0 or not os.path.isfile(binary):
        raise MeasureError("Verilator did not build the model, see verilator.log")
    return binary


def run_model(binary, folder, name, tones, stop_ns, start_ns, noise=False, extra=()):
    tone_path = os.path.join(folder, name + ".tones")
    with open(tone_path, "w") as handle:
        for frequency, amplitude, phase in tones:
            handle.write(f"{frequency:.9g} {amplitude:.9g} {phase:.9g}\n")
    out_path = os.path.join(folder, name + ".dat")
    arguments = [binary, f"+stop_ns={stop_ns}", f"+start_ns={start_ns}", f"+out={out_path}"]
    if tones:
        arguments.append(f"+tones={tone_path}")
    if not noise:
        arguments.append("+gmc_no_noise")
    arguments += list(extra)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        status = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"model run {name} exit status {status}")
    return read_table(out_path, ["time", "vin", "vout"])


def model_cutoff(binary, folder, around, extra=()):
    """Gains of the model at 1 MHz and on a 0.25 MHz grid around `around`, and its cutoff."""
    grid = 0.25e6
    low = grid * math.floor(0.25 * around / grid)
    high = grid * math.ceil(1.5 * around / grid)
    frequencies = [1e6] + [low + k * grid for k in range(int(round((high - low) / grid)) + 1)]
    phases = schroeder_phases(len(frequencies))
    tones = [(f, TONE_LEVEL, p) for f, p in zip(frequencies, phases)]
    table = run_model(binary, folder, "model_tones", tones, MODEL_SETTLE_NS + TONE_WINDOW_NS, MODEL_SETTLE_NS,
                      extra=extra)
    start, stop = MODEL_SETTLE_NS * 1e-9, (MODEL_SETTLE_NS + TONE_WINDOW_NS) * 1e-9
    gains = []
    for frequency in frequencies:
        source = tone(table["time"], table["vin"], frequency, start, stop)
        output = tone(table["time"], table["vout"], frequency, start, stop)
        gains.append(20 * math.log10(abs(output / source)))
    return cutoff(frequencies[1:], gains[1:], gains[0]), gains[0]


def model_two_tone(binary, folder, vpp, name):
    amplitude = vpp / 2
    tones = [(4e6, amplitude, -math.pi / 2), (5e6, amplitude, -math.pi / 2)]
    stop_ns = MODEL_SETTLE_NS + TWO_TONE_WINDOW_NS
    table = run_model(binary, folder, name, tones, stop_ns, MODEL_SETTLE_NS)
    return im3(table["time"], table["vout"], 4e6, 5e6, MODEL_SETTLE_NS * 1e-9, stop_ns * 1e-9)


def model_range(binary, folder):
    """Two-tone output level in rms where IM3 reaches -32 dBc, over the integrated noise."""
    levels, results = [], []
    vpp = TWO_TONE_VPP / 2
    while True:
        result = model_two_tone(binary, folder, vpp, f"model_range_{len(levels)}")
        levels.append(20 * math.log10(vpp))
        results.append(result)
        if result["im3_dbc"] >= IM3_TARGET:
            break
        if len(levels) == 16:
            raise MeasureError(f"IM3 stays below {IM3_TARGET:g} dBc up to {vpp:.3g} Vpp a tone")
        vpp *= math.sqrt(2)
    level_db = level_at(levels, [r["im3_dbc"] for r in results], IM3_TARGET)
    # output rms of both tones, interpolated like the level
    rms_db = [20 * math.log10(math.hypot(r["tone_low_mv"], r["tone_high_mv"]) * 1e-3 / math.sqrt(2)) for r in results]
    last = len(levels) - 1
    share = (level_db - levels[last - 1]) / (levels[last] - levels[last - 1])
    signal_rms = 10 ** ((rms_db[last - 1] + share * (rms_db[last] - rms_db[last - 1])) / 20)

    step_ns = 1.0
    stop_ns = MODEL_SETTLE_NS + NOISE_SAMPLES * step_ns - step_ns
    table = run_model(binary, folder, "model_noise", [], stop_ns, MODEL_SETTLE_NS, noise=True)
    if len(table["time"]) != NOISE_SAMPLES:
        raise MeasureError(f"the noise run wrote {len(table['time'])} samples, not {NOISE_SAMPLES}")
    noise_rms = band_rms(table["time"], table["vout"], *NOISE_BAND)
    return {
        "dr_db": 20 * math.log10(signal_rms / noise_rms),
        "im3_level_vpp": 10 ** (level_db / 20),
        "signal_rms_mv": 1e3 * signal_rms,
        "noise_model_uv": 1e6 * noise_rms,
    }


# BENCH

def write_figures(figures):
    """Prints a command bench's figures as "name = value" and keeps them in figures.txt."""
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    with open(os.path.join(os.environ["SIGNOFF_DIR"], "figures.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def bench():
    settings = environment()
    folder = settings["SIGNOFF_DIR"]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    corner, supply = settings["SIGNOFF_CORNER"], float(settings["SIGNOFF_VDD"])
    prepare(folder)
    figures, values, times = {}, {}, {}

    # whole macro: search, cutoff, rails, wake-up with two tones
    deck = assemble("bench/model_macro.sp", folder, header, netlist)
    text, times["macro"] = ngspice(folder, deck)
    trim = record(text, "macro_trim", ["ftrim", "qtrim"])
    response = record(text, "macro_cutoff", ["fc_hz", "gain_1m_db"])
    rails = record(text, "macro_rails", ["vdd_f", "vdd_q", "vcm"])
    codes = sorted(records(text, "macro_rail"), key=lambda r: r.get("code", -1))
    if [r.get("code") for r in codes] != list(range(64)):
        raise MeasureError("the rails were not read at every code from 0 to 63")
    values.update(ftrim=int(trim["ftrim"]), qtrim=int(trim["qtrim"]), vref=0.6,
                  vdd_f=rails["vdd_f"], vdd_q=rails["vdd_q"], vcm=rails["vcm"])
    fc_transistors = response["fc_hz"]

    wake = read_table(os.path.join(folder, "wake.dat"), ["time", "ldo_en", "clamp", "vdd_f", "vdd_q", "vcm", "vout", "cm"])
    moments = wake["time"]
    enabled = crossing(moments, wake["ldo_en"], supply / 2, rising=True)
    released = crossing(moments, wake["clamp"], supply / 2, rising=False)
    window = (moments[-1] - WINDOW_SPAN, moments[-1])
    if window[0] <= released:
        raise MeasureError("the IM3 window of the wake-up run starts before the clamp release")
    for name, column in (("rail_f", "vdd_f"), ("rail_q", "vdd_q")):
        final = mean_between(moments, wake[column], window[0], window[1])
        span = settling_into(moments, wake[column], enabled, RAIL_BAND, final)
        figures[f"{name}_settle_ns"] = 1e9 * span
        values[f"tau_{name}_ns"] = 1e9 * lag_constant(span, final, RAIL_BAND)
    # The node common mode is taken against vcm, as the model holds it. The tones
    # leave a ripple of about 1 mV at their 1 MHz beat, so it is compared with
    # itself one beat later.
    shift = [cm - reference for cm, reference in zip(wake["cm"], wake["vcm"])]
    values["cm_offset"] = mean_between(moments, shift, window[0], window[1])
    span, jump = periodic_settling(moments, shift, released, WINDOW_SPAN, CM_BAND)
    figures["cm_settle_ns"] = 1e9 * span
    values["cm_kick"] = values["cm_offset"] + jump
    values["tau_cm_ns"] = 1e9 * lag_constant(span, jump, CM_BAND)
    transistors = im3(moments, wake["vout"], 4e6, 5e6, *window)

    # bias block from its enable
    deck = assemble("bench/bias_startup.sp", folder, header, netlist)
    text, times["bias"] = ngspice(folder, deck)
    table = read_table(os.path.join(folder, "bias_startup.dat"), ["time", "enable", "i_f", "i_q"])
    span = max(settle(table, ["i_f", "i_q"], supply).values())
    figures["bias_settle_ns"] = 1e9 * span
    values["tau_bias_ns"] = 1e9 * lag_constant(span, 1.0, 0.01)

    # core at the trimmed rails: unit cell, node capacitance and noise
    deck = assemble("bench/model_core.sp", folder, header, netlist,
                    {"rail_f": values["vdd_f"], "rail_q": values["vdd_q"]})
    text, times["core"] = ngspice(folder, deck)
    points = {int(r["number"]): r for r in records(text, "core_point")}
    if sorted(points) != [0, 1, 2, 3, 4]:
        raise MeasureError("the core run did not report its five operating points")
    cells = {}
    sweep_in = read_table(os.path.join(folder, "sweep_in.dat"), ["v_diff", "i_a", "i_b"])
    gm_in, _ = transconductance(sweep_in["v_diff"], sweep_in["i_a"])
    for number in points:
        sweep_a = read_table(os.path.join(folder, f"sweep_a_{number}.dat"), ["v_diff", "i_a", "i_b"])
        sweep_b = read_table(os.path.join(folder, f"sweep_b_{number}.dat"), ["v_diff", "i_a", "i_b"])
        gm, a3 = transconductance(sweep_a["v_diff"], sweep_a["i_b"])
        gm_ba, _ = transconductance(sweep_b["v_diff"], [-i for i in sweep_b["i_a"]])
        cells[number] = {
            "gm": gm, "a3": a3, "gm_ba": gm_ba,
            "gr": conductance(sweep_b["v_diff"], sweep_b["i_b"]),
            "loss_a": conductance(sweep_a["v_diff"], sweep_a["i_a"]),
        }
    if cells[0]["gm"] <= 0:
        raise MeasureError(f"the unit cell has a transconductance of {cells[0]['gm']:g} S")
    step_f = points[2]["vdd_f"] - points[1]["vdd_f"]
    step_q = points[4]["vdd_q"] - points[3]["vdd_q"]
    ratio_in, ratio_q = width_ratios(os.path.join(ROOT, "ip", "gmc_core.spice"))
    admittance = {}
    for entry in records(text, "core_admittance"):
        admittance.update(entry)
    for name in ("c_in_pf", "c_a_pf", "c_b_pf", "c_ab_pf", "c_ba_pf"):
        if name not in admittance:
            raise MeasureError(f"the core run did not report {name}")
    noise = record(text, "core_noise", ["cell_noise_a"])
    # The cells' residual conductance and noise scale with their widths. gm_in
    # is measured from the input, and gm_q from the loss at A less that residual,
    # because the drawn cells differ from their width ratios by up to 2 %.
    gm = cells[0]["gm"]
    cells_a = ratio_in + 1 + ratio_q
    values.update(
        gm=gm, a3=cells[0]["a3"], gr=cells[0]["gr"],
        gm_slope=(cells[2]["gm"] - cells[1]["gm"]) / step_f / gm,
        gr_slope_q=(cells[4]["gr"] - cells[3]["gr"]) / step_q,
        vcm_slope=(points[2]["vcm"] - points[1]["vcm"]) / step_f,
        ratio_in=gm_in / gm, ratio_q=(cells[0]["loss_a"] - cells_a * cells[0]["gr"]) / gm, cells_a=cells_a,
        c_a=admittance["c_a_pf"] * 1e-12, c_b=admittance["c_b_pf"] * 1e-12,
        c_ab=admittance["c_ab_pf"] * 1e-12, c_ba=admittance["c_ba_pf"] * 1e-12,
        c_in=admittance["c_in_pf"] * 1e-12,
        noise_density=noise["cell_noise_a"] ** 2 / (NOISE_BAND[1] - NOISE_BAND[0]),
        noise_seed=1,
    )
    values["gr_slope_f"] = (cells[2]["gr"] - cells[1]["gr"]) / step_f - values["gr_slope_q"]
    if values["c_a"] <= 0 or values["c_b"] <= 0:
        raise MeasureError("a node shows no capacitance")

    parameters = os.path.join(folder, "gmc_biquad_params.svh")
    with open(parameters, "w") as handle:
        handle.write(parameter_file(corner, values, [r["vdd_f"] for r in codes], [r["vdd_q"] for r in codes]))

    # model
    started = time.time()
    binary = build_model(folder, parameters)
    fc_model, gain_model = model_cutoff(binary, folder, fc_transistors)
    model_im3 = model_two_tone(binary, folder, TWO_TONE_VPP, "model_twotone")
    spread = model_range(binary, folder)
    times["model"] = time.time() - started

    figures.update(
        fc_error_pct=100 * abs(fc_model - fc_transistors) / fc_transistors,
        dr_db=spread["dr_db"],
        fc_tr_mhz=fc_transistors / 1e6,
        fc_mod_mhz=fc_model / 1e6,
        gain_1m_tr_db=response["gain_1m_db"],
        gain_1m_mod_db=gain_model,
        im3_tr_dbc=transistors["im3_dbc"],
        im3_mod_dbc=model_im3["im3_dbc"],
        im3_32_level_mvpp=1e3 * spread["im3_level_vpp"],
        signal_rms_mv=spread["signal_rms_mv"],
        noise_mod_uv=spread["noise_model_uv"],
        ftrim=values["ftrim"],
        qtrim=values["qtrim"],
        vdd_f_v=values["vdd_f"],
        vdd_q_v=values["vdd_q"],
        vcm_v=values["vcm"],
        gm_us=1e6 * values["gm"],
        a3_per_v2=values["a3"],
        gr_us=1e6 * values["gr"],
        gm_ba_ratio=cells[0]["gm_ba"] / gm,
        gm_in_ratio=values["ratio_in"],
        gm_in_width_ratio=ratio_in,
        gm_q_ratio=values["ratio_q"],
        gm_q_width_ratio=ratio_q,
        c_a_pf=admittance["c_a_pf"],
        c_b_pf=admittance["c_b_pf"],
        c_ab_ff=1e3 * admittance["c_ab_pf"],
        c_ba_ff=1e3 * admittance["c_ba_pf"],
        c_in_ff=1e3 * admittance["c_in_pf"],
        cell_noise_pa=1e12 * math.sqrt(values["noise_density"]),
        tau_bias_ns=values["tau_bias_ns"],
        tau_rail_f_ns=values["tau_rail_f_ns"],
        tau_rail_q_ns=values["tau_rail_q_ns"],
        tau_cm_ns=values["tau_cm_ns"],
        cm_offset_mv=1e3 * values["cm_offset"],
        cm_kick_mv=1e3 * values["cm_kick"],
    )
    for name, seconds in times.items():
        figures[f"time_{name}_s"] = seconds
    return figures


# RECORD

CORNERS = ("tt", "ss_cold", "ff_hot")

RECORD_ROWS = (
    ("Trim codes (ftrim, qtrim)", ("ftrim", "qtrim"), "{:.0f}"),
    ("vdd_f, vdd_q at the codes (V)", ("vdd_f_v", "vdd_q_v"), "{:.4f}"),
    ("vcm at the codes (V)", ("vcm_v",), "{:.4f}"),
    ("Cutoff, transistors (MHz)", ("fc_tr_mhz",), "{:.3f}"),
    ("Cutoff, model (MHz)", ("fc_mod_mhz",), "{:.3f}"),
    ("Cutoff error, limit 2 % (%)", ("fc_error_pct",), "{:.2f}"),
    ("Gain at 1 MHz, transistors and model (dB)", ("gain_1m_tr_db", "gain_1m_mod_db"), "{:.2f}"),
    ("IM3 at 200 mVpp a tone, transistors and model (dBc)", ("im3_tr_dbc", "im3_mod_dbc"), "{:.1f}"),
    ("Dynamic range of the model, stretch 50 dB (dB)", ("dr_db",), "{:.1f}"),
    ("Level a tone where the model reaches -32 dBc (mVpp)", ("im3_32_level_mvpp",), "{:.0f}"),
    ("Two-tone output there, rms (mV)", ("signal_rms_mv",), "{:.1f}"),
    ("Model output noise, 100 kHz to 40 MHz (uV rms)", ("noise_mod_uv",), "{:.1f}"),
    ("Unit cell Gm (uS)", ("gm_us",), "{:.1f}"),
    ("Unit cell a3 (1/V2)", ("a3_per_v2",), "{:.3f}"),
    ("Unit cell residual conductance g_r (uS)", ("gr_us",), "{:.2f}"),
    ("gm_ba over gm_ab", ("gm_ba_ratio",), "{:.4f}"),
    ("gm_in over gm_ab, measured and by width", ("gm_in_ratio", "gm_in_width_ratio"), "{:.4f}"),
    ("gm_q over gm_ab, measured and by width", ("gm_q_ratio", "gm_q_width_ratio"), "{:.4f}"),
    ("C_eff at A and B (pF)", ("c_a_pf", "c_b_pf"), "{:.3f}"),
    ("Transfer capacitance B to A, A to B, input to A (fF)", ("c_ab_ff", "c_ba_ff", "c_in_ff"), "{:.1f}"),
    ("Unit cell output noise (pA/rtHz)", ("cell_noise_pa",), "{:.2f}"),
    ("Bias settled to 1 % from bias_en (ns)", ("bias_settle_ns",), "{:.1f}"),
    ("vdd_f, vdd_q settled to 10 mV from ldo_en (ns)", ("rail_f_settle_ns", "rail_q_settle_ns"), "{:.0f}"),
    ("Node CM against vcm: settled, peak after release (mV)", ("cm_offset_mv", "cm_kick_mv"), "{:.2f}"),
    ("Node CM settled to 1 mV from the release (ns)", ("cm_settle_ns",), "{:.1f}"),
    ("Model lags: bias, vdd_f, vdd_q, CM (ns)", ("tau_bias_ns", "tau_rail_f_ns", "tau_rail_q_ns", "tau_cm_ns"), "{:.1f}"),
    ("Run time: macro, bias, core, model (s)", ("time_macro_s", "time_bias_s", "time_core_s", "time_model_s"), "{:.0f}"),
)


def read_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            name, _, value = line.partition(" = ")
            if not value:
                raise MeasureError(f"{path}: not a figure line: {line.strip()}")
            figures[name.strip()] = float(value)
    return figures


def failure(folder):
    path = os.path.join(folder, "command.log")
    if not os.path.isfile(path):
        return "not run"
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    reasons = [line for line in lines if line.startswith("model.py:")]
    reason = reasons[-1] if reasons else (lines[-1] if lines else "no output")
    search = os.path.join(folder, "model_macro.log")
    if os.path.isfile(search):
        with open(search) as handle:
            failed = [line.strip() for line in handle if line.startswith("trim search failed")]
        if failed:
            reason += f" ({failed[-1]})"
    return reason


def rail_table(path):
    """Rails per code from a parameter file, as two lists of 64 levels."""
    tables = {}
    name = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*function automatic real (rail_[fq])\(", line)
            if match:
                name = match.group(1)
                tables[name] = {}
            match = re.match(r"\s*(\d+): return (\S+);", line)
            if match and name:
                tables[name][int(match.group(1))] = float(match.group(2))
    for name in ("rail_f", "rail_q"):
        if sorted(tables.get(name, {})) != list(range(64)):
            raise MeasureError(f"{path}: {name} does not hold codes 0 to 63")
    return [tables["rail_f"][k] for k in range(64)], [tables["rail_q"][k] for k in range(64)]


def corner_results(out, corners=CORNERS):
    results = {}
    for corner in corners:
        folder = os.path.join(out, "spec", "model", corner)
        path = os.path.join(folder, "figures.txt")
        results[corner] = read_figures(path) if os.path.isfile(path) else failure(folder)
    return results


def record_table(results):
    corners = list(results)
    lines = ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, names, form in RECORD_ROWS:
        cells = []
        for corner in corners:
            figures = results[corner]
            if isinstance(figures, str):
                cells.append("")
            elif any(name not in figures for name in names):
                cells.append("missing")
            else:
                cells.append(", ".join(form.format(figures[name]) for name in names))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    failed = [(corner, reason) for corner, reason in results.items() if isinstance(reason, str)]
    for corner, reason in failed:
        lines.append("")
        lines.append(f"The run at {corner} failed: {reason}")
    return "\n".join(lines)


def write_record(out, record_path, parameter_folder):
    results = corner_results(out)
    text = [
        "# Generated by make model (bench/model.py record) from",
        f"# signoff sim signoff/alk_gmc_baseband.toml model --corner {','.join(CORNERS)} --samples 0 in {out}.",
        "",
        "Transistor figures come from the whole macro with the extracted core, the model's from",
        "gmc_biquad.sv with the parameters fitted at the same corner.",
        "",
        record_table(results),
    ]
    with open(record_path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    os.makedirs(parameter_folder, exist_ok=True)
    for corner, figures in results.items():
        if not isinstance(figures, str):
            shutil.copyfile(os.path.join(out, "spec", "model", corner, "gmc_biquad_params.svh"),
                            os.path.join(parameter_folder, f"{corner}.svh"))
    failed = [corner for corner, figures in results.items() if isinstance(figures, str)]
    if failed:
        raise MeasureError(f"no model figures at {', '.join(failed)}")


def fault_record(clean_out, fault_out, ldo_out, patch, record_path, corners):
    """Regulator rows of a patched copy, and the model bench with and without the patch."""
    clean = corner_results(clean_out, corners)
    fault = corner_results(fault_out, corners)
    results = {}
    for corner in corners:
        results[f"{corner} clean"] = clean[corner]
        results[f"{corner} patched"] = fault[corner]
    table_path = os.path.join(ldo_out, "spec", "table.md")
    if not os.path.isfile(table_path):
        raise MeasureError(f"{table_path}: the regulator bench of the patched copy left no table")
    with open(table_path) as handle:
        rows = [line.rstrip() for line in handle if line.startswith("|")]

    # the patched model at the codes that the clean macro chose
    moved = []
    for corner in corners:
        if isinstance(clean[corner], str) or isinstance(fault[corner], str):
            continue
        folder = os.path.abspath(os.path.join(fault_out, "spec", "model", corner))
        binary = os.path.join(folder, "verilator", "model_tb")
        codes = (f"+ftrim={clean[corner]['ftrim']:.0f}", f"+qtrim={clean[corner]['qtrim']:.0f}")
        fc, _ = model_cutoff(binary, folder, clean[corner]["fc_mod_mhz"] * 1e6, extra=codes)
        ftrim, qtrim = int(clean[corner]["ftrim"]), int(clean[corner]["qtrim"])
        rails = {}
        for name, out in (("clean", clean_out), ("patched", fault_out)):
            rails[name] = rail_table(os.path.join(out, "spec", "model", corner, "gmc_biquad_params.svh"))
        moved.append(
            f"- {corner}: at ftrim {ftrim} and qtrim {qtrim} the patched model's rails are "
            f"{rails['patched'][0][ftrim]:.4f} and {rails['patched'][1][qtrim]:.4f} V against "
            f"{rails['clean'][0][ftrim]:.4f} and {rails['clean'][1][qtrim]:.4f} V, code 63 gives "
            f"{rails['patched'][0][63]:.4f} V against {rails['clean'][0][63]:.4f} V, and the model's cutoff "
            f"there is {fc / 1e6:.3f} MHz against {clean[corner]['fc_mod_mhz']:.3f} MHz.")

    text = [
        "# Generated by make model-fault (scripts/model_fault.sh) from signoff sim runs of the",
        f"# regulator bench and the model bench on a copy of the project with {patch} applied,",
        f"# beside the model bench without it in {clean_out}.",
        "",
        "## Regulator rows with the patch",
        "",
        *rows,
        "",
        "## Model bench without and with the patch",
        "",
        record_table(results),
        "",
        "## Patched model at the clean codes",
        "",
        *(moved or ["No corner has model figures both with and without the patch."]),
    ]
    with open(record_path, "w") as handle:
        handle.write("\n".join(text) + "\n")


def main(arguments):
    if arguments and arguments[0] == "record":
        if len(arguments) != 4:
            raise MeasureError("usage: model.py record OUT RECORD PARAMETER_FOLDER")
        write_record(*arguments[1:])
        return
    if arguments and arguments[0] == "fault-record":
        if len(arguments) != 7:
            raise MeasureError("usage: model.py fault-record CLEAN_OUT FAULT_OUT LDO_OUT PATCH RECORD CORNERS")
        fault_record(*arguments[1:6], arguments[6].split(","))
        return
    if arguments:
        raise MeasureError("usage: model.py, model.py record ..., or model.py fault-record ...")
    write_figures(bench())


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, IndexError, ValueError, KeyError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
