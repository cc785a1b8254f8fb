import math
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import sweep_records  # noqa: E402
from corner_records import RecordError  # noqa: E402

EDGES = (-12, 6)
LAST_LINE = "Not a sign-off. Schematic of gmc_ctrl, gmc_bias, gmc_trim, gmc_ldo, gmc_vcm; runs in x/spec\n"


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def search_run(work, ftrim=39, qtrim=36):
    write(work, "search.cmd", "signoff sim doc/records/sweeps.toml ac --corner tt\n")
    write(work, "search.log", f"ac tt: gain_1m_db=0.178, ftrim={ftrim}, qtrim={qtrim}, offset={qtrim - ftrim}, fc_mhz=20.057\n"
          "row cutoff, met on the extracted layout: 20.057 MHz (at least 19, at most 21) at tt\n")
    write(work, "search/spec/ac/tt/run.log",
          f"trim search: ftrim {ftrim} qtrim {qtrim} offset {qtrim - ftrim} after 24 probes in 2 rounds\n")


def response_run(work, ftrim, qtrim, figures=None, failure=None, search_failure=None):
    name = sweep_records.point_name(ftrim, qtrim - ftrim)
    point = f"tt force_f={ftrim:.1f} force_q={qtrim:.1f}"
    folder = f"{name}/spec/response/tt_force_f_{ftrim:.1f}_force_q_{qtrim:.1f}"
    write(work, f"{name}.cmd", f"signoff sim doc/records/sweeps.toml response --corner tt --at force_f={ftrim} --at force_q={qtrim}\n")
    if figures:
        line = ", ".join(f"{key}={value}" for key, value in figures.items())
        write(work, f"{name}.log", f"response {point}: ftrim={ftrim}, qtrim={qtrim}, {line}\n{LAST_LINE}")
    else:
        write(work, f"{name}.log", f"response {point}: {failure}\n{LAST_LINE}")
    if search_failure:
        write(work, f"{folder}/run.log", f"trim search failed: {search_failure}\n")
    else:
        write(work, f"{folder}/run.log",
              f"trim search: ftrim {ftrim} qtrim {qtrim} offset {qtrim - ftrim} after 1 probes in 1 rounds\n")


