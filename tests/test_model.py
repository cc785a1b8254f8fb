import cmath
import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402
import model  # noqa: E402

SMOKE = os.path.join(HERE, "cases", "gmc_biquad_params_smoke.svh")
MODEL = os.path.join(ROOT, "model", "gmc_biquad.sv")
BENCH = os.path.join(ROOT, "bench", "model_tb.sv")


def biquad(frequency, gm, c, ratio_q):
    """Transfer of the smoke parameters' loop with no residual conductance."""
    s = 2j * math.pi * frequency * c
    return gm * gm / (s * s + s * ratio_q * gm + gm * gm)


class Records(unittest.TestCase):
    def test_pairs(self):
        text = "noise here\nrails vdd_f 1.24 vdd_q 1.2057 vcm 6.45E-01\n"
        self.assertEqual(model.record(text, "rails", ["vdd_f", "vcm"]),
                         {"vdd_f": 1.24, "vdd_q": 1.2057, "vcm": 0.645})

    def test_garbled(self):
        for text in ("rails vdd_f 1.24 vdd_q\n", "rails vdd_f nan\n", "rails vdd_f 1.2x\n",
                     "rails vdd_f 1\nrails vdd_f 2\n", "cutoff fc_hz 2e7\n"):
            with self.assertRaises(measure.MeasureError, msg=text):
                model.record(text, "rails", ["vdd_f"])


