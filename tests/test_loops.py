import cmath
import math
import unittest

from benchrun import BenchFailed, run

LOAD = 2e-12  # the bench's ADC load on each output


def pole(resistance, capacitance, frequency):
    return 1 / (1 + 2j * math.pi * frequency * resistance * capacitance)


def divider(frequency, resistance, capacitance):
    load = 1 / (1 / 10e3 + 2j * math.pi * frequency * capacitance)
    return load / (1e3 + load)


def phase_margin(loop):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def loops(a_out=50, c_out=159.155e-12, a_ad=100, c_ad1=1.59155e-9, c_ad2=20e-12, a_cm=0.1, c_cm1=31.831e-12, c_cm2=5e-12):
    def out(f):
        return a_out * pole(1e3, c_out, f) * divider(f, 1e3, LOAD)

    def adapter(f):
        return a_ad * pole(1e3, c_ad1, f) * divider(f, 1e3, c_ad2)

    def common(f):
        return a_cm * pole(1e3, c_cm1, f) * divider(f, 1e3, c_cm2) * out(f)

    return phase_margin(out), phase_margin(adapter), phase_margin(common)


class LoopsBench(unittest.TestCase):
    def check(self, params, **values):
        figures = run("loops", "loops_standin.spice", params)
        dm, adapter, common = loops(**values)
        self.assertAlmostEqual(figures["pm_dm_deg"], dm, delta=0.5)
        self.assertAlmostEqual(figures["pm_adapter_deg"], adapter, delta=0.5)
        self.assertAlmostEqual(figures["pm_cm_deg"], common, delta=0.5)

    def test_known_margins(self):
        self.check({})

    def test_other_margins(self):
        self.check({"a_out": 20, "c_ad2": "60p", "a_cm": 0.4}, a_out=20, c_ad2=60e-12, a_cm=0.4)

    def test_missing_cells_fail(self):
        with self.assertRaises(BenchFailed):
            run("loops", "broken_standin.spice")


if __name__ == "__main__":
    unittest.main()
