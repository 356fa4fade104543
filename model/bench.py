#!/usr/bin/env python3
"""Model bench: block runs at this corner in both gains set the real-number model's parameters, the model runs
in Icarus and Verilator, and the transistor records at the same corner give the figures it is held to."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import measure  # noqa: E402

GAINS = (0, 1)
STEP_CMS = (0.0, 0.5, 1.0)
CM_FIRST, CM_LAST, CM_STEP = -0.25, 1.25, 0.025
SWING_POINTS = 201

# the model's steps: 0.2 ns for the settling step, 100 ns for the long records, whose sources move at 10 kHz
STEP_DT_NS, RECORD_DT_NS = 0.2, 100.0

# the fixed-CM full-swing record that both simulators run for the speed comparison, and the model's long run of it
SPEED_CM, SPEED_PERIODS = 1.0, 1000

SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|"
                         r"Timestep too small|no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


class BenchError(RuntimeError):
    pass


def top_cell():
    """The top cell without its .include lines, so the block netlists of this run stand."""
    text = (ROOT / "spice/haarfa.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def compose(deck, params, header, netlist):
    """The deck with this run's header, netlist and top cell; the decks' own .param line goes, so gain 2 is set here."""
    params = {"g4": 0, **params}
    lines = (ROOT / deck).read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith((".include", ".param vdd")) and line.strip().lower() != ".end"]
    values = " ".join(f"{name}={value:.6g}" for name, value in params.items())
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', top_cell(), *body,
                      *([f".param {values}"] if values else []), ".end", ""])


def child_cpu(command, cwd, log):
    """Runs a command with its output in `log`; returns its exit status and the CPU seconds it used."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def ngspice(folder, name, text, outputs):
    """Runs a deck; returns its log and the CPU seconds it took."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    status, cpu = child_cpu(["ngspice", "-b", deck.name], folder, log)
    found = SPICE_ERROR.search(log.read_text())
    if status != 0 or found:
        raise BenchError(f"ngspice run {name} failed ({found[0].strip() if found else f'exit {status}'}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice run {name} wrote no {output}, see {log}")
    return log.read_text(), cpu


def columns(path, every=2):
    """The value columns of a wrdata file (each vector repeats its scale column)."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows:
        raise BenchError(f"{path} is empty")
    try:
        table = [[float(x) for x in row] for row in rows]
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    return [row[0] for row in table], [[row[k] for row in table] for k in range(1, len(rows[0]), every)]


def complex_columns(path):
    """Frequency and one complex vector of a wrdata file."""
    freqs, (real, imaginary) = columns(path, every=1)
    return freqs, [complex(x, y) for x, y in zip(real, imaginary)]