class Fits(unittest.TestCase):
    voltage = [k * 0.005 for k in range(-40, 41)]

    def test_transconductance_both_signs(self):
        for gm, a3 in ((600e-6, 0.4), (600e-6, -0.6), (350e-6, 0.0)):
            current = [2e-6 + 3e-6 * v * v + gm * (v - a3 * v ** 3) for v in self.voltage]
            fitted_gm, fitted_a3 = model.transconductance(self.voltage, current)
            self.assertAlmostEqual(fitted_gm / gm, 1.0, places=9)
            self.assertAlmostEqual(fitted_a3, a3, places=6)

    def test_conductance_sign(self):
        for g in (17e-6, -5e-6):
            current = [-g * v + 1e-5 * v ** 3 for v in self.voltage]
            self.assertAlmostEqual(model.conductance(self.voltage, current), g, places=12)

    def test_too_few_points(self):
        with self.assertRaises(measure.MeasureError):
            model.transconductance([0.0, 0.1, 0.2], [0.0, 1e-5, 2e-5])

    def test_no_span(self):
        with self.assertRaises(measure.MeasureError):
            model.transconductance([0.1] * 20, [1e-5] * 20)

    def test_width_ratios(self):
        ratio_in, ratio_q = model.width_ratios(os.path.join(ROOT, "ip", "gmc_core.spice"))
        self.assertAlmostEqual(ratio_in, 1.0, places=6)
        self.assertAlmostEqual(ratio_q, 1.475, places=6)

    def write_core(self, folder, text):
        path = os.path.join(folder, "core.spice")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_width_ratios_of_other_cells(self):
        text = (".subckt gmc_nauta_unit a b\nxbal_p_n a b vss vss nfet w=6 l=0.7\n.ends\n"
                ".subckt wide_in a b\nxbal_p_n a b vss vss nfet w=9 l=0.7\n.ends\n"
                ".subckt narrow_q a b\nxbal_p_n a b vss vss nfet w=3 l=0.7\n.ends\n"
                ".subckt gmc_core a b\nxgm_in a b wide_in\nxgm_q b a narrow_q\n.ends\n")
        with tempfile.TemporaryDirectory() as folder:
            ratio_in, ratio_q = model.width_ratios(self.write_core(folder, text))
        self.assertAlmostEqual(ratio_in, 1.5, places=9)
        self.assertAlmostEqual(ratio_q, 0.5, places=9)

    def test_width_ratios_missing_cell(self):
        text = (".subckt gmc_nauta_unit a b\nxbal_p_n a b vss vss nfet w=6 l=0.7\n.ends\n"
                ".subckt gmc_core a b\nxgm_in a b gmc_nauta_unit\nxgm_q b a gmc_nauta_q\n.ends\n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                model.width_ratios(self.write_core(folder, text))

    def test_width_ratios_missing_instance(self):
        text = (".subckt gmc_nauta_unit a b\nxbal_p_n a b vss vss nfet w=6 l=0.7\n.ends\n"
                ".subckt gmc_core a b\nxgm_in a b gmc_nauta_unit\n.ends\n")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(measure.MeasureError):
                model.width_ratios(self.write_core(folder, text))


class Settling(unittest.TestCase):
    step = 0.1e-9

    def rail(self, tau, level=1.2, edge=100e-9, stop=2e-6):
        times = [k * self.step for k in range(int(stop / self.step) + 1)]
        values = [level * (1 - math.exp(-(t - edge) / tau)) if t > edge else 0.0 for t in times]
        return times, values

    def test_exponential(self):
        times, values = self.rail(80e-9)
        span = model.settling_into(times, values, 100e-9, 0.01, 1.2)
        self.assertAlmostEqual(span, 80e-9 * math.log(1.2 / 0.01), delta=0.2e-9)
        self.assertAlmostEqual(model.lag_constant(span, 1.2, 0.01), 80e-9, delta=0.2e-9)

    def test_never_settles(self):
        times, values = self.rail(2e-6)
        with self.assertRaises(measure.MeasureError):
            model.settling_into(times, values, 100e-9, 0.01, 1.2)

    def test_inside_the_band(self):
        self.assertEqual(model.lag_constant(0.0, 0.5e-3, 1e-3), 0.0)
        self.assertEqual(model.lag_constant(20e-9, 0.5e-3, 1e-3), 0.0)
        with self.assertRaises(measure.MeasureError):
            model.lag_constant(20e-9, 0.1, -1e-3)

    def ripple(self, first, tau=30e-9, stop=2.2e-6):
        # a kick at 1 us that decays over a steady 1 MHz ripple
        times = [k * self.step for k in range(int(stop / self.step) + 1)]
        values = [7e-3 + 0.8e-3 * math.sin(2 * math.pi * 1e6 * t)
                  + (first * math.exp(-(t - 1e-6) / tau) if t >= 1e-6 else 0.0) for t in times]
        return times, values

    def test_periodic_settling(self):
        for first in (12e-3, -12e-3):
            times, values = self.ripple(first)
            span, jump = model.periodic_settling(times, values, 1e-6, 1e-6, 1e-3)
            self.assertAlmostEqual(span, 30e-9 * math.log(12), delta=0.3e-9)
            self.assertAlmostEqual(jump, first, delta=1e-6)

    def test_periodic_larger_kick_in_both_orders(self):
        times = [k * self.step for k in range(int(2.2e-6 / self.step) + 1)]
        for first, second in ((4e-3, -7e-3), (-7e-3, 4e-3)):
            values = [first if abs(t - 1.02e-6) < 1e-12 else second if abs(t - 1.05e-6) < 1e-12 else 0.0
                      for t in times]
            _, jump = model.periodic_settling(times, values, 1e-6, 1e-6, 1e-3)
            self.assertAlmostEqual(jump, -7e-3, places=12)

    def test_periodic_never_settles(self):
        times, values = self.ripple(12e-3, tau=2e-6)
        with self.assertRaises(measure.MeasureError):
            model.periodic_settling(times, values, 1e-6, 1e-6, 1e-3)

    def test_periodic_run_too_short(self):
        times, values = self.ripple(12e-3, stop=1.5e-6)
        with self.assertRaises(measure.MeasureError):
            model.periodic_settling(times, values, 1e-6, 1e-6, 1e-3)


class Cutoff(unittest.TestCase):
    def butterworth(self, frequencies, corner):
        return [-10 * math.log10(1 + (f / corner) ** 4) for f in frequencies]

    def test_known_corner(self):
        frequencies = [14e6 + k * 0.25e6 for k in range(49)]
        gains = self.butterworth(frequencies, 20e6)
        self.assertAlmostEqual(model.cutoff(frequencies, gains, 0.0) / 20e6, 1.0, delta=2e-4)

    def test_reference_shifts_the_level(self):
        frequencies = [14e6 + k * 0.25e6 for k in range(49)]
        gains = [g - 6.0 for g in self.butterworth(frequencies, 18e6)]
        self.assertAlmostEqual(model.cutoff(frequencies, gains, -6.0) / 18e6, 1.0, delta=2e-4)

    def test_never_falls(self):
        frequencies = [14e6 + k * 0.25e6 for k in range(10)]
        with self.assertRaises(measure.MeasureError):
            model.cutoff(frequencies, self.butterworth(frequencies, 40e6), 0.0)

    def test_already_below(self):
        frequencies = [24e6 + k * 0.25e6 for k in range(10)]
        with self.assertRaises(measure.MeasureError):
            model.cutoff(frequencies, self.butterworth(frequencies, 20e6), 0.0)

    def test_frequencies_must_rise(self):
        with self.assertRaises(measure.MeasureError):
            model.cutoff([20e6, 19e6, 21e6], [0.0, -1.0, -5.0], 0.0)


class Intercept(unittest.TestCase):
    def test_two_db_per_db(self):
        levels = [-20.0 + 3 * k for k in range(6)]
        im3 = [-50.0 + 2 * (level + 20.0) for level in levels]
        self.assertAlmostEqual(model.level_at(levels, im3, -32.0), -11.0, places=9)

    def test_not_reached(self):
        with self.assertRaises(measure.MeasureError):
            model.level_at([-20.0, -17.0], [-50.0, -44.0], -32.0)

    def test_reached_at_the_start(self):
        with self.assertRaises(measure.MeasureError):
            model.level_at([-20.0, -17.0], [-30.0, -24.0], -32.0)


class Noise(unittest.TestCase):
    def test_sine(self):
        size, step = 4096, 1e-9
        times = [k * step for k in range(size)]
        frequency = 200 / (size * step)
        values = [0.01 * math.sin(2 * math.pi * frequency * t) + 0.3 for t in times]
        self.assertAlmostEqual(model.band_rms(times, values, 1e6, 100e6), 0.01 / math.sqrt(2), delta=1e-6)
        self.assertLess(model.band_rms(times, values, 1e6, 40e6), 1e-4)

    def test_white_noise(self):
        size, step, sigma = 16384, 1e-9, 1e-3
        generator = random.Random(7)
        times = [k * step for k in range(size)]
        values = [generator.gauss(0.0, sigma) for _ in range(size)]
        expected = sigma * math.sqrt((40e6 - 1e5) / (0.5 / step))
        self.assertAlmostEqual(model.band_rms(times, values, 1e5, 40e6) / expected, 1.0, delta=0.05)

    def test_fft_against_direct_sum(self):
        values = [math.cos(0.3 * k) + 0.5 * math.sin(1.1 * k * k) for k in range(16)]
        fast = model.fft(values)
        for m in range(16):
            slow = sum(v * cmath.exp(-2j * math.pi * m * k / 16) for k, v in enumerate(values))
            self.assertAlmostEqual(abs(fast[m] - slow), 0.0, places=9)

    def test_garbled_records(self):
        times = [k * 1e-9 for k in range(1000)]
        with self.assertRaises(measure.MeasureError):
            model.band_rms(times, [0.0] * 1000, 1e5, 40e6)
        times = [k * 1e-9 for k in range(1024)]
        times[500] += 0.3e-9
        with self.assertRaises(measure.MeasureError):
            model.band_rms(times, [0.0] * 1024, 1e5, 40e6)
        with self.assertRaises(measure.MeasureError):
            model.band_rms([k * 1e-9 for k in range(1024)], [0.0] * 1024, 1e5, 900e6)


class Bench(unittest.TestCase):
    def test_no_environment(self):
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "model.py")],
                                capture_output=True, text=True, env=environment, cwd=ROOT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)


