import math
import os
import re
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402
import tune  # noqa: E402

SUPPLY = 1.8


def release(frequency=20e6, kick=15e-3, rate=0.0, delay=12e-9, released=25e-9, stop=0.8e-6, step=0.2e-9,
            level=None, leg=None, offset=0.0, limit=None, opened=None):
    """A released master as the block runs write it: quadrature nodes whose envelope grows at
    `rate` from `kick` at released + delay, mlevel rising where va passes `level`, the leg
    given as a function of time, and the clamps open from `opened` (2 ns before the kick
    unless given)."""
    if opened is None:
        opened = released + delay - 2e-9
    names = ("time", "va", "vb", "mclk_a", "mclk_b", "mlevel", "leg", "en", "rail_f", "rail_q", "settle")
    table = {name: [] for name in names}
    omega = 2 * math.pi * frequency
    high = False
    for index in range(int(round(stop / step)) + 1):
        t = index * step
        since = t - released - delay
        envelope = kick * math.exp(rate * since) if since >= 0 else 0.0
        if limit:
            envelope = min(envelope, limit)
        va = offset + envelope * math.cos(omega * since) if since >= 0 else 0.0
        vb = envelope * math.sin(omega * since) if since >= 0 else 0.0
        high = high or (level is not None and va > level)
        table["time"].append(t)
        table["va"].append(va)
        table["vb"].append(vb)
        table["mclk_a"].append(SUPPLY if va > 0 else 0.0)
        table["mclk_b"].append(SUPPLY if vb > 0 else 0.0)
        table["mlevel"].append(SUPPLY if high and va > level else 0.0)
        table["leg"].append(SUPPLY if leg and leg(t) else 0.0)
        table["en"].append(SUPPLY if t >= released else 0.0)
        table["rail_f"].append(1.2)
        table["rail_q"].append(1.17)
        table["settle"].append(SUPPLY if released <= t < opened else 0.0)
    return table


