import math
import unittest

from benchrun import BenchFailed, run


def expected_settle_ns(gain, tau):
    # first order: the error falls from the whole step to the 0.8 mV band
    return 1e9 * tau * math.log(gain * 0.4 / 0.8e-3)


class StepBench(unittest.TestCase):
    def test_gain_and_slower_edge(self):
        for rise, fall in (("20n", "30n"), ("30n", "20n")):
            with self.subTest(rise=rise, fall=fall):
                figures = run("step", "step_standin.spice", {"tau_rise": rise, "tau_fall": fall})
                self.assertAlmostEqual(figures["gain"], 1.8, delta=0.002)
                self.assertAlmostEqual(figures["settle_ns"], expected_settle_ns(1.8, 30e-9), delta=2)

    def test_fast_settling(self):
        figures = run("step", "step_standin.spice", {"tau_rise": "10n", "tau_fall": "10n", "gain_standin": 2.4})
        self.assertAlmostEqual(figures["gain"], 2.4, delta=0.003)
        self.assertAlmostEqual(figures["settle_ns"], expected_settle_ns(2.4, 10e-9), delta=1)

    def test_gain_4_halves_the_input_step(self):
        # the same 0.8 V output step from half the input step
        figures = run("step", "step_standin.spice", {"tau_rise": "20n", "tau_fall": "20n", "gain_standin": 3.9, "g4": 1})
        self.assertAlmostEqual(figures["id_high"], 0.1, delta=1e-6)
        self.assertAlmostEqual(figures["gain"], 3.9, delta=0.005)
        self.assertAlmostEqual(figures["settle_ns"], 1e9 * 20e-9 * math.log(3.9 * 0.2 / 0.8e-3), delta=2)

    def test_missing_output_fails(self):
        with self.assertRaises(BenchFailed):
            run("step", "broken_standin.spice")


if __name__ == "__main__":
    unittest.main()
