import cmath
import importlib.util
import math
import subprocess
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benchrun import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


# parameter sets

DIRECT = (0.067, 6.5e-10, 4.8e-8, 1.26e-15)


def linear_loop(t0=700.0, p1=12e3, p2=15e6, zero=-250e6, gain=2.0, direct=DIRECT):
    """Both gains as one linear loop: the pair's tanh far from its knee, a linear output stage, and a direct
    transmission (b0 + b1 s) / (1 + a1 s + a2 s^2) to the outputs."""
    loop_points, cm_points = 3, 3
    tables = {
        "loop_points": [loop_points], "cm_points": [cm_points], "swing_points": [3],
        "loop_cm_first": [0.0], "loop_cm_step": [0.5], "cm_first": [0.0], "cm_step": [0.5],
        "swing_first": [-2.0], "swing_step": [2.0], "adapter_cm_low": [0.0], "adapter_cm_high": [1.0],
        "loop_t0": [t0] * loop_points, "loop_p1_hz": [p1] * loop_points, "loop_p2_hz": [p2] * loop_points,
        "loop_zero_s": [1 / (2 * math.pi * zero)] * loop_points, "stage_gm": [1e-3] * loop_points,
        "stage_i": [1e3] * loop_points, "adapter_hz_at": [1e6] * loop_points, "cm_loop_hz_at": [1e6] * loop_points,
        "direct_b0": [direct[0]] * loop_points, "direct_b1_s": [direct[1]] * loop_points,
        "direct_a1_s": [direct[2]] * loop_points, "direct_a2_s2": [direct[3]] * loop_points,
        "cm_gain": [gain * t0 / (1 + t0)] * cm_points, "cm_vos_mv": [0.0] * cm_points, "cm_gate": [0.38] * cm_points,
        "cm_out": [0.6] * cm_points, "swing_w": [-2.0, 0.0, 2.0],
    }
    return [tables, dict(tables)]


def coarse(gains):
    """Every other point of the CM grid and of the loop grid."""
    halved = []
    for tables in gains:
        tables = dict(tables)
        for name in ("loop_t0", "loop_p1_hz", "loop_p2_hz", "loop_zero_s", "stage_gm", "stage_i", "adapter_hz_at", "cm_loop_hz_at",
                     "direct_b0", "direct_b1_s", "direct_a1_s", "direct_a2_s2"):
            tables[name] = tables[name][::2]
        for name in ("cm_gain", "cm_vos_mv", "cm_gate", "cm_out"):
            tables[name] = tables[name][::2]
        tables["loop_points"] = [len(tables["loop_t0"])]
        tables["cm_points"] = [len(tables["cm_gain"])]
        tables["loop_cm_step"] = [2 * tables["loop_cm_step"][0]]
        tables["cm_step"] = [2 * tables["cm_step"][0]]
        halved.append(tables)
    return halved


# closed form of the fitted loop with the direct term: H = (gain T + H0') / (1 + T), with
# T = t0 (1 + s/z) / ((1 + s/p1)(1 + s/p2)) and H0 = (b0 + b1 s) / (1 + a1 s + a2 s^2), s in rad/s. The model reads
# its output table at the output, direct term included, so the loop takes the direct term back out below the first
# pole: H0' = H0 s (1/p1 - 1/z) / (1 + s/p1).

def multiply(a, b):
    """Product of two polynomials, lowest power first."""
    out = [0.0] * (len(a) + len(b) - 1)
    for i, x in enumerate(a):
        for j, y in enumerate(b):
            out[i + j] += x * y
    return out


def add(a, b):
    return [(a[k] if k < len(a) else 0.0) + (b[k] if k < len(b) else 0.0) for k in range(max(len(a), len(b)))]


def value(poly, s):
    return sum(c * s ** k for k, c in enumerate(poly))


def quadratic_roots(poly):
    c, b, a = poly
    root = cmath.sqrt(b * b - 4 * a * c)
    return [(-b + root) / (2 * a), (-b - root) / (2 * a)]


def closed_loop(t0, p1, p2, zero, gain, direct=DIRECT):
    w1, w2, wz = (2 * math.pi * f for f in (p1, p2, zero))
    b0, b1, a1, a2 = direct
    loop_numerator = [t0, t0 / wz]
    loop_denominator = [1.0, 1 / w1 + 1 / w2, 1 / (w1 * w2)]
    direct_denominator = [1.0, a1, a2]
    closed_denominator = add(loop_denominator, loop_numerator)
    numerator = add(multiply([gain * c for c in loop_numerator], direct_denominator),
                    multiply([b0, b1], [0.0, 1 / w1 - 1 / wz, (1 / w1 - 1 / wz) / w2]))
    poles = quadratic_roots(closed_denominator) + quadratic_roots(direct_denominator)
    return numerator, (closed_denominator, direct_denominator), poles