class Record(unittest.TestCase):
    def corner(self, out, corner, figures=None, log=None):
        folder = os.path.join(out, "spec", "model", corner)
        os.makedirs(folder)
        if figures is not None:
            with open(os.path.join(folder, "figures.txt"), "w") as handle:
                handle.writelines(f"{name} = {value}\n" for name, value in figures.items())
            with open(os.path.join(folder, "gmc_biquad_params.svh"), "w") as handle:
                handle.write(f"// {corner}\n")
        if log is not None:
            with open(os.path.join(folder, "command.log"), "w") as handle:
                handle.write(log)

    def test_failed_corner_is_recorded(self):
        with tempfile.TemporaryDirectory() as out:
            self.corner(out, "tt", {"fc_tr_mhz": 20.06, "fc_mod_mhz": 20.1, "fc_error_pct": 0.2})
            self.corner(out, "ss_cold", log="trim probe\nmodel.py: ngspice exit status 1 on model_macro.sp\n")
            record = os.path.join(out, "model.txt")
            parameters = os.path.join(out, "params")
            with self.assertRaises(measure.MeasureError):
                model.write_record(out, record, parameters)
            with open(record) as handle:
                text = handle.read()
            self.assertIn("| Cutoff error, limit 2 % (%) | 0.20 |  |  |", text)
            self.assertIn("The run at ss_cold failed: model.py: ngspice exit status 1", text)
            self.assertIn("The run at ff_hot failed: not run", text)
            self.assertEqual(os.listdir(parameters), ["tt.svh"])

    def test_rail_table(self):
        rails = [0.8 + code * 0.01 for code in range(64)]
        values = dict(ftrim=30, qtrim=28, vref=0.6, vdd_f=1.1, vdd_q=1.08, vcm=0.6, vcm_slope=0.5,
                      cm_offset=0.0, cm_kick=0.0, gm=5e-4, gm_slope=3.0, a3=0.0, gr=0.0, gr_slope_f=0.0,
                      gr_slope_q=0.0, ratio_in=1.05, ratio_q=1.33, cells_a=3.38, c_a=5e-12, c_b=5e-12,
                      c_ab=0.0, c_ba=0.0, c_in=0.0, noise_density=1e-23, noise_seed=1, tau_bias_ns=8.0,
                      tau_rail_f_ns=70.0, tau_rail_q_ns=60.0, tau_cm_ns=3.0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "p.svh")
            text = model.parameter_file("check", values, rails, [r + 0.001 for r in rails])
            with open(path, "w") as handle:
                handle.write(text)
            rail_f, rail_q = model.rail_table(path)
            self.assertAlmostEqual(rail_f[63], 1.43, places=9)
            self.assertAlmostEqual(rail_q[0], 0.801, places=9)
            with open(path, "w") as handle:
                handle.write(text.replace("      17: return", "      71: return"))
            with self.assertRaises(measure.MeasureError):
                model.rail_table(path)

    def test_garbled_figures(self):
        with tempfile.TemporaryDirectory() as out:
            path = os.path.join(out, "figures.txt")
            with open(path, "w") as handle:
                handle.write("fc_tr_mhz = 20.1\nfc_mod_mhz 20.2\n")
            with self.assertRaises(measure.MeasureError):
                model.read_figures(path)


