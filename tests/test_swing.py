import math
import sys
import tempfile
import unittest
from pathlib import Path

from benchrun import BenchFailed, ROOT, run

sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import swing  # noqa: E402

AMPLITUDE = 0.8


def expected_dbc(c):
    third = c * AMPLITUDE ** 3 / 4
    return 20 * math.log10(third / (AMPLITUDE - 3 * third))


def standin(c, **params):
    with tempfile.TemporaryDirectory() as folder:
        run("swing", "swing_standin.spice", {"c_standin": c, **params}, folder=folder)
        return swing.read(Path(folder) / "swing.txt")


class SwingBench(unittest.TestCase):
    def test_known_third_harmonic(self):
        for c in (0.05, 0.005):
            with self.subTest(c=c):
                times, vod = standin(c)
                self.assertAlmostEqual(swing.thd(times, vod), expected_dbc(c), delta=0.2)
                self.assertAlmostEqual(max(vod) - min(vod), 2 * (AMPLITUDE - c * AMPLITUDE ** 3), delta=2e-3)

    def test_gain_4_halves_the_input(self):
        # the stand-in keeps a gain of 2, so at g4 = 1 its output swing halves
        times, vod = standin(0.0, g4=1)
        self.assertAlmostEqual(max(vod) - min(vod), AMPLITUDE, delta=2e-3)

    def test_record_must_span_two_periods(self):
        times, vod = standin(0.05)
        with self.assertRaises(measure.MeasureError):
            swing.thd(times[: len(times) // 2], vod[: len(vod) // 2])
        with self.assertRaises(measure.MeasureError):
            swing.thd([t + 1e-6 for t in times], vod)

    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "swing.txt"
            with self.assertRaises(OSError):
                swing.read(path)
            path.write_text("1e-4 0.1\n1.0001e-4 x\n")
            with self.assertRaises(measure.MeasureError):
                swing.read(path)

    def test_missing_output_fails(self):
        # the shunt option lets ngspice run with floating outputs; the record then has no fundamental
        with tempfile.TemporaryDirectory() as folder:
            try:
                run("swing", "broken_standin.spice", folder=folder)
            except BenchFailed:
                return
            with self.assertRaises(measure.MeasureError):
                swing.thd(*swing.read(Path(folder) / "swing.txt"))


if __name__ == "__main__":
    unittest.main()