class Envelope(unittest.TestCase):
    def test_growth_and_decay(self):
        for rate in (1.5e6, -2.5e6):
            table = release(rate=rate)
            found, at_start, scatter = tune.envelope_fit(table["time"], table["va"], 0.3e-6, 0.6e-6, 0.2e-3, 0.1)
            self.assertAlmostEqual(found / rate, 1.0, delta=0.01)
            expected = math.log(15e-3) + rate * (0.3e-6 - 37e-9)
            self.assertAlmostEqual(at_start, expected, delta=0.01)
            self.assertLess(scatter, 1e-3)

    def test_residual_sign_and_size(self):
        # a growth of 2 pi f 0.01 is a residual of -0.01 Gm, a decay the opposite
        self.assertAlmostEqual(tune.residual(2 * math.pi * 20e6 * 0.01, 20e6), -0.01, places=12)
        self.assertAlmostEqual(tune.residual(-2 * math.pi * 10e6 * 0.02, 10e6), 0.02, places=12)
        with self.assertRaises(measure.MeasureError):
            tune.residual(1e6, 0.0)

    def test_offset_on_the_node(self):
        # 0.6 mV of offset alternates the single peaks by 8 % at the end of the decay
        table = release(rate=-2.5e6, offset=0.6e-3)
        rate, _, scatter = tune.envelope_fit(table["time"], table["va"], 0.3e-6, 0.6e-6, 0.2e-3, 0.1)
        self.assertAlmostEqual(rate / -2.5e6, 1.0, delta=0.02)
        self.assertLess(scatter, 0.005)

    def test_pairs(self):
        self.assertEqual(tune.paired([(0.0, 11.0), (1.0, 9.0), (2.0, 10.0)]), [(0.5, 10.0), (1.5, 9.5)])
        self.assertEqual(tune.paired([(0.0, 11.0)]), [])

    def test_too_few_peaks(self):
        table = release(rate=-2e6)
        with self.assertRaises(measure.MeasureError):
            tune.envelope_fit(table["time"], table["va"], 0.3e-6, 0.33e-6, 0.2e-3, 0.1)

    def test_common_rate_with_own_intercepts(self):
        for rate in (3e6, -1e6):
            first = [(t * 1e-9, 0.02 * math.exp(rate * t * 1e-9)) for t in range(300, 400, 25)]
            second = [(t * 1e-9, 0.005 * math.exp(rate * t * 1e-9)) for t in range(500, 650, 25)]
            self.assertAlmostEqual(tune.common_rate([first, second, first[:2], second[:1]]) / rate, 1.0, places=9)
        with self.assertRaises(measure.MeasureError):
            tune.common_rate([[(0.0, 1.0), (1e-9, 2.0)], [(3e-9, 1.0)]])

    def test_kick_delay(self):
        table = release(delay=12e-9, released=25e-9)
        self.assertAlmostEqual(tune.kick_start(table["time"], table["va"], 25e-9), 12e-9, delta=0.3e-9)

    def test_kick_after_the_clamps(self):
        # 8 mV of ripple while the nodes come up must not pass for the kick 147 ns later
        table = release(delay=147e-9, released=25e-9, opened=170e-9, rate=-2e6)
        for index, t in enumerate(table["time"]):
            if 27e-9 <= t < 33e-9:
                table["va"][index] = 8e-3 * math.sin(2 * math.pi * (t - 27e-9) / 12e-9)
        found = tune.envelope_run(table, SUPPLY)
        self.assertAlmostEqual(found["start_s"], 147e-9, delta=0.5e-9)
        self.assertAlmostEqual(math.exp(found["ln_kick"]), 15e-3, delta=0.3e-3)

    def test_envelope_after_a_late_kick(self):
        # clamps open 0.22 us after master_en at 9 MHz, with 20 uV of ripple before the
        # kick, which must not pair with the first peaks
        rate = -2 * math.pi * 9e6 * 0.01
        table = release(frequency=9e6, rate=rate, delay=227e-9, released=25e-9, opened=248e-9, stop=0.6e-6)
        for index, t in enumerate(table["time"]):
            if 150e-9 <= t < 248e-9:
                table["va"][index] = 20e-6 * math.sin(2 * math.pi * 9e6 * t)
        found = tune.envelope_run(table, SUPPLY)
        self.assertAlmostEqual(found["g"], 0.01, delta=0.0005)
        self.assertAlmostEqual(found["start_s"], 227e-9, delta=0.5e-9)
        self.assertAlmostEqual(math.exp(found["ln_kick"]), 15e-3, delta=0.3e-3)

    def test_clamps_that_never_open(self):
        table = release(rate=-2e6)
        table["settle"] = [SUPPLY if t >= 25e-9 else 0.0 for t in table["time"]]
        with self.assertRaises(measure.MeasureError):
            tune.envelope_run(table, SUPPLY)

    def test_level_between_peaks(self):
        # the swing grows about 12 % a half cycle and passes 40 mV once
        table = release(rate=4.5e6, level=40e-3)
        fired = measure.crossing(table["time"], table["mlevel"], SUPPLY / 2, rising=True)
        found = tune.level_estimate(table["time"], table["va"], fired)
        self.assertGreater(found, 40e-3 / 1.13)
        self.assertLess(found, 40e-3 * 1.13)

    def test_level_of_a_run_that_stops_at_the_rise(self):
        # A release up to the level ends at the rise, inside the half cycle that fired
        # it; at 8.7 MHz the swing grows about 28 % a half cycle, so a level taken from
        # the two complete peaks before would read about 0.6 of it.
        table = release(frequency=8.7e6, rate=4.3e6, level=30e-3)
        fired = measure.crossing(table["time"], table["mlevel"], SUPPLY / 2, rising=True)
        end = max(k for k, t in enumerate(table["time"]) if t <= fired) + 1
        cut = {name: column[:end] for name, column in table.items()}
        found = tune.level_estimate(cut["time"], cut["va"], fired)
        self.assertGreater(found, 30e-3 / 1.3)
        self.assertLess(found, 30e-3 * 1.3)


