import math
import unittest

from benchrun import BenchFailed, run


class DcBench(unittest.TestCase):
    def test_offset_cmrr_and_flatness(self):
        for slope in (1.6667e-3, -1.6667e-3):
            with self.subTest(slope=slope):
                figures = run("dc", "dc_standin.spice", {"v1": slope}, models=True)
                self.assertAlmostEqual(figures["vos_cm0_mv"], 1.0, delta=0.01)
                self.assertAlmostEqual(figures["vos_mid_mv"], 1.0 + 600 * slope, delta=0.01)
                self.assertAlmostEqual(figures["vos_vdd_mv"], 1.0 + 1200 * slope, delta=0.01)
                self.assertAlmostEqual(figures["cmrr_db"], 20 * math.log10(1.2 / (1.2 * abs(slope))), delta=0.05)
                self.assertAlmostEqual(figures["gain_var_pct"], 100 * 1.2e-3 / (1 + 0.6e-3), delta=0.002)

    def test_least_sink_current_in_both_orders(self):
        for first, second in (("30u", "50u"), ("50u", "30u")):
            with self.subTest(first=first, second=second):
                figures = run("dc", "dc_standin.spice", {"isp": first, "isn": second}, models=True)
                self.assertAlmostEqual(figures["isink_cm0_ua"], 30, delta=0.01)
                self.assertAlmostEqual(figures["isink_vdd_ua"], 30, delta=0.01)
                self.assertGreater(figures["sink_headroom_cm0_mv"], 0)

    def test_missing_device_fails(self):
        with self.assertRaises(BenchFailed):
            run("dc", "broken_standin.spice", models=True)


if __name__ == "__main__":
    unittest.main()