def ramp_step(t, rise, loop):
    """Response to a unit step that ramps over `rise` seconds from t = 0."""
    numerator, (first, second), poles = loop
    dc = value(numerator, 0) / (value(first, 0) * value(second, 0))

    def slope(poly, s):
        return sum(k * c * s ** (k - 1) for k, c in enumerate(poly) if k)

    def integral_of_step(x):
        if x <= 0:
            return 0.0
        total = dc * x
        for pole in poles:
            derivative = slope(first, pole) * value(second, pole) + value(first, pole) * slope(second, pole)
            total += (value(numerator, pole) / (pole * pole * derivative) * (cmath.exp(pole * x) - 1)).real
        return total

    return (integral_of_step(t) - integral_of_step(t - rise)) / rise


def response(frequency, loop):
    numerator, (first, second), _ = loop
    s = 2j * math.pi * frequency
    return value(numerator, s) / (value(first, s) * value(second, s))


class Builds:
    """The model built once for the class: Icarus and Verilator at each step that the tests use."""
    folder = None
    builds = {}

    @classmethod
    def build(cls):
        if cls.folder:
            return
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = Path(cls.scratch.name)
        jobs = {("icarus", 0.2): lambda: model.icarus_build(cls.folder, 0.2)}
        for dt in (0.2, 0.05, 100.0, 25.0):
            jobs[("verilator", dt)] = lambda dt=dt: model.verilator_build(cls.folder, dt)
        with ThreadPoolExecutor(max_workers=4) as pool:
            futures = {key: pool.submit(job) for key, job in jobs.items()}
            cls.builds = {key: future.result() for key, future in futures.items()}

    @classmethod
    def run(cls, simulator, dt, gains, name, *plusargs):
        params = cls.folder / f"{name}.params.txt"
        model.write_parameters(params, "test parameters", gains)
        text, _ = model.run_model(cls.folder, cls.builds[(simulator, dt)], name, [*plusargs, f"+params={params}"])
        return cls.folder / f"{name}.txt", text


class ModelCase(unittest.TestCase):
    """Figures of the model's runs, as the model bench reads them."""

    @classmethod
    def setUpClass(cls):
        Builds.build()

    def step_figures(self, simulator, dt, gains, label, cms=(0.0, 1.0)):
        figures = {}
        for g4 in (0, 1):
            for cm in cms:
                name = f"{label}_step_{model.tag(cm, g4)}"
                path, _ = Builds.run(simulator, dt, gains, name, "+mode=step", f"+cm={cm}", f"+g4={g4}")
                figures[f"settle_{model.tag(cm, g4)}"] = model.model_settling_ns(path)
        return figures

    def record_figures(self, dt, gains, label):
        figures = {}
        for g4 in (0, 1):
            path, _ = Builds.run("verilator", dt, gains, f"{label}_record_g4{g4}", "+mode=record", f"+g4={g4}")
            figures[f"thd_g4{g4}"] = model.model_record_thd(path)
            path, _ = Builds.run("verilator", dt, gains, f"{label}_swing_g4{g4}", "+mode=swing", "+cm=1", f"+g4={g4}")
            figures[f"swing_thd_g4{g4}"] = model.model_swing_thd(path)
        return figures

    def assertWithinOnePercent(self, found, reference):
        # settling times within 1%; a THD within 0.086 dB, 1% of its harmonics' amplitude
        for name, value in reference.items():
            with self.subTest(figure=name):
                if "thd" in name:
                    self.assertLess(abs(found[name] - value), 20 * math.log10(1.01))
                else:
                    self.assertLess(abs(found[name] - value) / value, 0.01)



