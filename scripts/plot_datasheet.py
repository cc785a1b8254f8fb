#!/usr/bin/env python3
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import sweep_records  # noqa: E402

BUILD = os.path.join(ROOT, "build", "datasheet")
IMAGES = os.path.join(ROOT, "doc", "img")
SWEEPS = os.path.join(ROOT, "doc", "records", "sweeps.csv")
CORNERS = ("tt", "ss_cold", "ff_hot")

missing = []


def run_file(bench, corner, name):
    path = os.path.join(BUILD, bench, "spec", bench, corner, name)
    if not os.path.isfile(path):
        sys.exit(f"plot_datasheet.py: {path} is missing; run make datasheet-plots")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(IMAGES, name))
    plt.close(figure)


os.makedirs(IMAGES, exist_ok=True)

# FREQUENCY RESPONSE
figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
for corner in CORNERS:
    table = measure.read_table(run_file("response", corner, "response.dat"), ["frequency", "gain_db"])
    axis.semilogx([f / 1e6 for f in table["frequency"]], table["gain_db"], label=corner)
axis.axhline(-3.01, color="grey", linewidth=0.5)
axis.axvline(20, color="grey", linewidth=0.5)
axis.set_xlim(0.1, 1000)
axis.set_ylim(-60, 5)
axis.set_xlabel("frequency (MHz)")
axis.set_ylabel("gain (dB)")
axis.set_title("Response at the trimmed codes, extracted core")
axis.grid(True, which="both", linewidth=0.3)
axis.legend()
save(figure, "response.png")

# TWO-TONE SPECTRUM
table = measure.read_table(run_file("twotone", "tt", "twotone.dat"), ["time", "vout"])
tones = {}
for harmonic in range(1, 21):
    frequency = harmonic * 1e6
    tones[harmonic] = abs(measure.tone(table["time"], table["vout"], frequency, 0.2e-6, 1.2e-6))
reference = min(tones[4], tones[5])
figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
levels = [20 * math.log10(max(value, 1e-12) / reference) for value in tones.values()]
axis.vlines(list(tones), -120, levels)
axis.set_xlim(0, 21)
axis.set_ylim(-100, 5)
axis.set_xlabel("frequency (MHz)")
axis.set_ylabel("level (dBc)")
axis.set_title("Two tones at 4 and 5 MHz, 200 mVpp differential each, tt")
axis.grid(True, linewidth=0.3)
save(figure, "twotone.png")

# OUTPUT NOISE DENSITY
table = measure.read_table(run_file("noise", "tt", "noise.dat"), ["frequency", "onoise_spectrum"])
figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
axis.semilogx([f / 1e6 for f in table["frequency"]], [v * 1e9 for v in table["onoise_spectrum"]])
axis.set_xlim(0.1, 40)
axis.set_ylim(bottom=0)
axis.set_xlabel("frequency (MHz)")
axis.set_ylabel("output noise (nV/sqrt(Hz))")
axis.set_title("Differential output noise density at tt, extracted core")
axis.grid(True, which="both", linewidth=0.3)
save(figure, "noise.png")

# WAKE-UP
logic = ["pd", "bias_en", "ldo_en", "clamp", "ready"]
table = measure.read_table(run_file("wakeup_waves", "tt", "wakeup_waves.dat"),
                           ["time", *logic, "outp", "outn", "vdd_f", "vdd_q"])
time_us = [t * 1e6 for t in table["time"]]
supply = max(table["pd"])
figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6, 5.6), dpi=100,
                                             gridspec_kw={"height_ratios": [1.3, 1, 1]})
for index, name in enumerate(logic):
    level = len(logic) - 1 - index
    top.plot(time_us, [1.5 * level + v / supply for v in table[name]], linewidth=1)
