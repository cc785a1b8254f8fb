import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402

SCRIPT = os.path.join(ROOT, "bench", "measure.py")
CASES = os.path.join(HERE, "cases")


def write_table(folder, name, header, rows):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run_script(*arguments, folder=None):
    environment = dict(os.environ)
    if folder:
        environment["SIGNOFF_DIR"] = folder
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)


def two_tone(amplitudes, step=0.1e-9, stop=1.2e-6):
    times = [index * step for index in range(int(round(stop / step)) + 1)]
    values = [sum(a * math.cos(2 * math.pi * f * t + 0.3 * f / 1e6) for f, a in amplitudes.items()) for t in times]
    return times, values


class TwoTone(unittest.TestCase):
    def test_known_products(self):
        times, values = two_tone({4e6: 0.1, 5e6: 0.1, 3e6: 1e-3, 6e6: 0.5e-3})
        result = measure.im3(times, values, 4e6, 5e6, 0.2e-6, 1.2e-6)
        self.assertAlmostEqual(result["im3_dbc"], -40.0, places=2)
        self.assertAlmostEqual(result["im3_high_dbc"], -46.02, places=2)
        self.assertAlmostEqual(result["tone_low_mv"], 100.0, places=2)

    def test_worst_product_in_both_orders(self):
        for low, high in ((1e-3, 0.2e-3), (0.2e-3, 1e-3)):
            times, values = two_tone({4e6: 0.1, 5e6: 0.1, 3e6: low, 6e6: high})
            result = measure.im3(times, values, 4e6, 5e6, 0.2e-6, 1.2e-6)
            self.assertAlmostEqual(result["im3_dbc"], -40.0, places=2)

    def test_smaller_tone_in_both_orders(self):
        for first, second in ((0.1, 0.05), (0.05, 0.1)):
            times, values = two_tone({4e6: first, 5e6: second, 3e6: 0.5e-3})
            result = measure.im3(times, values, 4e6, 5e6, 0.2e-6, 1.2e-6)
            self.assertAlmostEqual(result["im3_dbc"], -40.0, places=2)

    def test_window_must_fit_the_data(self):
        times, values = two_tone({4e6: 0.1}, stop=0.5e-6)
        with self.assertRaises(measure.MeasureError):
            measure.im3(times, values, 4e6, 5e6, 0.2e-6, 1.2e-6)


class WakeUp(unittest.TestCase):
    def table(self, ready_at=1.6e-6, settle=0.0):
        step, frequency = 0.5e-9, 5e6
        rows = []
        for index in range(int(3.0e-6 / step) + 1):
            t = index * step
            pd = 1.8 if t < 0.1e-6 else 0.0
            ready = 1.8 if t >= ready_at else 0.0
            amplitude = 0.1 * (1 + settle * math.exp(-(t - ready_at) / 0.3e-6)) if t >= ready_at else 0.0
            offset = 5e-3 * math.exp(-(t - ready_at) / 0.2e-6) if t >= ready_at else 0.0
            wave = amplitude * math.sin(2 * math.pi * frequency * t)
            rows.append((t, pd, ready, 0.6 + offset + wave / 2, 0.6 + offset - wave / 2))
        header = ["time", "pd", "ready", "outp", "outn"]
        return {name: [row[i] for row in rows] for i, name in enumerate(header)}

    def test_ready_time(self):
        result = measure.wakeup(self.table(), 5e6, 1.8)
        self.assertAlmostEqual(result["t_ready_us"], 1.5, places=3)
        self.assertAlmostEqual(result["amplitude_end_mv"], 100.0, places=1)

    def test_common_mode_error(self):
        result = measure.wakeup(self.table(), 5e6, 1.8)
        expected = 5 * 0.2 / 0.2 * (1 - math.exp(-1))
        self.assertAlmostEqual(result["cm_error_mv"], expected, delta=0.05)

    def test_gain_error(self):
        result = measure.wakeup(self.table(settle=0.5), 5e6, 1.8)
        self.assertGreater(result["gain_error_db"], 2.0)
        self.assertLess(result["gain_error_db"], 3.5)

    def test_no_ready(self):
        with self.assertRaises(measure.MeasureError):
            measure.wakeup(self.table(ready_at=5e-6), 5e6, 1.8)