class ModelRuns(ModelCase):
    def test_step_matches_the_closed_form_of_the_fitted_loop(self):
        # samples at t are the response at t - 2 dt, one step late each way
        loop = closed_loop(700.0, 12e3, 15e6, -250e6, 2.0)
        dt = 0.2e-9
        path, _ = Builds.run("icarus", 0.2, linear_loop(), "known_step", "+mode=step", "+cm=0.5")
        times, (vod, _, _) = model.columns(path, every=1)
        settled = response(0.0, loop).real
        worst = 0.0
        for t_ns, v in zip(times, vod):
            if 1900 <= t_ns <= 3990:
                expected = -0.2 * settled + 0.4 * ramp_step(1e-9 * (t_ns - 2000) - 2 * dt, 2e-9, loop)
                worst = max(worst, abs(v - expected))
        self.assertLess(worst, 1e-6)

    def test_sine_matches_the_closed_form_at_a_long_step(self):
        # 100 ns steps on a loop that closes near 7 MHz: 0.4 V at 10 kHz through G T/(1 + T)
        loop = closed_loop(700.0, 12e3, 15e6, -250e6, 2.0)
        h = response(1e4, loop)
        path, _ = Builds.run("verilator", 100.0, linear_loop(), "known_sine", "+mode=swing", "+cm=0.5")
        times, (vod,) = model.columns(path, every=1)
        start = 1e-9 * (3e5 - 2e5 - 2 * 100)
        worst = 0.0
        for t_ns, v in zip(times, vod):
            expected = 0.4 * abs(h) * math.sin(2 * math.pi * 1e4 * (1e-9 * t_ns + start) + cmath.phase(h))
            worst = max(worst, abs(v - expected))
        self.assertLess(worst, 1e-5)


    def test_missing_or_garbled_parameters_fail(self):
        gains = linear_loop()
        short = [dict(gains[0]), gains[1]]
        del short[0]["cm_out"]
        wrong = [dict(gains[0]), gains[1]]
        wrong[0]["cm_gain"] = wrong[0]["cm_gain"][:2]
        for label, broken in (("missing", short), ("wrong_count", wrong)):
            with self.subTest(case=label):
                with self.assertRaises(model.BenchError):
                    Builds.run("icarus", 0.2, broken, f"broken_{label}", "+mode=step")
        with self.assertRaises(model.BenchError):
            model.run_model(Builds.folder, Builds.builds[("icarus", 0.2)], "no_file", ["+mode=step", "+params=/nonexistent"])

class CornerParameters(ModelCase):
    """The model on the parameters of its block runs at tt and at ff, 105 C, 1.08 V, on a CM grid of half the
    bench's spacing, written by `make model-cases`."""

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.corners = {corner: model.read_parameters(CASES / f"model_{corner}.txt") for corner in ("tt", "ff_hot_low")}

    def test_icarus_and_verilator_agree(self):
        gains = self.corners["tt"]
        icarus, _ = Builds.run("icarus", 0.2, gains, "agree_icarus", "+mode=step", "+cm=0", "+g4=1")
        verilator, _ = Builds.run("verilator", 0.2, gains, "agree_verilator", "+mode=step", "+cm=0", "+g4=1")
        _, (first, _, _) = model.columns(icarus, every=1)
        _, (second, _, _) = model.columns(verilator, every=1)
        self.assertEqual(len(first), len(second))
        self.assertLess(max(abs(a - b) for a, b in zip(first, second)), 1e-9)

    def test_quarter_step_moves_no_figure(self):
        for corner, gains in self.corners.items():
            with self.subTest(corner=corner):
                found = self.step_figures("verilator", 0.2, gains, f"{corner}_h")
                finer = self.step_figures("verilator", 0.05, gains, f"{corner}_q")
                self.assertWithinOnePercent(found, finer)
                found = self.record_figures(100.0, gains, f"{corner}_h")
                finer = self.record_figures(25.0, gains, f"{corner}_q")
                self.assertWithinOnePercent(found, finer)

    def test_half_grid_moves_no_figure(self):
        for corner, gains in self.corners.items():
            with self.subTest(corner=corner):
                # steps at source CMs that the coarse loop grid interpolates
                found = self.step_figures("verilator", 0.2, coarse(gains), f"{corner}_coarse", (0.25, 0.75))
                finer = self.step_figures("verilator", 0.2, gains, f"{corner}_fine", (0.25, 0.75))
                self.assertWithinOnePercent(found, finer)
                found = self.record_figures(100.0, coarse(gains), f"{corner}_coarse")
                finer = self.record_figures(100.0, gains, f"{corner}_fine")
                self.assertWithinOnePercent(found, finer)


