import math
import unittest

from benchrun import BenchFailed, run


def dc(**params):
    return run("dc", "dc_standin.spice", params, models=True)


class DcBench(unittest.TestCase):
    def test_offset_cmrr_and_flatness(self):
        for slope in (1.6667e-3, -1.6667e-3):
            with self.subTest(slope=slope):
                figures = dc(v1=slope, ip0=0, ip1=0)
                self.assertAlmostEqual(figures["vos_cm0_mv"], 1.0, delta=0.01)
                self.assertAlmostEqual(figures["vos_mid_mv"], 1.0 + 600 * slope, delta=0.01)
                self.assertAlmostEqual(figures["vos_vdd_mv"], 1.0 + 1200 * slope, delta=0.01)
                self.assertAlmostEqual(figures["cmrr_db"], 20 * math.log10(1.2 / (1.2 * abs(slope))), delta=0.05)
                self.assertAlmostEqual(figures["gain_var_pct"], 100 * 1.2e-3 / (1 + 0.6e-3), delta=0.002)

    def test_gain_4_reads_the_same_offset(self):
        figures = dc(g0=4, v1=1.6667e-3, ip0=0, ip1=0, g4=1)
        self.assertAlmostEqual(figures["vos_cm0_mv"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["vos_vdd_mv"], 1.0 + 1200 * 1.6667e-3, delta=0.01)
        self.assertAlmostEqual(figures["gain_var_pct"], 100 * 1.2e-3 / (1 + 0.6e-3), delta=0.002)

    def test_least_sink_current_in_both_orders(self):
        for first, second in (("30u", "50u"), ("50u", "30u")):
            with self.subTest(first=first, second=second):
                figures = dc(isp=first, isn=second)
                self.assertAlmostEqual(figures["isink_cm0_ua"], 30, delta=0.01)
                self.assertAlmostEqual(figures["isink_vdd_ua"], 30, delta=0.01)

    def test_headroom_follows_the_drain(self):
        low = dc(vgp=0.38)["sink_headroom_cm0_mv"]
        high = dc(vgp=0.43)["sink_headroom_cm0_mv"]
        self.assertAlmostEqual(high - low, 50, delta=1)

    def test_output_cm_error_either_sign_and_end(self):
        quiet = {"ip0": 0, "ip1": 0}
        self.assertAlmostEqual(dc(oc0="3m", **quiet)["ocm_err_mv"], 3, delta=0.01)
        self.assertAlmostEqual(dc(oc0="-4m", **quiet)["ocm_err_mv"], 4, delta=0.01)
        self.assertAlmostEqual(dc(oc0="1m", oc1="5m", **quiet)["ocm_err_mv"], 1 + 5 * 1.2, delta=0.01)
        self.assertAlmostEqual(dc(oc0="-7m", oc1="5m", **quiet)["ocm_err_mv"], 7, delta=0.01)

    def test_pin_current_at_both_ends(self):
        # the pin sits behind the bench's 1 kOhm, so I = (ip0 + ip1 Vcm) / (1 + ip1 * 1 kOhm)
        figures = dc()
        self.assertAlmostEqual(figures["iin_cm0_ua"], -100 / 1.25, delta=0.01)
        self.assertAlmostEqual(figures["iin_vdd_ua"], (-100 + 250 * 1.2) / 1.25, delta=0.01)

    def test_missing_device_fails(self):
        with self.assertRaises(BenchFailed):
            run("dc", "broken_standin.spice", models=True)


if __name__ == "__main__":
    unittest.main()