class Selectivity(unittest.TestCase):
    def test_known_gains(self):
        step = 0.1e-9
        times = [index * step for index in range(int(2.6e-6 / step) + 1)]
        gains = {5e6: 1.0, 20e6: 0.5, 60e6: 0.1}
        vin = [sum(0.05 * math.sin(2 * math.pi * f * t) for f in gains) for t in times]
        vout = [sum(0.05 * g * math.sin(2 * math.pi * f * t - 0.7) for f, g in gains.items()) for t in times]
        result = measure.selectivity(times, vin, vout, 5e6, 20e6, 60e6, 2.2e-6, 2.6e-6)
        self.assertAlmostEqual(result["selectivity_db"], 20.0, places=2)
        self.assertAlmostEqual(result["ratio_20m_db"], -6.02, places=2)
        self.assertAlmostEqual(result["gain_5m_db"], 0.0, places=2)

    def test_missing_input_tone(self):
        step = 0.1e-9
        times = [index * step for index in range(int(2.6e-6 / step) + 1)]
        vin = [0.05 * math.sin(2 * math.pi * 5e6 * t) for t in times]
        with self.assertRaises(measure.MeasureError):
            measure.selectivity(times, vin, vin, 5e6, 20e6, 60e6, 2.2e-6, 2.6e-6)