class Releases(unittest.TestCase):
    def test_envelope_run(self):
        table = release(frequency=18e6, rate=-2 * math.pi * 18e6 * 0.012)
        found = tune.envelope_run(table, SUPPLY)
        self.assertAlmostEqual(found["g"], 0.012, delta=0.0003)
        self.assertAlmostEqual(found["frequency"], 18e6, delta=2e3)
        self.assertAlmostEqual(math.exp(found["ln_kick"]), 15e-3, delta=0.3e-3)
        self.assertIsNone(found["level"])

    def test_early_run(self):
        # far above threshold the swing passes the level within 0.15 us and limits at 0.6 V
        rate = 2 * math.pi * 20e6 * 0.1
        table = release(rate=rate, level=40e-3, limit=0.6)
        found = tune.envelope_run(table, SUPPLY)
        self.assertTrue(found["early"])
        self.assertAlmostEqual(found["g"], -0.1, delta=0.015)
        table = release(rate=-2 * math.pi * 20e6 * 0.01)
        self.assertFalse(tune.envelope_run(table, SUPPLY)["early"])

    def test_held_run(self):
        # leg on from the release, off from 0.4 to 0.5 us, on again
        table = release(frequency=21e6, kick=20e-3, rate=1e6, leg=lambda t: t >= 25e-9 and not 0.4e-6 <= t < 0.5e-6)
        found = tune.frequency_run(table, SUPPLY)
        self.assertAlmostEqual(found["frequency"], 21e6, delta=2e3)
        self.assertAlmostEqual(found["leg_rate"], 1e6, delta=2e4)

    def test_held_run_short_stretches(self):
        # the leg on for 40 ns in every 200 ns holds no three peaks, so no leg
        table = release(frequency=21e6, kick=20e-3, rate=1e6, leg=lambda t: t >= 25e-9 and (t % 200e-9) < 40e-9)
        found = tune.frequency_run(table, SUPPLY)
        self.assertAlmostEqual(found["frequency"], 21e6, delta=2e3)
        self.assertIsNone(found["leg_rate"])

    def test_window_count(self):
        # 19.92 MHz over 1.28 us is 102 edges of the two clocks
        table = release(frequency=19.92e6, stop=1.9e-6)
        count = tune.window_count(table, SUPPLY, 25e-9, 0.5e-6, 1.28e-6)
        self.assertIn(count, (101, 102, 103))
        table = release(frequency=9.96e6, stop=1.9e-6)
        self.assertIn(tune.window_count(table, SUPPLY, 25e-9, 0.5e-6, 1.28e-6), (50, 51, 52))
        with self.assertRaises(measure.MeasureError):
            tune.window_count(release(stop=1.5e-6), SUPPLY, 25e-9, 0.5e-6, 1.28e-6)


def nominal_law(**changes):
    law = {"f_hz": 20e6, "f_code": 40, "f_slope": 0.037, "f_curve": 0.00025, "threshold": -3.4,
           "threshold_slope": 0.02, "residual_step": 0.022, "leg": 0.08, "kick": 0.015, "start_ns": 20.0,
           "level": 0.040, "swing_max": 1.2}
    law.update(changes)
    return law