def printed(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def tag(cm, g4):
    return f"cm{cm:g}".replace(".", "") + ("_g4" if g4 else "")


# block runs

def static_tables(folder, env, g4, cm_step):
    points = round((CM_LAST - CM_FIRST) / cm_step) + 1
    ngspice(folder, f"range_g4{g4}", compose("bench/model_range.sp", {"g4": g4, "cm_step": cm_step}, *env),
            ["model_cm.txt", "model_vid.txt"])
    _, (gain, vos_mv, gate_cm, sum_cm, out_cm, o1_cm, cmc) = columns(folder / "model_cm.txt")
    if len(gain) != points:
        raise BenchError(f"model_cm.txt holds {len(gain)} points, not {points}")
    half_vid, (outp, outn) = columns(folder / "model_vid.txt")
    for name in ("model_cm.txt", "model_vid.txt"):
        (folder / name).rename(folder / name.replace(".txt", f"_g4{g4}.txt"))
    return {"gain": gain, "vos_mv": vos_mv, "gate_cm": gate_cm, "sum_cm": sum_cm, "out_cm": out_cm,
            "o1_cm": o1_cm, "cmc": cmc, "vid": [2 * v for v in half_vid], "vod": [p - n for p, n in zip(outp, outn)],
            "cm_step": cm_step}


def at_cm(table, cm, cm_step):
    x = (cm - CM_FIRST) / cm_step
    k = min(max(int(x), 0), len(table) - 2)
    return table[k] + (table[k + 1] - table[k]) * (x - k)


def first_stage(folder, env, tables, cm, g4):
    step = tables["cm_step"]
    params = {"g4": g4, "sum_cm": at_cm(tables["sum_cm"], cm, step), "o1_cm": at_cm(tables["o1_cm"], cm, step),
              "cmc": at_cm(tables["cmc"], cm, step)}
    ngspice(folder, f"stage_{tag(cm, g4)}", compose("bench/model_stage.sp", params, *env), ["model_stage.txt"])
    volts, (current,) = columns(folder / "model_stage.txt")
    (folder / "model_stage.txt").rename(folder / f"model_stage_{tag(cm, g4)}.txt")
    middle = len(volts) // 2
    if abs(volts[middle]) > 1e-9:
        raise BenchError("the first-stage sweep is not centred on zero")
    gm = abs(current[middle + 1] - current[middle - 1]) / (volts[middle + 1] - volts[middle - 1])
    return gm, (abs(current[0]) + abs(current[-1])) / 2


def loops(folder, env, cm, g4):
    names = ("loops_dm.txt", "loops_adapter.txt", "loops_cm.txt")
    ngspice(folder, f"loops_{tag(cm, g4)}", compose("bench/loops.sp", {"cm": cm, "g4": g4}, *env), names)
    freqs, dm = complex_columns(folder / "loops_dm.txt")
    _, adapter = complex_columns(folder / "loops_adapter.txt")
    _, common = complex_columns(folder / "loops_cm.txt")
    for name in names:
        (folder / name).rename(folder / name.replace(".txt", f"_{tag(cm, g4)}.txt"))
    crossing = fit.crossover(freqs, dm)
    found = fit.fit_two_poles_one_zero(freqs, dm, 3 * crossing)
    found["adapter_hz"] = fit.crossover(freqs, adapter)
    found["cm_loop_hz"] = fit.crossover(freqs, common)

    # the closed loop at the same point gives the network's direct transmission to the outputs
    ngspice(folder, f"closed_{tag(cm, g4)}", compose("bench/model_closed.sp", {"cm": cm, "g4": g4}, *env), ["model_closed.txt"])
    closed_freqs, closed = complex_columns(folder / "model_closed.txt")
    (folder / "model_closed.txt").rename(folder / f"model_closed_{tag(cm, g4)}.txt")
    if len(closed_freqs) != len(freqs) or any(abs(a / b - 1) > 1e-9 for a, b in zip(closed_freqs, freqs)):
        raise BenchError(f"the closed loop and the loop gain at cm {cm:g}, g4 {g4} are not on one frequency grid")
    ideal = closed[0].real * (1 + found["t0"]) / found["t0"]
    found["direct"] = fit.direct_term(freqs, closed, dm, ideal)
    return found


def transistor_step(folder, env, cm, g4):
    log, _ = ngspice(folder, f"step_{tag(cm, g4)}", compose("bench/step.sp", {"cm": cm, "g4": g4}, *env), ["step.txt"])
    (folder / "step.txt").rename(folder / f"step_{tag(cm, g4)}.txt")
    times, (vod,) = columns(folder / f"step_{tag(cm, g4)}.txt")
    return times, vod, printed(log, "settle_ns")


def transistor_swing(folder, env, cm, g4):
    """The swing bench's fixed-CM full-swing record: its THD and the CPU seconds per simulated ms."""
    _, cpu = ngspice(folder, f"swing_{tag(cm, g4)}", compose("bench/swing.sp", {"cm": cm, "g4": g4}, *env), ["swing.txt"])
    (folder / "swing.txt").rename(folder / f"swing_{tag(cm, g4)}.txt")
    table = measure.wrdata_rows(folder / f"swing_{tag(cm, g4)}.txt", 2, "time vod")
    times, vod = [row[0] for row in table], [row[1] for row in table]
    return measure.periods_thd(times, vod, 100e-6, 100e-6, 2), cpu / 0.3


# model

def adapter_range(tables):
    """Source-CM range, as fractions of VDD, where the adapter still takes up more than half of a CM change at the
    summing nodes, around mid range."""
    step = tables.get("cm_step", CM_STEP)
    points = len(tables["sum_cm"])
    holding = []
    for k in range(points - 1):
        dsum = tables["sum_cm"][k + 1] - tables["sum_cm"][k]
        dgate = tables["gate_cm"][k + 1] - tables["gate_cm"][k]
        holding.append(abs(dgate) < 0.5 * abs(dsum))
    middle = round((0.5 - CM_FIRST) / step)
    low = middle
    while low > 0 and holding[low - 1]:
        low -= 1
    high = middle
    while high < points - 1 and holding[high]:
        high += 1
    return CM_FIRST + low * step, CM_FIRST + high * step


def output_stage(tables, t0):
    """w(vod): the output that a linear output stage would need for the same first-stage current, from the
    incremental closed-loop gain of the static transfer at mid common mode. Returns w on a uniform vod grid."""
    vod, vid = tables["vod"], tables["vid"]
    first, last = vod.index(min(vod)), vod.index(max(vod))
    vod, vid = vod[first:last + 1], vid[first:last + 1]
    if len(vod) < 5:
        raise BenchError("the differential transfer does not rise")
    slope = []
    for k in range(len(vod)):
        a, b = max(k - 1, 0), min(k + 1, len(vod) - 1)
        slope.append((vod[b] - vod[a]) / (vid[b] - vid[a]))
    centre = min(range(len(vod)), key=lambda k: abs(vod[k]))
    ideal = slope[centre] * (1 + t0) / t0

    # loop gain at each output, as a share of T0, floored so that the leak stays finite past the swing
    share = [max(s / (ideal - s) / t0, 1e-3) if s < ideal else 1.0 for s in slope]
    w = [0.0] * len(vod)
    for k in range(centre + 1, len(vod)):
        w[k] = w[k - 1] + (vod[k] - vod[k - 1]) * (1 / share[k] + 1 / share[k - 1]) / 2
    for k in range(centre - 1, -1, -1):
        w[k] = w[k + 1] + (vod[k] - vod[k + 1]) * (1 / share[k] + 1 / share[k + 1]) / 2
    w = [x - w[centre] + vod[centre] for x in w]

    points = [(vod[0], w[0])]
    for v, x in zip(vod[1:], w[1:]):
        if v > points[-1][0] + 1e-6:
            points.append((v, x))
    grid = [points[0][0] + k * (points[-1][0] - points[0][0]) / (SWING_POINTS - 1) for k in range(SWING_POINTS)]
    return grid, [interpolate(points, v) for v in grid]


def interpolate(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return points[-1][1]


def gain_parameters(loop_cms, loop_fits, stages, tables, swing, span):
    """One gain's tables, in the order and under the names that the model reads."""
    return {
        "loop_points": [len(loop_cms)], "cm_points": [len(tables["gain"])], "swing_points": [len(swing[1])],
        "loop_cm_first": [loop_cms[0]], "loop_cm_step": [loop_cms[1] - loop_cms[0]],
        "cm_first": [CM_FIRST], "cm_step": [tables["cm_step"]],
        "swing_first": [swing[0][0]], "swing_step": [swing[0][1] - swing[0][0]],
        "adapter_cm_low": [span[0]], "adapter_cm_high": [span[1]],
        "loop_t0": [found["t0"] for found in loop_fits],
        "loop_p1_hz": [found["p1_hz"] for found in loop_fits],
        "loop_p2_hz": [found["p2_hz"] for found in loop_fits],
        "loop_zero_s": [1 / (2 * math.pi * found["z_hz"]) for found in loop_fits],
        "stage_gm": [gm for gm, _ in stages],
        "stage_i": [current for _, current in stages],
        "adapter_hz_at": [found["adapter_hz"] for found in loop_fits],
        "cm_loop_hz_at": [found["cm_loop_hz"] for found in loop_fits],
        "direct_b0": [found["direct"][0] for found in loop_fits],
        "direct_b1_s": [found["direct"][1] for found in loop_fits],
        "direct_a1_s": [found["direct"][2] for found in loop_fits],
        "direct_a2_s2": [found["direct"][3] for found in loop_fits],
        "cm_gain": tables["gain"], "cm_vos_mv": tables["vos_mv"], "cm_gate": tables["gate_cm"], "cm_out": tables["out_cm"],
        "swing_w": swing[1],
    }


def write_parameters(path, title, gains):
    """The parameter file: a title line, then one line a table and gain, `name gain count values`."""
    lines = [f"# {title}"]
    for g4, tables in enumerate(gains):
        for name, values in tables.items():
            lines.append(f"{name} {g4} {len(values)} " + " ".join(f"{value:.9g}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The tables of a parameter file, [gain 2, gain 4], each {name: values}."""
    gains = [{}, {}]
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        name, g4, count, *values = line.split()
        if int(count) != len(values):
            raise BenchError(f"{path}: {name} holds {len(values)} values, not {count}")
        gains[int(g4)][name] = [float(value) for value in values]
    return gains


def icarus_build(folder, dt_ns):
    binary = folder / f"haarfa_tb_{dt_ns:g}ns.vvp"
    log = folder / f"iverilog_{dt_ns:g}ns.log"
    status, _ = child_cpu(["iverilog", "-g2012", f"-Phaarfa_tb.DT_NS={dt_ns}", "-o", str(binary),
                           str(ROOT / "model/haarfa_model.sv"), str(ROOT / "model/haarfa_tb.sv")], folder, log)
    if status != 0:
        raise BenchError(f"iverilog failed, see {log}")
    return ["vvp", "-n", str(binary)]


def verilator_build(folder, dt_ns):
    """The testbench under Verilator with its step as a parameter; -O2 in place of Verilator's default -Os."""
    objects = folder / f"verilator_{dt_ns:g}ns"
    log = folder / f"verilator_{dt_ns:g}ns.log"
    status, _ = child_cpu(["verilator", "--binary", "--timing", "-Wall", f"-GDT_NS={dt_ns}", "--top-module", "haarfa_tb",
                           "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2", "-Mdir", str(objects), "-o", "haarfa_tb",
                           str(ROOT / "model/haarfa_model.sv"), str(ROOT / "model/haarfa_tb.sv")], folder, log)
    if status != 0 or not (objects / "haarfa_tb").is_file():
        raise BenchError(f"verilator failed, see {log}")
    return [str(objects / "haarfa_tb")]


def run_model(folder, simulator, name, plusargs):
    """Runs a model build; returns its log and the CPU seconds it took."""
    log = folder / f"{name}.log"
    status, cpu = child_cpu([*simulator, *plusargs, f"+out={name}.txt"], folder, log)
    text = log.read_text()
    if status != 0 or "FAIL" in text or "PASS" not in text:
        raise BenchError(f"the model run {name} failed, see {log}")
    return text, cpu


# the model's figures from the records of haarfa_tb

BAND, WINDOW_NS = 0.8e-3, 200.0


def model_settling_ns(path):
    """0.1% settling of the step mode's record, the worse edge."""
    times, (vod, _, _) = columns(path, every=1)
    return measure.step_settling(times, vod, [(2001.0, 4000.0), (4001.0, 6000.0)], WINDOW_NS, BAND)


def model_record_thd(path):
    """THD of the record mode's ten periods while the source CM sweeps."""
    _, (record, _, _) = columns(path, every=1)
    return measure.thd_dbc(record, periods=10)


def model_swing_thd(path):
    """THD of the swing mode's last two periods, whose times are given in ns from the first."""
    times, (vod,) = columns(path, every=1)
    return measure.periods_thd([1e-9 * t for t in times], vod, 0.0, 100e-6, 2)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    env = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    corner, vdd = os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"])

    # a finer grid for the model's own tests, from `make model-cases`
    grid = float(os.environ.get("SIGNOFF_GRID", "1"))
    if grid not in (1, 2):
        raise BenchError(f"grid {grid:g}: the bench halves the CM grid (2) or keeps it (1)")
    halved = grid == 2
    loop_cms = (0.0, 0.25, 0.5, 0.75, 1.0) if halved else STEP_CMS
    cm_step = CM_STEP / 2 if halved else CM_STEP

    gains = []
    for g4 in GAINS:
        tables = static_tables(folder, env, g4, cm_step)
        loop_fits = [loops(folder, env, cm, g4) for cm in loop_cms]
        stages = [first_stage(folder, env, tables, cm, g4) for cm in loop_cms]
        swing = output_stage(tables, loop_fits[len(loop_cms) // 2]["t0"])
        gains.append(gain_parameters(loop_cms, loop_fits, stages, tables, swing, adapter_range(tables)))
    title = (f"HAARFA model parameters at {corner} in both gains{' on half the CM grid' if halved else ''}, written by "
             f"model/bench.py from its block runs (generated)")
    write_parameters(folder / "haarfa_params.txt", title, gains)
    params = f"+params={folder / 'haarfa_params.txt'}"

    # settling against the transistors' step, in Icarus
    icarus = icarus_build(folder, STEP_DT_NS)
    figures = {}
    for g4 in GAINS:
        worst = 0.0
        for cm in STEP_CMS:
            times, vod, deck_ns = transistor_step(folder, env, cm, g4)
            transistor_ns = 1e9 * measure.step_settling(times, vod, [(2.001e-6, 4e-6), (4.001e-6, 6e-6)], 1e-9 * WINDOW_NS, BAND)
            if abs(transistor_ns - deck_ns) > 1.0:
                raise BenchError(f"settling read here ({transistor_ns:.1f} ns) and by the deck ({deck_ns:.1f} ns) differ "
                                 f"at cm {cm:g}, g4 {g4}")
            name = f"model_step_{tag(cm, g4)}"
            run_model(folder, icarus, name, ["+mode=step", f"+cm={cm}", f"+vdd={vdd}", f"+g4={g4}", params])
            model_ns = model_settling_ns(folder / f"{name}.txt")
            error = 100 * abs(model_ns - transistor_ns) / transistor_ns
            worst = max(worst, error)
            figures[f"settle_transistor_{tag(cm, g4)}_ns"] = transistor_ns
            figures[f"settle_model_{tag(cm, g4)}_ns"] = model_ns
            figures[f"settle_error_{tag(cm, g4)}_pct"] = error
        figures["settle_error_g4_pct" if g4 else "settle_error_pct"] = worst

    # the long record, source CM swept rail to rail, in Verilator
    verilator = verilator_build(folder, RECORD_DT_NS)
    for g4 in GAINS:
        suffix = "_g4" if g4 else ""
        text, _ = run_model(folder, verilator, f"model_record{suffix}", ["+mode=record", f"+vdd={vdd}", f"+g4={g4}", params])
        figures[f"thd{suffix}_dbc"] = model_record_thd(folder / f"model_record{suffix}.txt")
        figures[f"thd_outside_range{suffix}"] = printed(text, "outside_range_samples")
        figures[f"adapter_cm_low{suffix}"] = gains[g4]["adapter_cm_low"][0]
        figures[f"adapter_cm_high{suffix}"] = gains[g4]["adapter_cm_high"][0]

    # speed, at the typical corner only: the swing bench's record on transistors and on the model, in CPU seconds
    # per simulated ms; the model's rate from a run of SPEED_PERIODS periods, so that process start does not count
    if corner == "tt":
        transistor_thd, transistor_rate = transistor_swing(folder, env, SPEED_CM, 0)
        swing_args = ["+mode=swing", f"+cm={SPEED_CM}", f"+vdd={vdd}", "+g4=0", params]
        run_model(folder, verilator, "model_swing", [*swing_args, "+periods=3"])
        _, cpu = run_model(folder, verilator, "model_speed", [*swing_args, f"+periods={SPEED_PERIODS}"])
        model_rate = cpu / (0.1 * SPEED_PERIODS)
        if model_rate <= 0:
            raise BenchError("the model's long run took no measurable CPU time")
        figures["swing_thd_transistor_dbc"] = transistor_thd
        figures["swing_thd_model_dbc"] = model_swing_thd(folder / "model_swing.txt")
        figures["transistor_cpu_s_per_ms"] = transistor_rate
        figures["model_cpu_s_per_ms"] = model_rate
        figures["speed_ratio"] = transistor_rate / model_rate

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, fit.FitError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
