#!/usr/bin/env python3

import argparse
import csv
import math
import os
import re
import shutil
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "bench"))

import measure  # noqa: E402
from corner_records import Call, RecordError, read_search, run_folder, table, window_edges  # noqa: E402

# POINTS
CORNER = "tt"
FTRIM_STEP = 4
OFFSET_STEP = 2
CODE_RANGE = (0, 63)
TRANSISTOR_LEVELS_MVPP = (100, 200, 400)
MODEL_LEVELS_MVPP = (50, 71, 100, 141, 200, 283, 400, 566, 800)
MODEL_CORNERS = ("tt", "ss_cold", "ff_hot")
IM3_LIMIT_DBC = -32.0

# Two tones at 4 and 5 MHz. The model wakes at 0, so the coherent 1 us window of its
# runs starts at 2 us as in its own bench.
TONES = (4e6, 5e6)
MODEL_WINDOW_NS = (2000.0, 3000.0)
MODEL_SOURCE = "model/gmc_biquad.sv"


def tone_parameter(level_mvpp):
    """The twotone bench's tone parameter, the peak of one side, for a level in mVpp differential."""
    return level_mvpp / 4000


def trim_points(ftrim, offset, edges):
    """Pairs (ftrim, offset) of both trim curves.

    The ftrim curve holds the chosen offset and steps through the codes that keep the
    chosen ftrim on the grid and qtrim inside the code range. The offset curve holds the chosen ftrim and steps through
    the offsets of the chosen one's parity, with both window edges added.
    """
    low, high = CODE_RANGE
    # a pair whose qtrim falls off the code range cannot be forced on the pins
    along_ftrim = [(code, offset) for code in range(low + (ftrim - low) % FTRIM_STEP, high + 1, FTRIM_STEP)
                   if low <= code + offset <= high]
    lower, upper = edges
    offsets = {lower, upper}
    offsets.update(code for code in range(lower, upper + 1) if (code - offset) % OFFSET_STEP == 0)
    along_offset = [(ftrim, code) for code in sorted(offsets)]
    return along_ftrim, along_offset


def point_name(ftrim, offset):
    return f"trim/f{ftrim}_q{ftrim + offset}"


def plan_lines(ftrim, offset, edges):
    """Lines of the points to run, "NAME BENCH ARGUMENTS", the long two-tone runs first."""
    qtrim = ftrim + offset
    lines = []
    for level in TRANSISTOR_LEVELS_MVPP:
        lines.append(f"twotone/{level}mvpp twotone --corner {CORNER} --at tone={tone_parameter(level):g} "
                     f"--at force_f={ftrim} --at force_q={qtrim}")
    along_ftrim, along_offset = trim_points(ftrim, offset, edges)
    for pair in dict.fromkeys(along_ftrim + along_offset):
        lines.append(f"{point_name(*pair)} response --corner {CORNER} --at force_f={pair[0]} --at force_q={sum(pair)}")
    return lines


def chosen_codes(work):
    call = Call(work, "search", "ac")
    if not call.ran:
        raise RecordError("the search at tt was not run")
    if call.error:
        raise RecordError(call.error)
    search = call.runs[0].search
    if search is None or "failure" in search:
        reason = search["failure"] if search else call.runs[0].failure
        raise RecordError(f"the search at {CORNER} chose no codes: {reason}")
    return search["ftrim"], search["offset"], call


# TRANSISTOR POINTS

class Point:
    """One forced pair or level as run, with its figures or the reason that it has none."""

    def __init__(self, work, name, bench):
        self.call = Call(work, name, bench)
        self.figures = {}
        self.codes = None
        self.source = ""
        self.status = ""
        if not self.call.ran:
            self.status = "not run"
            return
        if self.call.error:
            self.status = f"no record: {self.call.error}"
            return
        if len(self.call.runs) != 1:
            self.status = f"no record: {len(self.call.runs)} runs in one call"
            return
        run = self.call.runs[0]
        folder = run_folder(self.call.base, bench, run.point)
        try:
            search = run.search or read_search(os.path.join(folder, "run.log"))
        except RecordError as error:
            search = {"failure": f"no search result ({error})"}
        if "failure" in search:
            self.status = f"failed: {search['failure']}"
            return
        self.codes = (search["ftrim"], search["qtrim"], search["offset"])
        self.source = core_source(self.call.base + ".log")
        if run.failure:
            self.status = f"failed: {run.failure}"
            return
        try:
            self.figures = {key: float(value) for key, value in run.figures.items()}
        except ValueError:
            self.status = f"no record: a figure is not a number in {run.figures}"
            return
        self.status = "ok"

    @property
    def ok(self):
        return self.status == "ok"

    @property
    def recorded(self):
        return not self.status.startswith(("not run", "no record"))

    def figure(self, name, digits):
        return f"{self.figures[name]:.{digits}f}" if name in self.figures else ""


