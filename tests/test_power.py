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


if __name__ == "__main__":
    unittest.main()
