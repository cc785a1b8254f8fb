#!/usr/bin/env python3

import os
import re
import sys

CUTOFF = (19.0, 21.0)
CORNERS = ("tt", "ss_cold", "ff_hot")


class RecordError(Exception):
    pass


def figures_of(text):
    """Lines "name = number", the last of each name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read(path):
    if not os.path.isfile(path):
        return ""
    with open(path) as handle:
        return handle.read()


def run_figures(folder):
    """Figures of one run folder of signoff sim: a command's figures.txt, or a deck's logs."""
    return figures_of(read(os.path.join(folder, "figures.txt")) or
                      read(os.path.join(folder, "run.log")) + "\n" + read(os.path.join(folder, "post.log")))


def failure(folder):
    """The last line that a failed run left, for the record."""
    for name in ("command.log", "post.log", "run.log"):
        lines = [line.strip() for line in read(os.path.join(folder, name)).splitlines() if line.strip()]
        reasons = [line for line in lines if line.startswith("tune.py:")]
        if reasons:
            return reasons[-1]
    return "no figures and no message"


def run_folder(work, tag, bench, corner):
    """The folder of the one run of a signoff sim, whose name carries the corner and any --at."""
    spec = os.path.join(work, tag, "spec", bench)
    found = sorted(name for name in os.listdir(spec) if name == corner or name.startswith(corner + "_")) \
        if os.path.isdir(spec) else []
    if len(found) > 1:
        raise RecordError(f"{spec} holds {len(found)} runs at {corner}")
    return os.path.join(spec, found[0] if found else corner)


def cpu_minutes(path):
    fields = read(path).split()
    if len(fields) != 3:
        return None
    return (float(fields[0]) + float(fields[1])) / 60


def number(value, form="{:.2f}"):
    return "" if value is None else form.format(value)


# CALIBRATION ON TRANSISTORS
# Each whole calibration: its tag in the work folder, its corner and its start pins
CALIBRATIONS = (("tt", "tt", "38/37"), ("tt_pins0", "tt", "0/0"), ("ss_cold", "ss_cold", "38/37"),
                ("ff_hot", "ff_hot", "38/37"))


def calibration_rows(work):
    rows = ["| Corner | Pins | Codes, cosim (offset) | Cutoff (MHz) | Gain at 1 MHz (dB) | Calibration (us) | Probes | "
            "CPU (min) |", "|---" * 8 + "|"]
    notes, missing = [], []
    for tag, corner, pins in CALIBRATIONS:
        cosim_folder = run_folder(work, f"cosim_{tag}", "tune_cosim", corner)
        if not os.path.isdir(cosim_folder):
            missing.append(f"{corner} from {pins}")
            continue
        cosim = run_figures(cosim_folder)
        ac = run_figures(run_folder(work, f"ac_{tag}", "tune_ac", corner))
        cells = [corner, pins]
        if "ftrim" in cosim:
            cells += [f"{cosim['ftrim']:.0f}/{cosim['qtrim']:.0f} ({cosim['offset']:+.0f})", number(ac.get("fc_mhz")),
                      number(ac.get("gain_1m_db")), number(cosim.get("cal_us")), number(cosim.get("probes"), "{:.0f}")]
        else:
            cells += ["", "", "", "", ""]
            notes.append(f"The calibration on transistors at {corner} from {pins} gave no codes: {failure(cosim_folder)}")
        cells.append(number(cpu_minutes(os.path.join(work, f"cosim_{tag}.time")), "{:.1f}"))
        rows.append("| " + " | ".join(cells) + " |")
    return rows, notes, missing


def bench_rows(work):
    rows = ["| Corner | Codes (threshold) | Cutoff (MHz) | Gain at 1 MHz (dB) | Calibration (us) | "
            "Count, transistors and model | CPU (min) |", "|---" * 7 + "|"]
    notes = []
    for corner in CORNERS:
        folder = run_folder(work, f"bench_{corner}", "tune", corner)
        if not os.path.isdir(folder):
            continue
        bench = run_figures(folder)
        if "ftrim" in bench:
            rows.append(f"| {corner} | {bench['ftrim']:.0f}/{bench['qtrim']:.0f} ({bench['threshold']:+.0f}) | "
                        f"{number(bench['fc_mhz'])} | {number(bench['gain_1m_db'])} | {number(bench['cal_us'])} | "
                        f"{bench['count_transistors']:.0f}, {bench['count_model']:.0f} | "
                        f"{number(bench['cpu_total_s'] / 60, '{:.1f}')} |")
        else:
            rows.append(f"| {corner} |" + " |" * 6)
            notes.append(f"The tune bench at {corner} gave no figures: {failure(folder)}")
    return rows, notes


def probe_lines(work, tag, corner):
    folder = run_folder(work, f"cosim_{tag}", "tune_cosim", corner)
    text = read(os.path.join(folder, "post.log")) + read(os.path.join(folder, "run.log"))
    probes = re.findall(r"^probe (\d+) ftrim (\d+) qtrim (\d+) leg (\d)$", text, re.M)
    seen, lines = set(), []
    for number_, ftrim, qtrim, leg in probes:
        if number_ in seen:
            continue
        seen.add(number_)
        lines.append(f"{ftrim}/{qtrim}{' held' if leg == '1' else ''}")
    return lines


# MISMATCH

PART_COLUMNS = (
    ("Search codes (offset)", lambda f: f"{f['search_ftrim']:.0f}/{f['search_qtrim']:.0f} ({f['search_offset']:+.0f})"),
    ("Search cutoff, same pair in the loop's AC deck (MHz)",
     lambda f: f"{f['search_fc_mhz']:.3f}, {f['same_pair_fc_mhz']:.3f}"),
    ("Loop at 27 C: ftrim, threshold", lambda f: f"{f['trim_ftrim']:.0f}, {f['trim_threshold']:+.0f}"),
    ("fadj, qadj", lambda f: f"{f['fadj']:+.0f}, {f['qadj']:+.0f}"),
    ("0 C: codes, cutoff (MHz), gain (dB)",
     lambda f: f"{f['ftrim_0']:.0f}/{f['qtrim_0']:.0f}, {f['fc_mhz_0']:.2f}, {f['gain_1m_db_0']:+.2f}"),
    ("0 C: count, transistors and model", lambda f: f"{f['count_transistors_0']:.0f}, {f['count_model_0']:.0f}"),
    ("85 C: codes, cutoff (MHz), gain (dB)",
     lambda f: f"{f['ftrim_85']:.0f}/{f['qtrim_85']:.0f}, {f['fc_mhz_85']:.2f}, {f['gain_1m_db_85']:+.2f}"),
    ("85 C: count, transistors and model", lambda f: f"{f['count_transistors_85']:.0f}, {f['count_model_85']:.0f}"),
)


def part_rows(work, samples):
    rows = ["| Sample | " + " | ".join(label for label, _ in PART_COLUMNS) + " |", "|---" * (len(PART_COLUMNS) + 1) + "|"]
    misses, failed, decks = [], [], []
    for sample in range(1, samples + 1):
        folder = os.path.join(work, "part_tt", "spec", "tune_part", f"tt_sample_{sample}")
        figures = figures_of(read(os.path.join(folder, "figures.txt")))
        try:
            cells = [column(figures) for _, column in PART_COLUMNS]
        except KeyError:
            failed.append(f"- sample {sample}: {failure(folder)}")
            rows.append(f"| {sample} |" + " |" * len(PART_COLUMNS))
            continue
        rows.append(f"| {sample} | " + " | ".join(cells) + " |")
        for temperature in (0, 85):
            fc = figures[f"fc_mhz_{temperature}"]
            if not CUTOFF[0] <= fc <= CUTOFF[1]:
                misses.append(f"- sample {sample} at {temperature} C: {fc:.2f} MHz")
        decks.append(abs(figures["search_fc_mhz"] - figures["same_pair_fc_mhz"]))
    return rows, misses, failed, decks


def write(work, record, samples):
    calibration, notes, missing = calibration_rows(work)
    benches, bench_notes = bench_rows(work)
    parts, misses, failed, decks = part_rows(work, samples)
    text = [
        "# Generated by make tune (scripts/tune.sh, scripts/tune_records.py) from signoff sim",
        f"# doc/records/tune.toml tune, tune_cosim, tune_ac and tune_part in {work}.",
        "",
        "## Calibration on transistors",
        "",
        "The whole macro with the extracted core, the digital top in d_cosim, pd falling at 0.1 us, cal at",
        "1.8 us, fadj and qadj 0, from the static codes of the nominal part at tt (38/37) or from pins 0/0.",
        "The cutoff and gain come from one AC of the whole macro at the codes that the calibration left.",
        "",
        *calibration,
        "",
    ]
    for tag, corner, pins in CALIBRATIONS:
        if os.path.isdir(run_folder(work, f"cosim_{tag}", "tune_cosim", corner)):
            lines = probe_lines(work, tag, corner)
            if lines:
                text.append(f"Probes at {corner} from {pins}, in order: {', '.join(lines)}.")
    if missing:
        text.append(f"Not run in this record: {', '.join(missing)}.")
    text += [*notes, "", "## The tune bench", "",
             "The tune bench of the sign-off configuration at each corner, from pins 38/37.", "", *benches, "",
             *bench_notes]
    text += [*notes, "", f"## Per-part trims over {samples} mismatch samples at tt", "",
             "On each sample the bench search at 27 C gives the static codes. The loop at 27 C with no trims gives",
             "its threshold and count law, from which qadj is the search's offset less the threshold and fadj the",
             "law's count at the search's ftrim less 102, rounded. The loop then runs at 0 C and at 85 C with those",
             "trims. Every deck of a sample carries the sample's own header, in which only the .temp line is",
             "changed, so its seed and every mismatch draw stay the same.", "", *parts, ""]
    if decks:
        text.append(f"The search's pair in the loop's AC deck gives the search's own cutoff to within "
                    f"{max(decks) * 1e3:.3g} kHz on every sample.")
    if misses:
        text += [f"Samples outside {CUTOFF[0]:g} to {CUTOFF[1]:g} MHz:", *misses]
    elif failed:
        text.append(f"No sample with figures lies outside {CUTOFF[0]:g} to {CUTOFF[1]:g} MHz at 0 and 85 C.")
    else:
        text.append(f"Every sample lies inside {CUTOFF[0]:g} to {CUTOFF[1]:g} MHz at 0 and 85 C.")
    if failed:
        text += ["", "Samples without figures:", *failed]
    with open(record, "w") as handle:
        handle.write("\n".join(text) + "\n")


def main(arguments):
    if len(arguments) == 5 and arguments[0] == "folder":
        print(run_folder(*arguments[1:]))
    elif len(arguments) == 3:
        write(arguments[0], arguments[1], int(arguments[2]))
    else:
        raise RecordError("usage: tune_records.py WORK RECORD SAMPLES | folder WORK TAG BENCH CORNER")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, ValueError, OSError) as error:
        print(f"tune_records.py: {error}", file=sys.stderr)
        sys.exit(1)