class Laws(unittest.TestCase):
    def test_frequency_law(self):
        points = [(code, 20e6 * (1 + 0.037 * (code - 40) + 0.00025 * (code - 40) ** 2)) for code in (32, 40, 44, 45)]
        f_hz, slope, curve, worst = tune.fit_frequency_law(points, 40)
        self.assertAlmostEqual(f_hz / 20e6, 1.0, places=9)
        self.assertAlmostEqual(slope, 0.037, places=9)
        self.assertAlmostEqual(curve, 0.00025, places=9)
        self.assertLess(worst, 1e-9)
        points[2] = (44, points[2][1] * 1.01)
        self.assertGreater(tune.fit_frequency_law(points, 40)[3], 0.003)

    def test_frequency_law_refusals(self):
        with self.assertRaises(measure.MeasureError):
            tune.fit_frequency_law([(30, 15e6), (40, 20e6)], 40)
        with self.assertRaises(measure.MeasureError):
            tune.fit_frequency_law([(30, 15e6), (40, 20e6), (40, 20.1e6)], 40)
        with self.assertRaises(measure.MeasureError):
            tune.fit_frequency_law([(30, 15e6), (35, 22e6), (40, 20e6)], 40)
        with self.assertRaises(measure.MeasureError):
            tune.fit_frequency_law([(30, 15e6), (35, 0.0), (40, 20e6)], 40)

    def test_threshold_line(self):
        for step, threshold in ((0.022, -3.4), (0.03, 1.2)):
            points = [(o, step * (threshold - o)) for o in (-4, -3, -2)]
            found = tune.threshold_line(points[::-1])
            self.assertAlmostEqual(found[0], step, places=12)
            self.assertAlmostEqual(found[1], threshold, places=9)
            self.assertLess(found[2], 1e-9)
        # a point 0.01 off the line is half a code of 0.02 off it
        found = tune.threshold_line([(-4, 0.012), (-3, -0.008 + 0.01), (-2, -0.028)])
        self.assertGreater(found[2], 0.1)

    def test_threshold_law(self):
        def g(code, offset):
            step = 0.02 if code == 48 else 0.03
            return step * (-3.4 + 0.05 * (code - 48) - offset)
        points = [(code, offset, g(code, offset)) for code, offset in ((40, -4), (40, -3), (48, -4), (48, -3))]
        step, threshold, slope, scatter = tune.threshold_law(points, 48, 40)
        self.assertAlmostEqual(step, 0.02, places=12)
        self.assertAlmostEqual(threshold, -3.4, places=9)
        self.assertAlmostEqual(slope, 0.05, places=9)
        self.assertLess(scatter, 1e-9)
        # the start code and the answer in the other order
        step, threshold, slope, _ = tune.threshold_law(points, 40, 48)
        self.assertAlmostEqual(step, 0.03, places=12)
        self.assertAlmostEqual(threshold, -3.8, places=9)
        self.assertAlmostEqual(slope, 0.05, places=9)

    def test_threshold_law_one_code(self):
        points = [(40, -4, 0.022 * 0.6), (40, -3, -0.022 * 0.4)]
        step, threshold, slope, _ = tune.threshold_law(points, 40, 40)
        self.assertAlmostEqual(threshold, -3.4, places=9)
        self.assertEqual(slope, 0.0)

    def test_threshold_law_refusals(self):
        # a residual that rises with the offset, one offset at a code, a code without points
        with self.assertRaises(measure.MeasureError):
            tune.threshold_line([(-4, -0.01), (-3, 0.01)])
        with self.assertRaises(measure.MeasureError):
            tune.threshold_law([(40, -4, 0.01), (40, -3, -0.01), (44, -4, 0.012)], 44, 40)
        with self.assertRaises(measure.MeasureError):
            tune.threshold_law([(40, -4, 0.01), (40, -3, -0.01)], 44, 40)

    def test_next_offset(self):
        # one lossy release: one code up; one growing release: one code down
        self.assertEqual(tune.next_offset([(-2, 0.01)], -12, 6), -1)
        self.assertEqual(tune.next_offset([(-2, -0.01)], -12, 6), -3)
        # two from one side: where their line crosses zero, at most three codes on
        self.assertEqual(tune.next_offset([(-2, -0.05), (-3, -0.03)], -12, 6), -5)
        self.assertEqual(tune.next_offset([(-3, -0.03), (-2, -0.05)], -12, 6), -5)
        self.assertEqual(tune.next_offset([(-2, -0.2), (-3, -0.15)], -12, 6), -6)
        self.assertEqual(tune.next_offset([(1, 0.03), (0, 0.05)], -12, 6), 3)
        # a gap between both signs: the code nearest the crossing
        self.assertEqual(tune.next_offset([(-6, 0.03), (-3, -0.03)], -12, 6), -4)
        self.assertEqual(tune.next_offset([(-6, 0.01), (-3, -0.05)], -12, 6), -5)
        # neighbours of both signs end the search
        self.assertIsNone(tune.next_offset([(-4, 0.01), (-3, -0.01), (-6, 0.05)], -12, 6))
        with self.assertRaises(measure.MeasureError):
            tune.next_offset([(6, 0.01)], -12, 6)
        with self.assertRaises(measure.MeasureError):
            tune.next_offset([(-3, 0.01), (-4, -0.01)], -12, 6)
        with self.assertRaises(measure.MeasureError):
            tune.next_offset([], -12, 6)

    def test_near_threshold(self):
        points = [(-7, 0.09), (-5, 0.04), (-4, 0.02), (-3, -0.003), (-2, -0.03), (-1, -0.06)]
        self.assertEqual(tune.near_threshold(points[::-1]), [(-5, 0.04), (-4, 0.02), (-3, -0.003), (-2, -0.03)])
        with self.assertRaises(measure.MeasureError):
            tune.near_threshold([(-5, 0.04), (-3, -0.003)])
        with self.assertRaises(measure.MeasureError):
            tune.near_threshold([(-5, 0.04), (-4, 0.02)])

    def test_threshold_code(self):
        law = nominal_law()
        # offset -3 leaves -0.0088 Gm, which crosses 40 mV within 2 us; -4 is lossy
        self.assertEqual(tune.threshold_code(law, 40, -12, 6, 1.96e-6), -3)
        self.assertEqual(tune.threshold_code(nominal_law(threshold=-2.6), 40, -12, 6, 1.96e-6), -2)
        # a growth too slow for the wait moves the code up
        slow = nominal_law(threshold=-3.05)
        self.assertGreater(tune.crossing_time(slow, 40, 37), 1.96e-6)
        self.assertEqual(tune.threshold_code(slow, 40, -12, 6, 1.96e-6), -2)
        # no offset fires: the upper edge, as the tuner leaves it
        self.assertEqual(tune.threshold_code(nominal_law(threshold=9.0), 40, -12, 6, 1.96e-6), 6)

    def test_threshold_through_level_checks(self):
        # the law puts the first offset that reaches the level at -3 at ftrim 48, a
        # code below where the transistors found it, and then a code above
        law = nominal_law(f_code=48, threshold_slope=-0.05)
        self.assertEqual(tune.threshold_code(law, 48, -12, 6, 1.96e-6), -3)
        start_threshold = law["threshold"] + law["threshold_slope"] * (40 - 48)
        for found in (-2, -4, -1):
            moved = tune.threshold_through(law, 48, found, 1.96e-6, 40)
            self.assertEqual(tune.threshold_code(moved, 48, -12, 6, 1.96e-6), found)
            self.assertAlmostEqual(moved["threshold"] + moved["threshold_slope"] * (40 - 48), start_threshold)
        # a law that already agrees is left alone
        self.assertEqual(tune.threshold_through(law, 48, -3, 1.96e-6, 40), law)

    def test_threshold_through_start_code(self):
        law = nominal_law()
        moved = tune.threshold_through(law, 40, -1, 1.96e-6, 40)
        self.assertEqual(tune.threshold_code(moved, 40, -12, 6, 1.96e-6), -1)
        self.assertEqual(moved["threshold_slope"], law["threshold_slope"])

    def test_threshold_through_refusals(self):
        for change in ({"level": 10e-3}, {"residual_step": 0.0}, {"start_ns": 3000.0}):
            with self.assertRaises(measure.MeasureError):
                tune.threshold_through(nominal_law(**change), 40, -2, 1.96e-6, 40)

    def test_nearest_code_in_both_orders(self):
        self.assertEqual(tune.nearest_code({38: 19.2e6, 39: 20.1e6}, 19.92e6), 39)
        self.assertEqual(tune.nearest_code({39: 20.1e6, 38: 19.2e6}, 19.92e6), 39)
        self.assertEqual(tune.nearest_code({38: 19.8e6, 39: 20.5e6}, 19.92e6), 38)
        self.assertEqual(tune.nearest_code({39: 20.5e6, 38: 19.8e6}, 19.92e6), 38)
        # a tie goes to the higher code
        self.assertEqual(tune.nearest_code({38: 19.0e6, 39: 21.0e6}, 20.0e6), 39)
        with self.assertRaises(measure.MeasureError):
            tune.nearest_code({}, 20e6)

    def test_secant(self):
        self.assertEqual(tune.secant_code([(40, 16e6), (48, 18e6)], 20e6), 56)
        self.assertEqual(tune.secant_code([(48, 18e6), (40, 16e6)], 20e6), 56)
        self.assertEqual(tune.secant_code([(40, 40e6), (32, 30e6)], 20e6), 24)
        self.assertEqual(tune.secant_code([(40, 10e6), (48, 11e6)], 20e6), 63)
        with self.assertRaises(measure.MeasureError):
            tune.secant_code([(40, 16e6), (48, 16e6)], 20e6)

    def test_law_file_holds_every_law(self):
        with open(os.path.join(ROOT, "bench", "logic", "gmc_master_model.sv")) as handle:
            model = handle.read()
        names = sorted(set(re.findall(r"=\s*([A-Z][A-Z_]+);", model)))
        text = tune.law_file("tt", nominal_law())
        for name in names:
            self.assertRegex(text, rf"localparam real {name}\s*= [-0-9.e]+;")
        self.assertIn("F_CODE  = 40.0;", text)