def core_source(path):
    """extracted or schematic, from the list of schematic blocks that signoff sim prints last."""
    with open(path, errors="replace") as handle:
        found = re.findall(r"(?m)^Not a sign-off\. Schematic of ([^;]*);", handle.read())
    if not found:
        return "unknown"
    return "schematic" if "gmc_core" in re.split(r",\s*", found[-1]) else "extracted"


def trim_rows(points, pairs):
    rows = []
    for pair in pairs:
        point = points[pair]
        ftrim, offset = pair
        rows.append([ftrim, ftrim + offset, offset, point.figure("fc_mhz", 3), point.figure("w0_mhz", 3),
                     point.figure("q", 3), point.figure("gain_1m_db", 3), point.figure("peaking_db", 3), point.source,
                     point.status])
    return table(["ftrim", "qtrim", "offset", "fc_mhz", "w0_mhz", "q", "gain_1m_db", "peaking_db", "core", "status"], rows)


def slope_line(levels, values, where):
    pairs = [(level, value) for level, value in zip(levels, values) if value is not None]
    if len(pairs) < 2:
        return f"{where}: fewer than two levels gave IM3, so no slope."
    fit = measure.im3_slope([level for level, _ in pairs], [value for _, value in pairs], IM3_LIMIT_DBC)
    text = f"{where}: IM3 rises {fit['slope_db_per_db']:.2f} dB for each dB of level"
    if "level_at_limit" in fit:
        text += f", and the fitted line reaches {IM3_LIMIT_DBC:g} dBc at {fit['level_at_limit']:.0f} mVpp a tone"
    return text + "."


def corner_supplies(path):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path, "rb") as handle:
        try:
            corners = tomllib.load(handle).get("corner", [])
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
    supplies = {corner.get("name"): corner.get("vdd") for corner in corners}
    for name in MODEL_CORNERS:
        if not isinstance(supplies.get(name), (int, float)):
            raise RecordError(f"{path}: no corner {name} with a supply")
    return supplies


# MODEL POINTS
# Each level is one run of the model's testbench through bench/model.py, which writes
# CORNER/LEVELmvpp.dat and its log. The model's noise is left out, because the
# transistors' transient has none either.

def run_model_sweep(work, limits):
    """Runs the model at every corner and level, and returns "ran" or the reason that it could not."""
    folder = os.path.join(work, "model")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    try:
        try:
            import model as biquad_model
        except ImportError as error:
            raise RecordError(f"bench/model.py cannot be loaded: {error}") from None
        supplies = corner_supplies(limits)
        if not os.path.isfile(MODEL_SOURCE):
            raise RecordError(f"{MODEL_SOURCE} is missing")
        for corner in MODEL_CORNERS:
            parameters = os.path.join("model", "params", f"{corner}.svh")
            if not os.path.isfile(parameters):
                raise RecordError(f"{parameters} is missing; make model writes it")
            corner_folder = os.path.abspath(os.path.join(folder, corner))
            os.makedirs(corner_folder)
            where = f"{corner}, in {os.path.join(folder, corner)}"
            binary = biquad_model.build_model(corner_folder, os.path.abspath(parameters))
            for level in MODEL_LEVELS_MVPP:
                where = f"{corner} and {level} mVpp, in {os.path.join(folder, corner)}"
                tones = [(frequency, level / 2000, -math.pi / 2) for frequency in TONES]
                biquad_model.run_model(binary, corner_folder, f"{level}mvpp", tones, MODEL_WINDOW_NS[1],
                                       MODEL_WINDOW_NS[0], extra=[f"+vdd={supplies[corner]}"])
        state = "ran"
    except RecordError as error:
        state = str(error)
    except measure.MeasureError as error:
        state = f"{error} at {where}"
    with open(os.path.join(folder, "state"), "w") as handle:
        handle.write(state + "\n")
    return state


class ModelPoint:
    def __init__(self, work, corner, level):
        base = os.path.join(work, "model", corner, f"{level}mvpp")
        self.im3 = None
        self.figures = {}
        if not os.path.isfile(base + ".log"):
            self.status = "not run"
            return
        try:
            data = measure.read_table(base + ".dat", ["time", "vout"])
            window = [value * 1e-9 for value in MODEL_WINDOW_NS]
            self.figures = measure.im3(data["time"], data["vout"], *TONES, *window)
            self.im3 = self.figures["im3_dbc"]
            self.status = "ok"
        except measure.MeasureError as error:
            self.status = f"failed: {error}"


