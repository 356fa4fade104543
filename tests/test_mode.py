import math
import sys
import tempfile
import unittest
from pathlib import Path

from benchrun import ROOT, run

sys.path.insert(0, str(ROOT / "bench"))
import mode  # noqa: E402
import measure  # noqa: E402


def standin_figures(params):
    with tempfile.TemporaryDirectory() as folder:
        run("mode", "mode_standin.spice", params, folder=folder)
        return mode.figures(*mode.read(Path(folder) / "mode.txt"))


def expected_ns(tau, start, end):
    # a first-order lag from start to end gain at Vid 0.1 V, until it stays within 0.1% of the end
    return 1e9 * tau * math.log(abs(end - start) / (mode.SHARE * end))


class ModeBench(unittest.TestCase):
    def test_each_edge_and_the_worse_in_both_orders(self):
        for rise, fall in ((100e-9, 150e-9), (150e-9, 100e-9)):
            with self.subTest(rise=rise, fall=fall):
                figures = standin_figures({"tau_rise": f"{rise:g}", "tau_fall": f"{fall:g}"})
                self.assertAlmostEqual(figures["mode_rise_ns"], expected_ns(rise, 2, 4), delta=3)
                self.assertAlmostEqual(figures["mode_fall_ns"], expected_ns(fall, 4, 2), delta=3)
                self.assertAlmostEqual(figures["mode_ns"], max(expected_ns(rise, 2, 4), expected_ns(fall, 4, 2)), delta=3)
                self.assertAlmostEqual(figures["gain_after_rise"], 4, delta=1e-3)
                self.assertAlmostEqual(figures["gain_after_fall"], 2, delta=1e-3)
                self.assertEqual(figures["working"], 1)

    def test_output_cm_off_is_not_working(self):
        figures = standin_figures({"ocm_standin": "30m"})
        self.assertAlmostEqual(figures["ocm_after_rise_mv"], 30, delta=0.1)
        self.assertEqual(figures["working"], 0)

    def test_stuck_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            standin_figures({"stuck": 1})

    def test_wrong_gain_is_not_working(self):
        times = [k * 1e-9 for k in range(28001)]
        vid = [0.1] * len(times)
        # a gain of 3.5 after the rising edge, first-order both ways
        rise, fall = 20.001e-6, 24.001e-6
        vod = [0.2 if t < rise else 0.2 + 0.15 * (1 - math.exp(-(t - rise) / 1e-7)) if t < fall
               else 0.2 + 0.15 * math.exp(-(t - fall) / 1e-7) for t in times]
        figures = mode.figures(times, vod, [0.0] * len(times), vid)
        self.assertAlmostEqual(figures["gain_after_rise"], 3.5, delta=1e-3)
        self.assertEqual(figures["working"], 0)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                mode.read(Path(folder) / "mode.txt")

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mode.txt"
            path.write_text("0 0.2 0 0 0 0.1\n1e-9 0.2x 1e-9 0 1e-9 0.1\n")
            with self.assertRaises(measure.MeasureError):
                mode.read(path)
            path.write_text("0 0.2 0 0\n")
            with self.assertRaises(measure.MeasureError):
                mode.read(path)

    def test_short_record_fails(self):
        times = [k * 1e-9 for k in range(24000)]
        with self.assertRaises(measure.MeasureError):
            mode.figures(times, [0.2] * len(times), [0.0] * len(times), [0.1] * len(times))


if __name__ == "__main__":
    unittest.main()