class RtlResult(unittest.TestCase):
    text = "\n".join([
        "probe ftrim 40 qtrim 38 leg 0",
        "probe ftrim 32 qtrim 27 leg 1",
        "count ftrim 32 qtrim 27 count 78",
        "result ftrim 39 qtrim 36 threshold -3 threshold_ftrim 39 first_threshold -3 cal_us 29.457",
        "end of run",
    ])

    def test_result(self):
        probes, counts, result = tune.rtl_result(self.text)
        self.assertEqual(len(probes), 2)
        self.assertEqual(counts, [{"ftrim": 32.0, "qtrim": 27.0, "count": 78.0}])
        self.assertEqual(result["threshold"], -3.0)
        self.assertAlmostEqual(result["cal_us"], 29.457)

    def test_garbled_and_missing(self):
        for text in (self.text.replace("cal_us 29.457", "cal_us many"),
                     self.text.replace("count 78", "count"),
                     self.text.replace("end of run", ""),
                     self.text.replace(" first_threshold -3", ""),
                     self.text.replace(" threshold_ftrim 39", ""),
                     "\n".join(line for line in self.text.splitlines() if not line.startswith("result")),
                     self.text + "\nresult ftrim 39 qtrim 36 threshold -3 threshold_ftrim 39 first_threshold -3 cal_us 29.457"):
            with self.assertRaises(measure.MeasureError, msg=text):
                tune.rtl_result(text)