def model_state(work):
    path = os.path.join(work, "model", "state")
    if not os.path.isfile(path):
        return "not run"
    with open(path) as handle:
        return handle.read().strip() or "not run"


# RECORD

def header():
    return ["# Generated by scripts/sweeps.sh (make sweeps). Transistor points are signoff sim runs at tt, with gmc_core "
            "as the core column says and the other blocks on the schematic. Model points are runs of model/gmc_biquad.sv "
            "with the parameter file of each corner, in Verilator.", ""]


def write_records(work, records, edges):
    lines = header()
    rows_csv = []
    problems = []

    # codes
    lines += [f"## Trim codes at {CORNER}", ""]
    try:
        ftrim, offset, search_call = chosen_codes(work)
    except RecordError as error:
        lines += [f"No codes, so the transistor sweeps were not run: {error}", ""]
        problems.append(f"search: {error}")
        ftrim = offset = None
    else:
        lines += search_call.transcript() + [""]
        lines.append(f"The search chose ftrim {ftrim} and qtrim {ftrim + offset} (offset {offset}). Every point below forces "
                     f"its pair through force_f and force_q, so the search only checks it for a right-half-plane pair.")
        lines.append("")

    # trim curves
    if ftrim is not None:
        along_ftrim, along_offset = trim_points(ftrim, offset, edges)
        points = {pair: Point(work, point_name(*pair), "response") for pair in dict.fromkeys(along_ftrim + along_offset)}
        lines += [f"## Cutoff and Q against ftrim, offset held at {offset}", ""]
        lines += trim_rows(points, along_ftrim) + [""]
        lines += [f"## Cutoff and Q against the offset, ftrim held at {ftrim}", ""]
        lines += trim_rows(points, along_offset) + [""]
        lines.append("fc is the -3 dB point against the gain at 100 kHz, w0 the frequency at -90 degrees of phase, and Q the "
                     "gain at w0 over the gain at 100 kHz (`bench/measure.py response`). The offset window of the search "
                     f"is {edges[0]} to +{edges[1]}.")
        lines.append("")
        for (code, held), point in points.items():
            sweep = "ftrim" if (code, held) in along_ftrim else "offset"
            rows_csv.append({"sweep": sweep, "source": point.source, "corner": CORNER, "ftrim": code,
                             "qtrim": code + held, "offset": held, **_csv_figures(point.figures), "status": point.status})
            if (code, held) in along_ftrim and (code, held) in along_offset:
                rows_csv.append({**rows_csv[-1], "sweep": "offset"})
            if not point.recorded:
                problems.append(f"{point_name(code, held)}: {point.status}")

        # transistor IM3
        lines += [f"## IM3 against level on the transistors at {CORNER}", ""]
        rows, transistor_im3 = [], []
        for level in TRANSISTOR_LEVELS_MVPP:
            point = Point(work, f"twotone/{level}mvpp", "twotone")
            transistor_im3.append(point.figures.get("im3_dbc") if point.ok else None)
            rows.append([level, f"{tone_parameter(level):g}", point.figure("im3_dbc", 1), point.figure("im3_low_dbc", 1),
                         point.figure("im3_high_dbc", 1), point.figure("tone_low_mv", 2), point.source, point.status])
            rows_csv.append({"sweep": "im3", "source": point.source, "corner": CORNER, "ftrim": ftrim,
                             "qtrim": ftrim + offset, "offset": offset, "level_mvpp": level,
                             **_csv_figures(point.figures), "status": point.status})
            if not point.recorded:
                problems.append(f"twotone {level} mVpp: {point.status}")
        lines += table(["mVpp a tone", "tone (V peak a side)", "im3_dbc", "im3_low_dbc", "im3_high_dbc",
                        "tone_low_mv", "core", "status"], rows)
        lines += ["", slope_line(TRANSISTOR_LEVELS_MVPP, transistor_im3, "Transistors"), ""]
    else:
        transistor_im3 = [None] * len(TRANSISTOR_LEVELS_MVPP)

    # model IM3
    lines += ["## IM3 against level on the model", ""]
    state = model_state(work)
    model = {corner: [ModelPoint(work, corner, level) for level in MODEL_LEVELS_MVPP] for corner in MODEL_CORNERS}
    if state != "ran":
        lines += [f"Not run: {state}", ""]
        problems.append(f"model: {state}")
    else:
        rows = []
        for index, level in enumerate(MODEL_LEVELS_MVPP):
            cells = []
            for corner in MODEL_CORNERS:
                point = model[corner][index]
                cells.append(f"{point.im3:.1f}" if point.im3 is not None else point.status)
                rows_csv.append({"sweep": "im3", "source": "model", "corner": corner, "level_mvpp": level,
                                 **_csv_figures(point.figures), "status": point.status})
                if point.status == "not run":
                    problems.append(f"model {corner} {level} mVpp: not run")
            rows.append([level, *cells])
        lines += table(["mVpp a tone", *[f"{corner} im3_dbc" for corner in MODEL_CORNERS]], rows)
        lines.append("")
        lines.append("Each corner runs at the trim codes of its parameter file and at the corner's supply, with the "
                     "model's noise switched off (+gmc_no_noise) because a transistor transient has none either. IM3 is "
                     "taken from the coherent 1 us window that begins 2 us after the model wakes.")
        lines.append("")
        for corner in MODEL_CORNERS:
            lines.append(slope_line(MODEL_LEVELS_MVPP, [point.im3 for point in model[corner]], f"Model at {corner}"))
        lines.append("")
        compared = []
        for level, value in zip(TRANSISTOR_LEVELS_MVPP, transistor_im3):
            modelled = model[CORNER][MODEL_LEVELS_MVPP.index(level)].im3
            if value is not None and modelled is not None:
                compared.append(f"{level} mVpp: model {modelled:.1f}, transistors {value:.1f} dBc")
        if compared:
            lines += [f"At {CORNER}: " + "; ".join(compared) + ".", ""]

    # transcripts
    lines += ["## Runs", ""]
    if ftrim is not None:
        for name, bench in [(point_name(*pair), "response") for pair in dict.fromkeys(along_ftrim + along_offset)] + \
                           [(f"twotone/{level}mvpp", "twotone") for level in TRANSISTOR_LEVELS_MVPP]:
            call = Call(work, name, bench)
            transcript = call.transcript()
            if transcript:
                lines += transcript + [_wall_time(call.base), ""]

    with open(os.path.join(records, "sweeps.txt"), "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    with open(os.path.join(records, "sweeps.csv"), "w", newline="") as handle:
        handle.write(header()[0] + "\n")
        writer = csv.DictWriter(handle, CSV_COLUMNS, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows_csv)
    return problems


CSV_COLUMNS = ["sweep", "source", "corner", "ftrim", "qtrim", "offset", "level_mvpp",
               "fc_mhz", "w0_mhz", "q", "gain_1m_db", "im3_dbc", "status"]


def _csv_figures(figures):
    return {name: f"{figures[name]:.6g}" for name in ("fc_mhz", "w0_mhz", "q", "gain_1m_db", "im3_dbc") if name in figures}


def _wall_time(base):
    path = base + ".seconds"
    if not os.path.isfile(path):
        return "wall time not recorded"
    with open(path) as handle:
        return f"wall time {handle.read().strip()} s"


# READING THE RECORD BACK

def read_csv(path):
    """Rows of sweeps.csv with numbers as floats, for the plots."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != CSV_COLUMNS:
        raise RecordError(f"{path}: columns {reader.fieldnames}, expected {CSV_COLUMNS}")
    rows = []
    for number, row in enumerate(reader, start=2):
        for name in CSV_COLUMNS[3:-1]:
            if row[name] == "":
                row[name] = None
                continue
            try:
                row[name] = float(row[name])
            except ValueError:
                raise RecordError(f"{path}:{number}: {name} is not a number: {row[name]}") from None
            if math.isnan(row[name]):
                raise RecordError(f"{path}:{number}: {name} is nan")
        rows.append(row)
    return rows


def main(arguments):
    parser = argparse.ArgumentParser(description="trim and IM3 sweep records")
    parser.add_argument("command", choices=["plan", "model", "write"])
    parser.add_argument("--limits", default="signoff/alk_gmc_baseband.limits.toml")
    parser.add_argument("--work", default="build/sweeps")
    parser.add_argument("--search", default="bench/trim_search.ngs")
    parser.add_argument("--records", default="doc/records")
    options = parser.parse_args(arguments)
    if options.command == "model":
        state = run_model_sweep(options.work, options.limits)
        if state != "ran":
            raise RecordError(f"the model was not run: {state}")
        return
    if not os.path.isfile(options.search):
        raise RecordError(f"{options.search}: no such file")
    with open(options.search) as handle:
        edges = window_edges(handle.read())
    if options.command == "plan":
        ftrim, offset, _ = chosen_codes(options.work)
        print("\n".join(plan_lines(ftrim, offset, edges)))
        return
    problems = write_records(options.work, options.records, edges)
    if problems:
        raise RecordError("parts that left no record, written as such:\n" + "\n".join(problems))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except RecordError as error:
        print(f"sweep_records.py: {error}", file=sys.stderr)
        sys.exit(1)