class Plan(unittest.TestCase):
    def test_curves_pass_through_the_chosen_pair(self):
        along_ftrim, along_offset = sweep_records.trim_points(39, -3, EDGES)
        self.assertEqual([code for code, _ in along_ftrim], list(range(3, 64, 4)))
        self.assertTrue(all(offset == -3 for _, offset in along_ftrim))
        self.assertEqual([offset for _, offset in along_offset], [-12, -11, -9, -7, -5, -3, -1, 1, 3, 5, 6])
        self.assertIn((39, -3), along_ftrim)
        self.assertIn((39, -3), along_offset)

    def test_ftrim_curve_keeps_qtrim_on_the_codes(self):
        # offset -1 from ftrim 40 puts code 0 at qtrim -1, and +6 from 59 code 63 at 69
        along_ftrim, _ = sweep_records.trim_points(40, -1, EDGES)
        self.assertEqual([code for code, _ in along_ftrim], list(range(4, 64, 4)))
        along_ftrim, _ = sweep_records.trim_points(59, 6, EDGES)
        self.assertEqual([code for code, _ in along_ftrim], list(range(3, 58, 4)))

    def test_levels_as_tone_parameter(self):
        self.assertAlmostEqual(sweep_records.tone_parameter(200), 0.05)
        self.assertAlmostEqual(sweep_records.tone_parameter(800), 0.2)

    def test_plan_runs_each_pair_once_and_two_tones_first(self):
        lines = sweep_records.plan_lines(39, -3, EDGES)
        self.assertTrue(all(line.startswith("twotone/") for line in lines[:3]))
        self.assertIn("twotone/200mvpp twotone --corner tt --at tone=0.05 --at force_f=39 --at force_q=36", lines)
        self.assertEqual(len(lines), 3 + 16 + 11 - 1)
        self.assertIn("trim/f3_q0 response --corner tt --at force_f=3 --at force_q=0", lines)

    def test_codes_from_the_search(self):
        with tempfile.TemporaryDirectory() as work:
            search_run(work, 40, 38)
            ftrim, offset, _ = sweep_records.chosen_codes(work)
        self.assertEqual((ftrim, offset), (40, -2))

    def test_failed_search_gives_no_plan(self):
        with tempfile.TemporaryDirectory() as work:
            write(work, "search.cmd", "signoff sim doc/records/sweeps.toml ac --corner tt\n")
            write(work, "search.log", "ac tt: ngspice: exit code 1; see x\n")
            write(work, "search/spec/ac/tt/run.log", "trim search failed: ftrim needs a code above 63\n")
            with self.assertRaises(RecordError):
                sweep_records.chosen_codes(work)

    def test_search_not_run(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaises(RecordError):
                sweep_records.chosen_codes(work)


class Points(unittest.TestCase):
    def test_figures_of_a_point(self):
        with tempfile.TemporaryDirectory() as work:
            response_run(work, 39, 36, figures={"fc_mhz": 20.05, "q": 0.719})
            point = sweep_records.Point(work, "trim/f39_q36", "response")
        self.assertTrue(point.ok)
        self.assertEqual(point.codes, (39, 36, -3))
        self.assertEqual(point.source, "extracted")
        self.assertAlmostEqual(point.figures["q"], 0.719)

    def test_core_source(self):
        with tempfile.TemporaryDirectory() as work:
            self.assertEqual(sweep_records.core_source(write(work, "a.log", LAST_LINE)), "extracted")
            schematic = LAST_LINE.replace("gmc_vcm;", "gmc_vcm, gmc_core;")
            self.assertEqual(sweep_records.core_source(write(work, "b.log", schematic)), "schematic")
            self.assertEqual(sweep_records.core_source(write(work, "c.log", "response tt: q=0.7\n")), "unknown")

    def test_refused_pair_is_kept_with_its_reason(self):
        with tempfile.TemporaryDirectory() as work:
            response_run(work, 39, 49, failure="ngspice: exit code 1; see x",
                         search_failure="offset 10 lies above the window edge of +6")
            point = sweep_records.Point(work, "trim/f39_q49", "response")
        self.assertFalse(point.ok)
        self.assertTrue(point.recorded)
        self.assertEqual(point.status, "failed: offset 10 lies above the window edge of +6")

    def test_failed_measurement_is_kept_with_its_reason(self):
        with tempfile.TemporaryDirectory() as work:
            response_run(work, 3, 0, failure="the post of bench response exited with 1: measure.py: the phase never "
                         "falls through -90 degrees; see x")
            point = sweep_records.Point(work, "trim/f3_q0", "response")
        self.assertTrue(point.recorded)
        self.assertIn("never falls through -90 degrees", point.status)

    def test_point_not_run(self):
        with tempfile.TemporaryDirectory() as work:
            point = sweep_records.Point(work, "trim/f3_q0", "response")
        self.assertFalse(point.recorded)
        self.assertEqual(point.status, "not run")

    def test_garbled_log(self):
        with tempfile.TemporaryDirectory() as work:
            write(work, "trim/f3_q0.cmd", "signoff sim x\n")
            write(work, "trim/f3_q0.log", "row cutoff met\n")
            point = sweep_records.Point(work, "trim/f3_q0", "response")
        self.assertFalse(point.recorded)


class ModelPoints(unittest.TestCase):
    def write_run(self, work, products):
        lines = ["time vin vout cm vcm"]
        for step in range(2000, 3001):
            t = step * 1e-9
            vout = sum(amplitude * math.sin(2 * math.pi * frequency * t)
                       for frequency, amplitude in {4e6: 0.1, 5e6: 0.1, **products}.items())
            lines.append(f"{t:.9e} 0 {vout:.12e} 0.6 0.6")
        write(work, "model/tt/200mvpp.dat", "\n".join(lines) + "\n")
        write(work, "model/tt/200mvpp.log", "")

    def test_known_product(self):
        with tempfile.TemporaryDirectory() as work:
            self.write_run(work, {6e6: 1e-3})
            point = sweep_records.ModelPoint(work, "tt", 200)
        self.assertEqual(point.status, "ok")
        self.assertAlmostEqual(point.im3, -40.0, places=2)

    def test_short_run_is_kept_as_failed(self):
        with tempfile.TemporaryDirectory() as work:
            write(work, "model/tt/200mvpp.dat", "time vout\n2e-6 0\n2.001e-6 0\n")
            write(work, "model/tt/200mvpp.log", "")
            point = sweep_records.ModelPoint(work, "tt", 200)
        self.assertIsNone(point.im3)
        self.assertTrue(point.status.startswith("failed"))

    def test_model_not_run(self):
        with tempfile.TemporaryDirectory() as work:
            self.assertEqual(sweep_records.ModelPoint(work, "tt", 200).status, "not run")
            self.assertEqual(sweep_records.model_state(work), "not run")

    def test_supplies_of_the_corners(self):
        supplies = sweep_records.corner_supplies(os.path.join(ROOT, "signoff", "alk_gmc_baseband.limits.toml"))
        self.assertEqual((supplies["tt"], supplies["ss_cold"], supplies["ff_hot"]), (1.8, 1.71, 1.89))

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "limits.toml", '[[corner]]\nname = "tt"\nvdd = 1.8\n')
            with self.assertRaises(RecordError):
                sweep_records.corner_supplies(path)