class Printed(unittest.TestCase):
    def test_figures(self):
        text = "gain_1m_db          =  4.192516e-01\nftrim = 52\nfc_mhz = 1.996517e+01\ngain_1m_db = 4.192516e-01\n"
        found = tune.printed(text, ["ftrim", "fc_mhz", "gain_1m_db"])
        self.assertEqual(found, {"ftrim": 52.0, "fc_mhz": 19.96517, "gain_1m_db": 0.4192516})

    def test_garbled_and_missing(self):
        self.assertEqual(tune.printed("gain = -8.398983e-02\ngain = -8.39898e-02\n", ["gain"]), {"gain": -0.0839898})
        for text in ("ftrim = 52\nftrim = 53\n", "ftrim = fifty\n", "qtrim = 52\n"):
            with self.assertRaises(measure.MeasureError, msg=text):
                tune.printed(text, ["ftrim"])

    def test_header_temperature(self):
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "header.spice")
            with open(source, "w") as handle:
                handle.write("* tt sample 3\n.option seed=3\n.temp 27\n.param vdd=1.8\n")
            with open(tune.header_at(source, 85, os.path.join(folder, "hot.spice"))) as handle:
                self.assertEqual(handle.read(), "* tt sample 3\n.option seed=3\n.temp 85\n.param vdd=1.8\n")
            with open(source, "a") as handle:
                handle.write(".temp 0\n")
            with self.assertRaises(measure.MeasureError):
                tune.header_at(source, 85, os.path.join(folder, "hot.spice"))

    def test_part_trims(self):
        tuner = {"WINDOW_CYCLES": 64, "COUNT_TARGET": 102}
        # 20.5 MHz at the search's code is 104.96 counts, so fadj 3
        loop = {"law_f_mhz": 20.0, "law_f_slope": 0.025, "law_f_curve": 0.0, "law_f_code": 40, "threshold": -2}
        self.assertEqual(tune.part_trims(loop, {"ftrim": 41, "offset": -4}, tuner), (3, -2))
        self.assertEqual(tune.part_trims(dict(loop, law_f_slope=-0.025), {"ftrim": 41, "offset": 1}, tuner), (-2, 3))
        with self.assertRaises(measure.MeasureError):
            tune.part_trims(loop, {"ftrim": 41, "offset": -12}, tuner)


class Parameters(unittest.TestCase):
    def test_tuner_parameters(self):
        found = tune.tuner_parameters()
        self.assertEqual(found["COUNT_TARGET"], 102)
        self.assertEqual(found["OFFSET_LOW"], -12)
        self.assertEqual(found["WATCH_CYCLES"], 100)

    def test_missing_parameter(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "tuner.sv")
            with open(path, "w") as handle:
                handle.write("localparam int SETTLE_CYCLES = 25;\n")
            with self.assertRaises(measure.MeasureError):
                tune.tuner_parameters(path)

    def test_deck_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            runner = tune.Runner(folder, "header.spice", "cells.spice")
            runner.deck("tune_master.sp", "probe", {"ftrim": 55, "qtrim": 52, "stop": "6.455e-07"})
            with open(os.path.join(folder, "probe.sp")) as handle:
                text = handle.read()
            self.assertIn(".param ftrim=55 qtrim=52 leg_rule=0 stop=6.455e-07 until_level=0", text)
            self.assertNotIn("../ip/", text)
            self.assertIn(".include " + os.path.join(ROOT, "bench", "master_rule.sp"), text)
            with self.assertRaises(measure.MeasureError):
                runner.deck("tune_master.sp", "probe", {"ftrims": 55})


if __name__ == "__main__":
    unittest.main()