class Smoke(unittest.TestCase):
    """The model with hand-picked parameters in Verilator and Icarus."""

    @classmethod
    def setUpClass(cls):
        for tool in ("verilator", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not installed")
        cls.folder = tempfile.mkdtemp()
        cls.binary = model.build_model(cls.folder, SMOKE)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder, ignore_errors=True)

    def test_cutoff_and_gain(self):
        gm, c, ratio_q = 5.856e-4, 4.66e-12, 4 / 3
        fc, gain = model.model_cutoff(self.binary, self.folder, 21e6)
        self.assertAlmostEqual(gain, 20 * math.log10(abs(biquad(1e6, gm, c, ratio_q))), delta=0.005)
        low, high = 15e6, 30e6
        for _ in range(100):
            middle = 0.5 * (low + high)
            if abs(biquad(middle, gm, c, ratio_q)) ** 2 > 0.5 * abs(biquad(1e6, gm, c, ratio_q)) ** 2:
                low = middle
            else:
                high = middle
        self.assertAlmostEqual(fc / low, 1.0, delta=0.002)

    def test_output_noise(self):
        # one-sided densities of the smoke parameters, 1e-23 A^2/Hz a unit cell
        gm, c, ratio_q, density = 5.856e-4, 4.66e-12, 4 / 3, 1e-23
        expected = 0.0
        steps = 20000
        for k in range(steps):
            f = 1e5 * (400 ** ((k + 0.5) / steps))
            width = 1e5 * (400 ** ((k + 1) / steps) - 400 ** (k / steps))
            s = 2j * math.pi * f * c
            loss = s + ratio_q * gm
            denominator = abs(s * s + s * ratio_q * gm + gm * gm) ** 2
            expected += (gm * gm * (2 + ratio_q) * density + abs(loss) ** 2 * density) / denominator * width
        stop_ns = model.MODEL_SETTLE_NS + model.NOISE_SAMPLES - 1
        table = model.run_model(self.binary, self.folder, "noise", [], stop_ns, model.MODEL_SETTLE_NS, noise=True)
        measured = model.band_rms(table["time"], table["vout"], *model.NOISE_BAND)
        self.assertAlmostEqual(measured / math.sqrt(expected), 1.0, delta=0.08)

    def test_wake_up_follows_its_own_enables(self):
        # vcm follows vdd_f at half its slope, so 10 mV on the rail is 5 mV on vcm
        path = os.path.join(self.folder, "wake.dat")
        arguments = [self.binary, "+bias_ns=10", "+ldo_ns=200", "+release_ns=1200", "+stop_ns=1500",
                     "+every=1", f"+out={path}", "+gmc_no_noise"]
        subprocess.run(arguments, cwd=self.folder, check=True, capture_output=True)
        table = measure.read_table(path, ["time", "cm", "vcm"])
        times, vcm, cm = table["time"], table["vcm"], table["cm"]
        final = vcm[-1]
        self.assertAlmostEqual(final, 0.62, places=4)
        span = model.settling_into(times, vcm, 200e-9, 5e-3, final)
        self.assertAlmostEqual(span, 100e-9 * math.log(1.2 / 0.01), delta=3e-9)
        before = [c - v for t, c, v in zip(times, cm, vcm) if t < 1.2e-6]
        self.assertLess(max(abs(d) for d in before), 1e-12)
        after = {round(t * 1e10): c - v for t, c, v in zip(times, cm, vcm) if t > 1.2e-6}
        self.assertAlmostEqual(after[12001], 0.02, places=9)
        self.assertAlmostEqual(after[12051], 0.002 + 0.018 * math.exp(-1), places=4)

    def test_both_simulators_agree(self):
        tones = os.path.join(self.folder, "agree.tones")
        with open(tones, "w") as handle:
            handle.write("4e6 0.3 0\n5e6 0.3 1\n")
        common = ["+stop_ns=400", "+start_ns=300", f"+tones={tones}", "+ldo_ns=5", "+release_ns=250"]
        verilator_out = os.path.join(self.folder, "agree_verilator.dat")
        subprocess.run([self.binary, *common, f"+out={verilator_out}"], cwd=self.folder, check=True,
                       capture_output=True)
        compiled = os.path.join(self.folder, "agree.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", compiled, SMOKE, MODEL, BENCH], check=True,
                       capture_output=True)
        icarus_out = os.path.join(self.folder, "agree_icarus.dat")
        subprocess.run(["vvp", "-n", compiled, *common, f"+out={icarus_out}"], cwd=self.folder, check=True,
                       capture_output=True)
        first = measure.read_table(verilator_out, ["time", "vout", "cm"])
        second = measure.read_table(icarus_out, ["time", "vout", "cm"])
        self.assertEqual(len(first["time"]), len(second["time"]))
        self.assertGreater(max(abs(v) for v in first["vout"]), 0.02)
        for name in ("vout", "cm"):
            for a, b in zip(first[name], second[name]):
                self.assertAlmostEqual(a, b, delta=1e-9)

    def test_generated_parameters_with_transfer_capacitance(self):
        # the exact response of the node equations with every transfer term
        gm, gr, c_a, c_b, c_ab, c_ba, c_in = 5.8e-4, 2e-5, 5.0e-12, 4.9e-12, 38e-15, -18e-15, -20e-15
        ratio_in, ratio_q, cells_a = 1.06, 1.35, 3.4
        values = dict(ftrim=30, qtrim=28, vref=0.6, vdd_f=1.2, vdd_q=1.18, vcm=0.62, vcm_slope=0.5,
                      cm_offset=0.0, cm_kick=0.0, gm=gm, gm_slope=3.0, a3=0.0, gr=gr,
                      gr_slope_f=0.0, gr_slope_q=0.0, ratio_in=ratio_in, ratio_q=ratio_q, cells_a=cells_a,
                      c_a=c_a, c_b=c_b, c_ab=c_ab, c_ba=c_ba, c_in=c_in, noise_density=1e-23, noise_seed=3,
                      tau_bias_ns=8.0, tau_rail_f_ns=100.0, tau_rail_q_ns=90.0, tau_cm_ns=0.0)
        rails = [0.8 + code * 0.71 / 63 for code in range(64)]
        folder = os.path.join(self.folder, "generated")
        os.makedirs(folder)
        path = os.path.join(folder, "generated.svh")
        with open(path, "w") as handle:
            handle.write(model.parameter_file("check", values, rails, rails))

        def response(f):
            s = 2j * math.pi * f
            a11, a12 = s * c_a + ratio_q * gm + cells_a * gr, gm - s * c_ab
            a21, a22 = -(gm + s * c_ba), s * c_b + gr
            source = ratio_in * gm + s * c_in
            return -a21 * source / (a11 * a22 - a12 * a21)

        low, high = 10e6, 40e6
        reference = abs(response(1e6))
        for _ in range(100):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if abs(response(middle)) > reference / math.sqrt(2) else (low, middle)
        binary = model.build_model(folder, path)
        fc, gain = model.model_cutoff(binary, folder, 20e6)
        self.assertAlmostEqual(fc / low, 1.0, delta=5e-4)
        self.assertAlmostEqual(gain, 20 * math.log10(reference), delta=0.005)
        compiled = os.path.join(folder, "generated.vvp")
        result = subprocess.run(["iverilog", "-g2012", "-o", compiled, path, MODEL, BENCH],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)

if __name__ == "__main__":
    unittest.main()
