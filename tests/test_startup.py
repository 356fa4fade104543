import unittest

from benchrun import BenchFailed, run


def startup(**params):
    return run("startup", "startup_standin.spice", params, models=True)


class StartupBench(unittest.TestCase):
    def test_working_point(self):
        figures = startup()
        self.assertEqual(figures["working"], 1)
        self.assertAlmostEqual(figures["idd_pd_ua"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures["iinp_pd_ua"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["ocm_err_mv"], 5, delta=0.01)
        self.assertAlmostEqual(figures["vod_mv"], 2, delta=0.01)
        self.assertAlmostEqual(figures["gate_cm_err_mv"], 4, delta=0.01)
        self.assertAlmostEqual(figures["isink_min_ua"], 30, delta=0.01)
        self.assertAlmostEqual(figures["tail_ua"], 60, delta=0.01)

    def test_each_condition_can_fail(self):
        for params in ({"ocm_err": "25m"}, {"ocm_err": "-25m"}, {"vod": "15m"}, {"vod": "-15m"}, {"gerr": "20m"},
                       {"gerr": "-20m"}, {"itail": "50u"}, {"itail": "70u"}, {"ipd": "1.5u"}, {"ipin": "1.5u"}):
            with self.subTest(**params):
                self.assertEqual(startup(**params)["working"], 0)

    def test_least_sink_in_both_orders(self):
        for first, second in (("8u", "50u"), ("50u", "8u")):
            with self.subTest(first=first, second=second):
                figures = startup(isp=first, isn=second)
                self.assertAlmostEqual(figures["isink_min_ua"], 8, delta=0.01)
                self.assertEqual(figures["working"], 0)

    def test_missing_nodes_fail(self):
        with self.assertRaises(BenchFailed):
            run("startup", "broken_standin.spice", models=True)


if __name__ == "__main__":
    unittest.main()
