import sys
import unittest

from benchrun import CASES, ROOT, BenchFailed, run

sys.path.insert(0, str(ROOT / "bench"))
import startup_working  # noqa: E402

TAIL = 60


def startup(**params):
    figures = run("startup", "startup_standin.spice", params, models=True)
    return figures, startup_working.working(figures, TAIL)


class StartupBench(unittest.TestCase):
    def test_working_point(self):
        figures, working = startup()
        self.assertEqual(working, 1)
        self.assertAlmostEqual(figures["idd_pd_ua"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures["iinp_pd_ua"], 0.3, delta=0.01)
        self.assertAlmostEqual(figures["ocm_err_mv"], 5, delta=0.01)
        self.assertAlmostEqual(figures["vod_mv"], 2, delta=0.01)
        self.assertAlmostEqual(figures["gate_cm_err_mv"], 4, delta=0.01)
        self.assertAlmostEqual(figures["isink_min_ua"], 30, delta=0.05)
        self.assertAlmostEqual(figures["tail_ua"], 60, delta=0.05)

    def test_each_condition_can_fail(self):
        for params in ({"ocm_err": "25m"}, {"ocm_err": "-25m"}, {"vod": "15m"}, {"vod": "-15m"}, {"gerr": "20m"},
                       {"gerr": "-20m"}, {"itail": "50u"}, {"itail": "70u"}, {"ipd": "1.5u"}, {"ipin": "1.5u"}):
            with self.subTest(**params):
                self.assertEqual(startup(**params)[1], 0)

    def test_least_sink_in_both_orders(self):
        for first, second in (("8u", "50u"), ("50u", "8u")):
            with self.subTest(first=first, second=second):
                figures, working = startup(isp=first, isn=second)
                self.assertAlmostEqual(figures["isink_min_ua"], 8, delta=0.05)
                self.assertEqual(working, 0)

    def test_missing_nodes_fail(self):
        with self.assertRaises(BenchFailed):
            run("startup", "broken_standin.spice", models=True)


class TailDesignValue(unittest.TestCase):
    def test_known_tail(self):
        tail = startup_working.design_tail(CASES / "tail" / "haarfa_input.spice", CASES / "tail" / "haarfa_bias.spice", 10)
        self.assertAlmostEqual(tail, 180, delta=1e-6)

    def test_tail_is_judged_against_the_design_value(self):
        figures, _ = startup(itail="90u")
        self.assertEqual(startup_working.working(figures, 90), 1)
        self.assertEqual(startup_working.working(figures, 60), 0)

    def test_garbled_or_missing_netlist_fails(self):
        with self.assertRaises(ValueError):
            startup_working.design_tail(CASES / "tail" / "haarfa_input.spice", CASES / "tail" / "garbled_bias.spice", 10)
        with self.assertRaises(ValueError):
            startup_working.design_tail(CASES / "tail" / "haarfa_bias.spice", CASES / "tail" / "haarfa_bias.spice", 10)
        with self.assertRaises(OSError):
            startup_working.design_tail(CASES / "tail" / "nothing.spice", CASES / "tail" / "haarfa_bias.spice", 10)

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            startup_working.figures("idd_pd_ua = 0.1\n")
        text = "\n".join(f"{name} = 1" for name in startup_working.NEEDED)
        self.assertEqual(startup_working.figures(text)["tail_ua"], 1)
        with self.assertRaises(ValueError):
            startup_working.figures(text.replace("tail_ua = 1", "tail_ua = nan-ish"))


if __name__ == "__main__":
    unittest.main()
