import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from benchrun import CASES, ROOT

sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
import model_measure as measure  # noqa: E402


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

    def test_garbled_record_fails(self):
        samples = self.record(0.01, 0.0)
        with self.assertRaises(measure.MeasureError):
            measure.thd_dbc(samples[:30], 10)
        with self.assertRaises(measure.MeasureError):
            measure.thd_dbc(samples[:-1] + [float("nan")], 10)
        with self.assertRaises(measure.MeasureError):
            measure.thd_dbc([0.0] * 1000, 10)


class LoopFit(unittest.TestCase):
    def loop(self, t0, p1, p2, z):
        freqs = [1e3 * 10 ** (k / 40) for k in range(241)]
        return freqs, [t0 * (1 + 1j * f / z) / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]

    def test_known_poles_and_right_half_plane_zero(self):
        freqs, gains = self.loop(700, 12e3, 15e6, -250e6)
        fit = measure.fit_two_poles_one_zero(freqs, gains, 30e6)
        self.assertAlmostEqual(fit["t0"] / 700, 1, delta=1e-3)
        self.assertAlmostEqual(fit["p1_hz"] / 12e3, 1, delta=1e-3)
        self.assertAlmostEqual(fit["p2_hz"] / 15e6, 1, delta=1e-3)
        self.assertAlmostEqual(fit["z_hz"] / -250e6, 1, delta=1e-2)

    def test_left_half_plane_zero_keeps_its_sign(self):
        freqs, gains = self.loop(500, 20e3, 10e6, 80e6)
        self.assertGreater(measure.fit_two_poles_one_zero(freqs, gains, 30e6)["z_hz"], 0)

    def test_crossover_of_one_pole(self):
        freqs, gains = self.loop(100, 1e4, 1e12, 1e15)
        self.assertAlmostEqual(measure.crossover(freqs, gains) / (1e4 * math.sqrt(100 ** 2 - 1)), 1, delta=2e-3)

    def test_no_crossover_or_too_few_points_fails(self):
        freqs, gains = self.loop(0.5, 1e4, 1e7, 1e9)
        with self.assertRaises(measure.MeasureError):
            measure.crossover(freqs, gains)
        with self.assertRaises(measure.MeasureError):
            measure.fit_two_poles_one_zero(freqs, gains, 1.1e3)


class AdapterRange(unittest.TestCase):
    def test_range_where_the_gate_holds(self):
        # the gate follows the summing node below cm 0 and above cm 1.1
        cms = [model.CM_FIRST + k * model.CM_STEP for k in range(model.CM_POINTS)]
        sums = [0.3 + 0.44 * cm for cm in cms]
        gates = [0.38 + (0.44 * cm if cm < 0 else 0.011 + 0.44 * (cm - 1.1) if cm > 1.1 else 0.01 * cm) for cm in cms]
        low, high = model.adapter_range({"sum_cm": sums, "gate_cm": gates})
        self.assertAlmostEqual(low, 0.0, delta=1e-9)
        self.assertAlmostEqual(high, 1.1, delta=1e-9)


class OutputStage(unittest.TestCase):
    def transfer(self, t0, low_share):
        # closed loop of ideal gain 2 whose loop gain drops to low_share of t0 above |vod| = 0.5 V
        vids = [-0.7 + 0.01 * k for k in range(141)]
        vods = [0.0] * 141
        for direction in (1, -1):
            vod = 0.0
            for k in range(70 + direction, 141 if direction > 0 else -1, direction):
                share = 1.0 if abs(vod) < 0.5 else low_share
                vod += direction * 0.01 * 2 * t0 * share / (1 + t0 * share)
                vods[k] = vod
        return {"vid": vids, "vod": vods}

    def test_linear_stage_gives_w_equal_to_the_output(self):
        grid, w = model.output_stage(self.transfer(700, 1.0), 700)
        for v, x in zip(grid, w):
            self.assertAlmostEqual(x, v, delta=2e-3)

    def test_halved_loop_gain_doubles_the_slope_of_w(self):
        grid, w = model.output_stage(self.transfer(700, 0.5), 700)
        k0 = min(range(len(grid)), key=lambda k: abs(grid[k] - 0.8))
        k1 = min(range(len(grid)), key=lambda k: abs(grid[k] - 1.0))
        self.assertAlmostEqual((w[k1] - w[k0]) / (grid[k1] - grid[k0]), 2.0, delta=0.05)
        k0 = min(range(len(grid)), key=lambda k: abs(grid[k] + 1.0))
        k1 = min(range(len(grid)), key=lambda k: abs(grid[k] + 0.8))
        self.assertAlmostEqual((w[k1] - w[k0]) / (grid[k1] - grid[k0]), 2.0, delta=0.05)

    def test_flat_transfer_fails(self):
        with self.assertRaises(model.BenchError):
            model.output_stage({"vid": [0.0, 0.1, 0.2], "vod": [0.0, 0.0, 0.0]}, 700)


class BlockRuns(unittest.TestCase):
    def test_deck_takes_this_runs_netlist_and_parameters(self):
        text = model.compose("bench/step.sp", {"cm": 0.25}, "/run/header.spice", "/run/cells.spice")
        lines = text.splitlines()
        self.assertEqual(lines[1:3], ['.include "/run/header.spice"', '.include "/run/cells.spice"'])
        self.assertNotIn("haarfa.spice", text)
        self.assertNotIn(".include haarfa_bias.spice", text)
        self.assertIn(".subckt haarfa ", text)
        self.assertIn(".endc", lines)
        self.assertEqual(lines[-2:], [".param g4=0 cm=0.25", ".end"])
        self.assertFalse(any(line.startswith(".param vdd") for line in lines))

    def test_failed_simulation_or_missing_output_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.BenchError):
                model.ngspice(Path(folder), "broken", "broken deck\nR1 a 0\n.op\n.end\n", [])
            with self.assertRaises(model.BenchError):
                model.ngspice(Path(folder), "quiet", "quiet deck\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n", ["never.txt"])

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text("1.0 2.0\n1.5 two\n")
            with self.assertRaises(model.BenchError):
                model.columns(path)
            path.write_text("")
            with self.assertRaises(model.BenchError):
                model.columns(path)


class ModelEquations(unittest.TestCase):
    def test_one_pole_loop_settles_as_its_closed_loop_pole(self):
        # T0 999 and p1 1 kHz close at 1 MHz: 0.1% of the 0.8 V step is ln(1000) time constants
        with tempfile.TemporaryDirectory() as folder:
            binary = Path(folder) / "model.vvp"
            subprocess.run(["iverilog", "-g2012", "-I", str(CASES / "model_linear"), "-o", str(binary),
                            str(ROOT / "model/haarfa.sv"), str(ROOT / "model/haarfa_tb.sv")], check=True)
            done = subprocess.run(["vvp", "-n", str(binary), "+mode=step", "+cm=0.5", "+vdd=1.2", "+out=step.txt"],
                                  cwd=folder, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout)
            self.assertIn("PASS step", done.stdout)
            times, (vod, _, _) = model.columns(Path(folder) / "step.txt", every=1)
        took = measure.step_settling(times, vod, [(2001.0, 4000.0), (4001.0, 6000.0)], 200.0, 0.8e-3)
        tau_ns = 1e9 / (2 * math.pi * 1e3 * 1000)
        self.assertAlmostEqual(took, tau_ns * math.log(1000), delta=3)

    def test_missing_parameters_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", str(Path(folder) / "m.vvp"),
                                   str(ROOT / "model/haarfa.sv"), str(ROOT / "model/haarfa_tb.sv")],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
