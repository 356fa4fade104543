import math
import sys
import unittest

from benchrun import ROOT

sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402


def exponential_step(tau, edge=1.0, stop=20.0, step=0.01, height=1.0):
    times = [k * step for k in range(int(stop / step) + 1)]
    values = [0.0 if t < edge else height * (1 - math.exp(-(t - edge) / tau)) for t in times]
    return times, values


def two_steps(tau_rise, tau_fall):
    # rise at 1, fall at 21, each plateau 20 long
    step = 0.01
    times = [k * step for k in range(int(41 / step) + 1)]
    values = []
    for t in times:
        if t < 1:
            values.append(0.0)
        elif t < 21:
            values.append(1 - math.exp(-(t - 1) / tau_rise))
        else:
            start = 1 - math.exp(-20 / tau_rise)
            values.append(start * math.exp(-(t - 21) / tau_fall))
    return times, values


class Settling(unittest.TestCase):
    def test_first_order_known_answer(self):
        times, values = exponential_step(tau=1.0)
        final = measure.final_value(times, values, 19, 20)
        took = measure.settle_time(times, values, 1.0, 20.0, final, 1e-3)
        self.assertAlmostEqual(took, math.log(1e3), delta=0.02)

    def test_falling_step_same_answer(self):
        times, values = exponential_step(tau=2.0, stop=40.0, height=-0.5)
        final = measure.final_value(times, values, 39.5, 40)
        took = measure.settle_time(times, values, 1.0, 40.0, final, 0.5e-3)
        self.assertAlmostEqual(took, 2.0 * math.log(1e3), delta=0.03)

    def test_worst_of_two_steps_either_order(self):
        for rise, fall in ((1.0, 1.5), (1.5, 1.0)):
            with self.subTest(rise=rise, fall=fall):
                times, values = two_steps(rise, fall)
                took = measure.step_settling(times, values, [(1.0, 21.0), (21.0, 41.0)], 0.5, 1e-3)
                self.assertAlmostEqual(took, 1.5 * math.log(1e3), delta=0.05)

    def test_measured_from_the_edge(self):
        times, values = exponential_step(tau=1.0, edge=3.0)
        final = measure.final_value(times, values, 19, 20)
        self.assertAlmostEqual(measure.settle_time(times, values, 3.0, 20.0, final, 1e-3), math.log(1e3), delta=0.02)

    def test_unsettled_or_garbled_input_fails(self):
        times, values = exponential_step(tau=5.0)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, values, 1.0, 20.0, 1.0, 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times[::-1], values, 1.0, 20.0, 1.0, 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, values[:-3], 1.0, 20.0, 1.0, 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.final_value(times, values, 30, 40)
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(times, [1.0] * len(times), 1.0, 20.0, 1.0, 1e-3)


class Distortion(unittest.TestCase):
    def record(self, second, third, periods=10, per_period=100):
        n = periods * per_period
        return [math.sin(2 * math.pi * periods * k / n) + second * math.sin(4 * math.pi * periods * k / n)
                + third * math.cos(6 * math.pi * periods * k / n) + 0.3 for k in range(n)]

    def test_known_harmonics(self):
        expected = 20 * math.log10(math.hypot(0.01, 0.003))
        self.assertAlmostEqual(measure.thd_dbc(self.record(0.01, 0.003), 10), expected, delta=0.05)
        self.assertAlmostEqual(measure.thd_dbc(self.record(0.003, 0.01), 10), expected, delta=0.05)

    def test_offset_is_not_distortion(self):
        self.assertLess(measure.thd_dbc(self.record(0.0, 0.0), 10), -200)

    def test_record_with_or_without_its_closing_point(self):
        # two periods on a 100-point grid from 0.5; a shifted or shortened record fails
        times = [0.5 + k * 0.01 for k in range(201)]
        values = [math.sin(2 * math.pi * (t - 0.5)) + 0.01 * math.sin(6 * math.pi * (t - 0.5)) for t in times]
        closed = measure.periods_thd(times, values, 0.5, 1.0, 2)
        self.assertAlmostEqual(closed, 20 * math.log10(0.01), delta=0.01)
        self.assertEqual(measure.periods_thd(times[:-1], values[:-1], 0.5, 1.0, 2), closed)
        with self.assertRaises(measure.MeasureError):
            measure.periods_thd([t + 0.1 for t in times], values, 0.5, 1.0, 2)
        with self.assertRaises(measure.MeasureError):
            measure.periods_thd(times[:150], values[:150], 0.5, 1.0, 2)

    def test_garbled_record_fails(self):
        samples = self.record(0.01, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.thd_dbc(samples[:30], 10)
        with self.assertRaises(measure.MeasureError):
            measure.thd_dbc(samples[:-1] + [float("nan")], 10)
        with self.assertRaises(measure.MeasureError):
            measure.thd_dbc([0.0] * 1000, 10)


if __name__ == "__main__":
    unittest.main()
