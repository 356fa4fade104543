import math
import sys
import tempfile
import unittest
from pathlib import Path

from benchrun import BenchFailed, ROOT, run

sys.path.insert(0, str(ROOT / "bench"))
import cm_step  # noqa: E402
import measure  # noqa: E402

VDD = 1.2


def expected_ns(k, resistance):
    # the 10 ns ramp leaves X at slope tau (1 - exp(-10 ns / tau)), timed from the ramp's midpoint
    tau = resistance * 1e-12
    peak = VDD / 10e-9 * tau * (1 - math.exp(-10e-9 / tau))
    return 5 + 1e9 * tau * math.log(k * peak / cm_step.BAND)


def standin_figures(params):
    with tempfile.TemporaryDirectory() as folder:
        run("cm_step", "cm_step_standin.spice", params, folder=folder)
        return cm_step.figures(*cm_step.read(Path(folder) / "cm_step.txt"))


class CmStepBench(unittest.TestCase):
    def test_each_edge_and_the_worse_in_both_orders(self):
        for rise, fall in ((100e3, 150e3), (150e3, 100e3)):
            with self.subTest(rise=rise, fall=fall):
                figures = standin_figures({"r_rise": f"{rise:g}", "r_fall": f"{fall:g}"})
                self.assertAlmostEqual(figures["cm_step_rise_ns"], expected_ns(0.01, rise), delta=2)
                self.assertAlmostEqual(figures["cm_step_fall_ns"], expected_ns(0.01, fall), delta=2)
                self.assertAlmostEqual(figures["cm_step_ns"], expected_ns(0.01, max(rise, fall)), delta=2)

    def test_peak_error_and_output_cm(self):
        figures = standin_figures({"k_standin": 0.02, "kc_standin": 0.1})
        peak = VDD / 10e-9 * 100e-9 * (1 - math.exp(-0.1))
        self.assertAlmostEqual(figures["cm_step_error_mv"], 1e3 * 0.02 * peak, delta=0.5)
        self.assertAlmostEqual(figures["cm_step_ocm_mv"], 1e3 * 0.1 * peak, delta=2)

    def test_missing_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                cm_step.read(Path(folder) / "cm_step.txt")

    def test_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cm_step.txt"
            path.write_text("0 0.2 0 0\n1e-9 nan? 1e-9 0\n")
            with self.assertRaises(measure.MeasureError):
                cm_step.read(path)
            path.write_text("0 0.2 0\n")
            with self.assertRaises(measure.MeasureError):
                cm_step.read(path)

    def test_short_record_fails(self):
        times = [k * 1e-9 for k in range(4000)]
        with self.assertRaises(measure.MeasureError):
            cm_step.figures(times, [0.2] * len(times), [0.0] * len(times))

    def test_missing_output_fails(self):
        # the shunt option lets ngspice run with floating outputs; the record then never leaves the band
        with tempfile.TemporaryDirectory() as folder:
            try:
                run("cm_step", "broken_standin.spice", folder=folder)
            except BenchFailed:
                return
            with self.assertRaises(measure.MeasureError):
                cm_step.figures(*cm_step.read(Path(folder) / "cm_step.txt"))


if __name__ == "__main__":
    unittest.main()