class Slope(unittest.TestCase):
    def test_missing_levels_are_left_out(self):
        line = sweep_records.slope_line([100, 200, 400], [-66.0, None, -66.0 + 40 * math.log10(4)], "Transistors")
        self.assertIn("2.00 dB", line)

    def test_one_level_gives_no_slope(self):
        line = sweep_records.slope_line([100, 200, 400], [None, -54.0, None], "Transistors")
        self.assertIn("fewer than two", line)


class Record(unittest.TestCase):
    def test_record_keeps_failures_and_reads_back(self):
        with tempfile.TemporaryDirectory() as work, tempfile.TemporaryDirectory() as records:
            search_run(work)
            along_ftrim, along_offset = sweep_records.trim_points(39, -3, EDGES)
            for ftrim, offset in dict.fromkeys(along_ftrim + along_offset):
                if offset == 6:
                    response_run(work, ftrim, ftrim + offset, failure="ngspice: exit code 1; see x",
                                 search_failure="ftrim 39 qtrim 45 is a right-half-plane pair, phase 12 at 20 MHz")
                else:
                    response_run(work, ftrim, ftrim + offset, figures={"fc_mhz": 10 + ftrim / 4, "q": 0.7 + offset / 50})
            write(work, "model/state", "model/gmc_biquad.sv is missing\n")
            problems = sweep_records.write_records(work, records, EDGES)
            with open(os.path.join(records, "sweeps.txt")) as handle:
                text = handle.read()
            rows = sweep_records.read_csv(os.path.join(records, "sweeps.csv"))
        self.assertTrue(text.startswith("# Generated by scripts/sweeps.sh"))
        self.assertIn("right-half-plane pair", text)
        self.assertIn("Not run: model/gmc_biquad.sv is missing", text)
        self.assertIn("model: model/gmc_biquad.sv is missing", problems)
        self.assertTrue(any("twotone" in problem and "not run" in problem for problem in problems))
        ftrim_rows = [row for row in rows if row["sweep"] == "ftrim"]
        offset_rows = [row for row in rows if row["sweep"] == "offset"]
        self.assertEqual(len(ftrim_rows), 16)
        self.assertEqual(len(offset_rows), 11)
        chosen = [row for row in offset_rows if row["offset"] == -3][0]
        self.assertAlmostEqual(chosen["fc_mhz"], 10 + 39 / 4)
        edge = [row for row in offset_rows if row["offset"] == 6][0]
        self.assertIsNone(edge["q"])
        self.assertIn("right-half-plane", edge["status"])

    def test_garbled_csv_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = ",".join(sweep_records.CSV_COLUMNS)
            path = write(folder, "sweeps.csv", f"# Generated\n{columns}\nftrim,extracted,tt,3,0,-3,,x,,,,,ok\n")
            with self.assertRaises(RecordError):
                sweep_records.read_csv(path)
            write(folder, "sweeps.csv", "# Generated\nsweep,source\nftrim,extracted\n")
            with self.assertRaises(RecordError):
                sweep_records.read_csv(path)

    def test_missing_csv_fails(self):
        with self.assertRaises(RecordError):
            sweep_records.read_csv("/nonexistent/sweeps.csv")

    def test_nan_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            columns = ",".join(sweep_records.CSV_COLUMNS)
            path = write(folder, "sweeps.csv", f"{columns}\nftrim,extracted,tt,3,0,-3,,{math.nan},,,,,ok\n")
            with self.assertRaises(RecordError):
                sweep_records.read_csv(path)


if __name__ == "__main__":
    unittest.main()