top.set_yticks([1.5 * (len(logic) - 1 - index) + 0.5 for index in range(len(logic))], logic)
top.set_title("Wake-up from pd at tt, extracted core, digital top in d_cosim")
middle.plot(time_us, table["vdd_f"], label="vdd_f")
middle.plot(time_us, table["vdd_q"], label="vdd_q")
middle.set_ylabel("rail (V)")
middle.legend(loc="lower right")
bottom.plot(time_us, table["outp"], label="outp", linewidth=0.6)
bottom.plot(time_us, table["outn"], label="outn", linewidth=0.6)
bottom.set_ylabel("output (V)")
bottom.set_xlabel("time (us)")
bottom.legend(loc="lower right")
for axis in (top, middle, bottom):
    axis.grid(True, linewidth=0.3)
bottom.set_xlim(0, time_us[-1])
save(figure, "wakeup.png")

# SWEEP RECORDS
try:
    sweeps = sweep_records.read_csv(SWEEPS)
except sweep_records.RecordError as error:
    sys.exit(f"plot_datasheet.py: {error}; run make sweeps")


def points(sweep, corner, x_name, y_name, model=False):
    return sorted((row[x_name], row[y_name]) for row in sweeps
                  if (row["sweep"], row["corner"]) == (sweep, corner) and (row["source"] == "model") == model
                  and row[x_name] is not None and row[y_name] is not None)


def transistor_source(sweep):
    sources = {row["source"] for row in sweeps if row["sweep"] == sweep and row["source"] != "model"}
    return " and ".join(sorted(sources)) or "no runs"


# TRIM CURVES
# The Q axes of both panels share one scale, so only the right one is labelled.
figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
curves = {sweep: (points(sweep, "tt", sweep, "fc_mhz"), points(sweep, "tt", sweep, "q")) for sweep in ("ftrim", "offset")}
highest_q = max((q for _, quality in curves.values() for _, q in quality), default=1.0)
for axis, sweep, label in ((axes[0], "ftrim", "ftrim (offset held)"), (axes[1], "offset", "offset = qtrim - ftrim (ftrim held)")):
    cutoff, quality = curves[sweep]
    axis.set_xlabel(label)
    axis.grid(True, linewidth=0.3)
    right = axis.twinx()
    right.set_ylim(0, 1.1 * highest_q)
    if axis is axes[1]:
        right.set_ylabel("Q", color="C1")
    else:
        right.set_yticklabels([])
    if not cutoff or not quality:
        missing.append(f"the {sweep} sweep in {SWEEPS}")
        continue
    axis.plot(*zip(*cutoff), "o-", color="C0", markersize=3, label="cutoff")
    right.plot(*zip(*quality), "s--", color="C1", markersize=3, label="Q")
axes[0].set_ylabel("cutoff (MHz)", color="C0")
handles = [line for axis in figure.axes[:1] + figure.axes[2:3] for line in axis.lines]
if handles:
    axes[0].legend(handles=handles, loc="upper left")
figure.suptitle(f"Cutoff and Q against the trim codes at tt, {transistor_source('ftrim')} core", fontsize=10)
save(figure, "trim.png")

# IM3 AGAINST LEVEL
figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
for corner in CORNERS:
    curve = points("im3", corner, "level_mvpp", "im3_dbc", model=True)
    if not curve:
        missing.append(f"the model's IM3 at {corner} in {SWEEPS}")
        continue
    axis.semilogx(*zip(*curve), ".-", label=f"model, {corner}")
transistors = points("im3", "tt", "level_mvpp", "im3_dbc")
if transistors:
    axis.semilogx(*zip(*transistors), "ks", markersize=5, label=f"{transistor_source('im3')} core, tt")
else:
    missing.append(f"the transistors' IM3 in {SWEEPS}")
axis.axhline(-32, color="grey", linewidth=0.8)
axis.set_xlim(40, 1000)
axis.set_xticks([50, 100, 200, 400, 800], ["50", "100", "200", "400", "800"])
axis.set_xticks([], minor=True)
axis.set_xlabel("level (mVpp differential a tone)")
axis.set_ylabel("IM3 (dBc)")
axis.set_title("IM3 at 4 and 5 MHz against level")
axis.grid(True, which="both", linewidth=0.3)
axis.legend()
save(figure, "im3_level.png")

if missing:
    sys.exit("plot_datasheet.py: drawn without " + ", ".join(missing))
