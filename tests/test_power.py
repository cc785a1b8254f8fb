import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402
import power  # noqa: E402

ANALOG = "trim probe: ignored\npower_analog p_mw 1.25 ready_us 1.57 ftrim 40 qtrim 38\n"
DIGITAL = "power_digital p_mw 0.0625\n"


class Figures(unittest.TestCase):
    def test_sum(self):
        result = power.figures(ANALOG, DIGITAL)
        self.assertAlmostEqual(result["p_mw"], 1.3125, places=12)
        self.assertAlmostEqual(result["p_analog_mw"], 1.25, places=12)
        self.assertAlmostEqual(result["p_digital_mw"], 0.0625, places=12)
        self.assertEqual((result["ftrim"], result["qtrim"]), (40, 38))

    def test_parts_not_swapped(self):
        result = power.figures(ANALOG, "power_digital p_mw 0.5\n")
        self.assertAlmostEqual(result["p_analog_mw"], 1.25, places=12)
        self.assertAlmostEqual(result["p_digital_mw"], 0.5, places=12)

    def test_missing_part(self):
        with self.assertRaises(measure.MeasureError):
            power.figures(ANALOG, "")
        with self.assertRaises(measure.MeasureError):
            power.figures("", DIGITAL)

    def test_garbled_figure(self):
        with self.assertRaises(measure.MeasureError):
            power.figures(ANALOG, "power_digital p_mw 0.06x\n")
        with self.assertRaises(measure.MeasureError):
            power.figures(ANALOG.replace("ready_us 1.57 ", ""), DIGITAL)

    def test_negative_supply(self):
        with self.assertRaises(measure.MeasureError):
            power.figures(ANALOG, "power_digital p_mw -0.06\n")


PD_ANALOG = "pd_analog idd_ua 0.25 clamp_end 1.89 ready_end 0 master_en_end 0\n"
PD_DIGITAL = "pd_digital idd_ua 0.0625 clamp_end 1.89\n"


class PowerDown(unittest.TestCase):
    def test_sum(self):
        result = power.figures(PD_ANALOG, PD_DIGITAL, "pdcurrent")
        self.assertAlmostEqual(result["idd_ua"], 0.3125, places=12)
        self.assertAlmostEqual(result["idd_analog_ua"], 0.25, places=12)
        self.assertAlmostEqual(result["idd_digital_ua"], 0.0625, places=12)
        self.assertAlmostEqual(result["clamp_end"], 1.89, places=12)

    def test_parts_not_swapped(self):
        result = power.figures(PD_ANALOG, "pd_digital idd_ua 0.5 clamp_end 1.89\n", "pdcurrent")
        self.assertAlmostEqual(result["idd_analog_ua"], 0.25, places=12)
        self.assertAlmostEqual(result["idd_digital_ua"], 0.5, places=12)

    def test_power_lines_not_taken(self):
        with self.assertRaises(measure.MeasureError):
            power.figures(ANALOG, DIGITAL, "pdcurrent")

    def test_missing_or_garbled(self):
        with self.assertRaises(measure.MeasureError):
            power.figures(PD_ANALOG, "", "pdcurrent")
        with self.assertRaises(measure.MeasureError):
            power.figures(PD_ANALOG.replace("clamp_end 1.89 ", ""), PD_DIGITAL, "pdcurrent")
        with self.assertRaises(measure.MeasureError):
            power.figures(PD_ANALOG, "pd_digital idd_ua nan clamp_end 1.89\n", "pdcurrent")

    def test_negative_current(self):
        with self.assertRaises(measure.MeasureError):
            power.figures(PD_ANALOG, "pd_digital idd_ua -0.01 clamp_end 1.89\n", "pdcurrent")

    def test_unknown_bench(self):
        with self.assertRaises(KeyError):
            power.figures(PD_ANALOG, PD_DIGITAL, "standby")


if __name__ == "__main__":
    unittest.main()