class Settling(unittest.TestCase):
    def table(self, first, second):
        step = 0.1e-9
        rows = []
        for index in range(int(400e-9 / step) + 1):
            t = index * step
            enable = 1.8 if t >= 10e-9 else 0.0
            since = max(t - 10e-9, 0.0)
            rows.append((t, enable, 10e-6 * (1 - math.exp(-since / first)), 10e-6 * (1 - math.exp(-since / second))))
        header = ["time", "enable", "i_f", "i_q"]
        return {name: [row[i] for row in rows] for i, name in enumerate(header)}

    def test_exponential(self):
        spans = measure.settle(self.table(10e-9, 10e-9), ["i_f", "i_q"], 1.8)
        self.assertAlmostEqual(spans["i_f"], 10e-9 * math.log(100), delta=0.3e-9)

    def test_worst_in_both_orders(self):
        for first, second in ((10e-9, 20e-9), (20e-9, 10e-9)):
            with tempfile.TemporaryDirectory() as folder:
                table = self.table(first, second)
                write_table(folder, "s.dat", list(table), zip(*table.values()))
                result = run_script("settle", "s.dat", "1.8", "i_f", "i_q", folder=folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = dict(line.split(" = ") for line in result.stdout.splitlines())
                self.assertAlmostEqual(float(figures["t_settle_ns"]), 20 * math.log(100), delta=0.3)

    def test_never_settles(self):
        with self.assertRaises(measure.MeasureError):
            measure.settle(self.table(100e-9, 10e-9), ["i_f", "i_q"], 1.8)


def two_pole(frequencies, gain, first, second):
    values = [gain / ((1 + 1j * f / first) * (1 + 1j * f / second)) for f in frequencies]
    return [v.real for v in values], [v.imag for v in values]


class LoopGain(unittest.TestCase):
    frequencies = [10 ** (2 + index / 100) for index in range(701)]

    def expected(self, gain, first, second):
        # solve |T| = 1 by bisection on a log scale, then the phase there
        low, high = 1e2, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            value = gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second))
            low, high = (middle, high) if value > 1 else (low, middle)
        angle = -math.degrees(math.atan(low / first) + math.atan(low / second))
        return 180 + angle, low

    def test_two_poles(self):
        real, imaginary = two_pole(self.frequencies, 1000, 3e3, 5e6)
        margin, unity = measure.phase_margin(self.frequencies, real, imaginary)
        expected_margin, expected_unity = self.expected(1000, 3e3, 5e6)
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)
        self.assertAlmostEqual(unity / expected_unity, 1.0, delta=0.01)

    def test_inverted_loop_is_refused(self):
        real, imaginary = two_pole(self.frequencies, -1000, 3e3, 5e6)
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.frequencies, real, imaginary)

    def test_worst_of_two_files_in_both_orders(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, second in (("f_light", 2e6), ("f_heavy", 20e6), ("q_light", 20e6), ("q_heavy", 3e6)):
                real, imaginary = two_pole(self.frequencies, 1000, 3e3, second)
                write_table(folder, f"{name}.dat", ["frequency", "re", "im"], zip(self.frequencies, real, imaginary))
            f_worst, _ = self.expected(1000, 3e3, 2e6)
            q_worst, _ = self.expected(1000, 3e3, 3e6)
            for order in (("f_light.dat", "f_heavy.dat", "q_light.dat", "q_heavy.dat"),
                          ("f_heavy.dat", "f_light.dat", "q_heavy.dat", "q_light.dat")):
                result = run_script("pm", *order, folder=folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                figures = dict(line.split(" = ") for line in result.stdout.splitlines())
                self.assertAlmostEqual(float(figures["f_pm_deg"]), f_worst, delta=0.3)
                self.assertAlmostEqual(float(figures["q_pm_deg"]), q_worst, delta=0.3)

    def test_file_name_without_rail(self):
        with tempfile.TemporaryDirectory() as folder:
            real, imaginary = two_pole(self.frequencies, 1000, 3e3, 5e6)
            write_table(folder, "loop.dat", ["frequency", "re", "im"], zip(self.frequencies, real, imaginary))
            self.assertEqual(run_script("pm", "loop.dat", folder=folder).returncode, 1)


class Dropout(unittest.TestCase):
    def test_known_dropout(self):
        supply = [1.89 - index * 0.001 for index in range(500)]
        output = [min(1.51, s - 0.1) for s in supply]
        result = measure.dropout(supply, output)
        self.assertAlmostEqual(result["dropout_mv"], 100.0, delta=0.5)
        self.assertAlmostEqual(result["setpoint_v"], 1.51, places=6)

    def test_order_of_sweep_does_not_matter(self):
        supply = [1.4 + index * 0.001 for index in range(490)]
        output = [min(1.51, s - 0.15) for s in supply]
        self.assertAlmostEqual(measure.dropout(supply, output)["dropout_mv"], 150.0, delta=0.5)

    def test_two_rails_from_one_file(self):
        with tempfile.TemporaryDirectory() as folder:
            supply = [1.89 - index * 0.002 for index in range(250)]
            rows = [(s, min(1.51, s - 0.1), min(1.51, s - 0.18)) for s in supply]
            write_table(folder, "d.dat", ["vdd", "f", "q"], rows)
            result = run_script("dropout", "d.dat", "f", "q", folder=folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["f_dropout_mv"]), 100.0, delta=1.0)
            self.assertAlmostEqual(float(figures["q_dropout_mv"]), 180.0, delta=1.0)

    def test_no_drop_in_range(self):
        supply = [1.89 - index * 0.001 for index in range(100)]
        with self.assertRaises(measure.MeasureError):
            measure.dropout(supply, [1.51] * len(supply))


def master_waves(frequency=19.92e6, amplitude=30e-3, rate=0.0, rise=8e-9, fall=6e-9, stop=1.9e-6, step=0.1e-9,
                 release=0.1e-6):
    """Quadrature node voltages and the logic outputs of ideal comparators with the given delays."""
    columns = {name: [] for name in ("time", "va", "vb", "mclk_a", "mclk_b", "ia_vdd", "ia_f", "ia_q",
                                     "drop_f", "drop_q")}
    omega = 2 * math.pi * frequency
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        envelope = amplitude * math.exp(rate * (t - release))
        on = t >= release
        columns["time"].append(t)
        columns["va"].append(envelope * math.cos(omega * t) if on else 0.0)
        columns["vb"].append(envelope * math.sin(omega * t) if on else 0.0)
        for name, phase in (("mclk_a", 0.0), ("mclk_b", -math.pi / 2)):
            # high from each rising crossing plus the rise delay to the falling crossing plus the fall delay
            cycle = (omega * t + phase + math.pi / 2) / (2 * math.pi)
            since_rise = (cycle - math.floor(cycle)) / frequency
            high = rise <= since_rise < 0.5 / frequency + fall
            if since_rise < rise and since_rise + 1 / frequency < 0.5 / frequency + fall:
                high = True
            columns[name].append(1.8 if on and high else 0.0)
        columns["ia_vdd"].append(70e-6 if on else 2e-9)
        columns["ia_f"].append(180e-6 if on else 10e-9)
        columns["ia_q"].append(45e-6 if on else 1e-9)
        columns["drop_f"].append(1.5e-3 if on else 0.0)
        columns["drop_q"].append(1.0e-3 if on else 0.0)
    return columns


class MasterCount(unittest.TestCase):
    def test_count_and_frequency(self):
        # 19.92 MHz over 1.28 us is 25.5 periods, 102 edges of the two clocks
        figures = measure.master_count(master_waves(), 0.1e-6)
        self.assertIn(figures["count"], (101, 102, 103))
        self.assertAlmostEqual(figures["f_master_mhz"], 19.92, delta=0.005)
        self.assertAlmostEqual(figures["f_count_mhz"], figures["count"] * 50 / 256, places=6)

    def test_half_frequency(self):
        figures = measure.master_count(master_waves(frequency=9.96e6), 0.1e-6)
        self.assertIn(figures["count"], (50, 51, 52))
        self.assertAlmostEqual(figures["f_master_mhz"], 9.96, delta=0.005)

    def test_swing_and_supply(self):
        figures = measure.master_count(master_waves(amplitude=25e-3), 0.1e-6)
        self.assertAlmostEqual(figures["swing_min_mv"], 25.0, delta=0.1)
        self.assertAlmostEqual(figures["swing_max_mv"], 25.0, delta=0.1)
        self.assertAlmostEqual(figures["i_f_on_ua"], 180.0, places=3)
        self.assertAlmostEqual(figures["i_off_na"], 13.0, places=3)
        self.assertAlmostEqual(figures["drop_f_mv"], 1.5, places=6)

    def test_delays_in_both_orders(self):
        for rise, fall in ((8e-9, 5e-9), (5e-9, 8e-9)):
            figures = measure.master_count(master_waves(rise=rise, fall=fall), 0.1e-6)
            for node in "ab":
                self.assertAlmostEqual(figures[f"delay_{node}_rise_ns"], 1e9 * rise, delta=0.15)
                self.assertAlmostEqual(figures[f"delay_{node}_fall_ns"], 1e9 * fall, delta=0.15)
            self.assertAlmostEqual(figures["delay_spread_ns"], 3.0, delta=0.3)

    def test_window_beyond_the_run(self):
        with self.assertRaises(measure.MeasureError):
            measure.master_count(master_waves(stop=1.5e-6), 0.1e-6)

    def test_no_clock(self):
        waves = master_waves()
        waves["mclk_b"] = [0.0] * len(waves["time"])
        with self.assertRaises(measure.MeasureError):
            measure.master_count(waves, 0.1e-6)


def master_probe(offset, residual, fired, frequency=20e6):
    """A released master whose envelope follows g_r/Gm = residual, as a threshold probe writes it."""
    rate = -residual * 2 * math.pi * frequency
    waves = master_waves(frequency=frequency, amplitude=15e-3, rate=rate, stop=1.2e-6)
    return {"time": waves["time"], "va": waves["va"],
            "offset_column": [float(offset)] * len(waves["time"]),
            "fired_column": [1.0 if fired else 0.0] * len(waves["time"])}


class MasterEnvelope(unittest.TestCase):
    def test_growth_and_decay(self):
        for rate in (2e6, -3e6):
            waves = master_waves(amplitude=10e-3, rate=rate, stop=1.2e-6)
            found = measure.envelope_rate(waves["time"], waves["va"], 0.2e-6, 1.2e-6, 0.2e-3, 60e-3)
            self.assertAlmostEqual(found / rate, 1.0, delta=0.02)

    def test_residual_per_code(self):
        tables = [master_probe(-3, 0.03, False), master_probe(-2, 0.01, False), master_probe(-1, -0.01, True)]
        residuals, rates, step = measure.master_probes(tables, -1, 0.1e-6, 1.2e-6)
        self.assertAlmostEqual(residuals[-3], 0.03, delta=0.001)
        self.assertAlmostEqual(rates[-3] / (-0.03 * 2 * math.pi * 20e6), 1.0, delta=0.02)
        self.assertAlmostEqual(residuals[-1], -0.01, delta=0.001)
        self.assertAlmostEqual(step, -0.02, delta=0.001)

    def test_fired_flag_against_threshold(self):
        tables = [master_probe(-2, 0.01, True), master_probe(-1, -0.01, True)]
        with self.assertRaises(measure.MeasureError):
            measure.master_probes(tables, -1, 0.1e-6, 1.2e-6)

    def test_code_below_threshold_missing(self):
        with self.assertRaises(measure.MeasureError):
            measure.master_probes([master_probe(-1, -0.01, True)], -1, 0.1e-6, 1.2e-6)


class MasterRun(unittest.TestCase):
    def write(self, folder, lines):
        waves = master_waves(frequency=20.2e6)
        write_table(folder, "count.dat", list(waves), zip(*waves.values()))
        for name, offset, residual, fired in (("p1.dat", -2, 0.012, False), ("p2.dat", -1, -0.01, True)):
            table = master_probe(offset, residual, fired)
            write_table(folder, name, list(table), zip(*table.values()))
        with open(os.path.join(folder, "run.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")

    lines = ["release 1e-07", "supply 1.8", "w0_search 2.0E+07", "probe p1.dat", "probe p2.dat",
             "threshold -1", "count count.dat", "fc_threshold 1.98E+07", "w0_threshold 2.02E+07"]

    def test_ratio(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.lines)
            result = run_script("master", "run.txt", folder=folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            figures = dict(line.split(" = ") for line in result.stdout.splitlines())
            self.assertAlmostEqual(float(figures["ratio"]), 1.0, delta=0.001)
            self.assertAlmostEqual(float(figures["ratio_search"]), 1.01, delta=0.001)
            self.assertAlmostEqual(float(figures["ratio_cutoff"]), 20.2 / 19.8, delta=0.001)
            self.assertAlmostEqual(float(figures["gr_gm_threshold"]), -0.01, delta=0.001)
            self.assertAlmostEqual(float(figures["gr_gm_threshold_m1"]), 0.012, delta=0.001)
            expected = 0.01 * 2 * math.pi * 20e6 / 1e6
            self.assertAlmostEqual(float(figures["rate_threshold_per_us"]), expected, delta=0.02 * expected)

    def test_garbled_line(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.lines[:-1] + ["w0_threshold twenty"])
            result = run_script("master", "run.txt", folder=folder)
            self.assertEqual(result.returncode, 1)
            self.assertIn("not a number", result.stderr)

    def test_missing_key(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.lines[:-1])
            result = run_script("master", "run.txt", folder=folder)
            self.assertEqual(result.returncode, 1)
            self.assertIn("no w0_threshold", result.stderr)

    def test_missing_probe_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write(folder, self.lines + ["probe absent.dat"])
            result = run_script("master", "run.txt", folder=folder)
            self.assertEqual(result.returncode, 1)
            self.assertIn("no such file", result.stderr)


class BadInput(unittest.TestCase):
    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            result = run_script("im3", "absent.dat", "4e6", "5e6", "0.2e-6", "1.2e-6", folder=folder)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no such file", result.stderr)

    def test_garbled_number(self):
        result = run_script("dropout", "garbled_number.dat", "vout", folder=CASES)
        self.assertEqual(result.returncode, 1)
        self.assertIn("not a number", result.stderr)

    def test_missing_column(self):
        result = run_script("dropout", "missing_column.dat", "vout", folder=CASES)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no column", result.stderr)

    def test_short_row(self):
        result = run_script("dropout", "short_row.dat", "vout", folder=CASES)
        self.assertEqual(result.returncode, 1)

    def test_unknown_command(self):
        self.assertEqual(run_script("fft").returncode, 1)

    def test_no_arguments(self):
        self.assertEqual(run_script().returncode, 1)


if __name__ == "__main__":
    unittest.main()
