#!/usr/bin/env python3
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import measure  # noqa: E402

BUILD = os.path.join(ROOT, "build", "datasheet")
IMAGES = os.path.join(ROOT, "doc", "img")
CORNERS = ("tt", "ss_cold", "ff_hot")


def run_file(bench, corner, name):
    path = os.path.join(BUILD, bench, "spec", bench, corner, name)
    if not os.path.isfile(path):
        sys.exit(f"plot_datasheet.py: {path} is missing; run make datasheet-plots")
    return path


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
axis.set_title("Response at the trimmed codes, schematic")
axis.grid(True, which="both", linewidth=0.3)
axis.legend()
figure.tight_layout()
os.makedirs(IMAGES, exist_ok=True)
figure.savefig(os.path.join(IMAGES, "response.png"))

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
figure.tight_layout()
figure.savefig(os.path.join(IMAGES, "twotone.png"))