class Lint(unittest.TestCase):
    def test_model_and_testbench_are_lint_clean_under_verilator(self):
        done = subprocess.run(["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "haarfa_tb",
                               str(ROOT / "model/haarfa_model.sv"), str(ROOT / "model/haarfa_tb.sv")],
                              capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertNotIn("%Warning", done.stdout + done.stderr)


class LoopFit(unittest.TestCase):
    def loop(self, t0, p1, p2, z):
        freqs = [1e3 * 10 ** (k / 40) for k in range(241)]
        return freqs, [t0 * (1 + 1j * f / z) / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]

    def test_known_poles_and_right_half_plane_zero(self):
        freqs, gains = self.loop(700, 12e3, 15e6, -250e6)
        found = fit.fit_two_poles_one_zero(freqs, gains, 30e6)
        self.assertAlmostEqual(found["t0"] / 700, 1, delta=1e-3)
        self.assertAlmostEqual(found["p1_hz"] / 12e3, 1, delta=1e-3)
        self.assertAlmostEqual(found["p2_hz"] / 15e6, 1, delta=1e-3)
        self.assertAlmostEqual(found["z_hz"] / -250e6, 1, delta=1e-2)

    def test_left_half_plane_zero_keeps_its_sign(self):
        freqs, gains = self.loop(500, 20e3, 10e6, 80e6)
        self.assertGreater(fit.fit_two_poles_one_zero(freqs, gains, 30e6)["z_hz"], 0)

    def test_crossover_of_one_pole(self):
        freqs, gains = self.loop(100, 1e4, 1e12, 1e15)
        self.assertAlmostEqual(fit.crossover(freqs, gains) / (1e4 * math.sqrt(100 ** 2 - 1)), 1, delta=2e-3)

    def test_direct_term_of_a_known_closed_loop(self):
        # H = (4 T + H0) / (1 + T) built from a known T and H0 gives H0 back
        freqs, loop = self.loop(600, 8e3, 11e6, -400e6)
        w1, w2 = 2 * math.pi * 3e6, 2 * math.pi * 9e6
        direct = [0.07 / ((1 + 1j * f * 2 * math.pi / w1) * (1 + 1j * f * 2 * math.pi / w2)) for f in freqs]
        closed = [(4 * t + d) / (1 + t) for t, d in zip(loop, direct)]
        b0, b1, a1, a2 = fit.direct_term(freqs, closed, loop, 4.0)
        self.assertAlmostEqual(b0, 0.07, delta=1e-4)
        self.assertAlmostEqual(a1 / (1 / w1 + 1 / w2), 1, delta=1e-3)
        self.assertAlmostEqual(a2 / (1 / (w1 * w2)), 1, delta=1e-3)
        self.assertLess(abs(b1), 1e-3 * b0 / w2)

    def test_pole_in_the_right_half_plane_is_reflected(self):
        # one pole at -1 MHz and one at +20 MHz: both come out in the left half-plane at the same frequencies, and
        # the numerator, fitted again against the flipped phase, stays within 5%
        freqs = [1e3 * 10 ** (k / 40) for k in range(241)]
        gains = [1 / ((1 + 1j * f / 1e6) * (1 - 1j * f / 20e6)) for f in freqs]
        b0, b1, a1, a2 = fit.stable_rational(freqs, gains, 1e4, 1e7)
        self.assertGreater(a1, 0)
        self.assertGreater(a2, 0)
        self.assertAlmostEqual(a2 * (2 * math.pi) ** 2 * 1e6 * 20e6, 1, delta=1e-2)
        self.assertAlmostEqual(b0, 1, delta=0.05)

    def test_no_crossover_or_too_few_points_fails(self):
        freqs, gains = self.loop(0.5, 1e4, 1e7, 1e9)
        with self.assertRaises(fit.FitError):
            fit.crossover(freqs, gains)
        with self.assertRaises(fit.FitError):
            fit.fit_two_poles_one_zero(freqs, gains, 1.1e3)


class AdapterRange(unittest.TestCase):
    def test_range_where_the_gate_holds(self):
        # the gate follows the summing node below cm 0 and above cm 1.1
        points = round((model.CM_LAST - model.CM_FIRST) / model.CM_STEP) + 1
        cms = [model.CM_FIRST + k * model.CM_STEP for k in range(points)]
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

    def test_child_cpu_time_is_its_own(self):
        # a child that burns about 0.3 s of CPU, against one that sleeps as long
        with tempfile.TemporaryDirectory() as folder:
            busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\n"
            _, cpu = model.child_cpu([sys.executable, "-c", busy], folder, Path(folder) / "busy.log")
            self.assertGreater(cpu, 0.25)
            self.assertLess(cpu, 0.6)
            _, cpu = model.child_cpu([sys.executable, "-c", "import time; time.sleep(0.3)"], folder, Path(folder) / "idle.log")
            self.assertLess(cpu, 0.15)

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            path.write_text("1.0 2.0\n1.5 two\n")
            with self.assertRaises(model.BenchError):
                model.columns(path)
            path.write_text("")
            with self.assertRaises(model.BenchError):
                model.columns(path)

    def test_parameter_file_round_trip(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            gains = linear_loop()
            gains[1] = dict(gains[1], cm_gain=[3.9, 3.95, 4.0])
            model.write_parameters(path, "round trip", gains)
            self.assertTrue(path.read_text().startswith("# round trip\n"))
            read = model.read_parameters(path)
            for written, found in zip(gains, read):
                self.assertEqual(list(written), list(found))
                for name, values in written.items():
                    for value, back in zip(values, found[name], strict=True):
                        self.assertAlmostEqual(back, value, delta=1e-8 * abs(value))
            path.write_text(path.read_text().replace("cm_gain 1 3 3.9", "cm_gain 1 4 3.9"))
            with self.assertRaises(model.BenchError):
                model.read_parameters(path)


if __name__ == "__main__":
    unittest.main()
