#!/usr/bin/env python3
"""Model bench: block runs at this corner set the real-number model's parameters, Icarus runs the model,
and the transistor step at the same corner gives the settling time it is held to."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_measure as measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOOP_CMS = (0.0, 0.5, 1.0)
CM_FIRST, CM_STEP, CM_POINTS = -0.25, 0.025, 61
SWING_POINTS = 201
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


def ngspice(folder, name, text, outputs):
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    found = SPICE_ERROR.search(log.read_text())
    if done.returncode != 0 or found:
        raise BenchError(f"ngspice run {name} failed ({found[0].strip() if found else f'exit {done.returncode}'}), see {log}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"ngspice run {name} wrote no {output}, see {log}")
    return log.read_text()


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


# block runs

def static_tables(folder, env):
    ngspice(folder, "range", compose("bench/model_range.sp", {}, *env), ["model_cm.txt", "model_vid.txt"])
    _, (gain, vos_mv, gate_cm, sum_cm, out_cm, o1_cm, cmc) = columns(folder / "model_cm.txt")
    if len(gain) != CM_POINTS:
        raise BenchError(f"model_cm.txt holds {len(gain)} points, not {CM_POINTS}")
    half_vid, (outp, outn) = columns(folder / "model_vid.txt")
    return {"gain": gain, "vos_mv": vos_mv, "gate_cm": gate_cm, "sum_cm": sum_cm, "out_cm": out_cm,
            "o1_cm": o1_cm, "cmc": cmc, "vid": [2 * v for v in half_vid], "vod": [p - n for p, n in zip(outp, outn)]}


def at_cm(table, cm):
    x = (cm - CM_FIRST) / CM_STEP
    k = min(max(int(x), 0), CM_POINTS - 2)
    return table[k] + (table[k + 1] - table[k]) * (x - k)


def first_stage(folder, env, tables, cm):
    params = {"sum_cm": at_cm(tables["sum_cm"], cm), "o1_cm": at_cm(tables["o1_cm"], cm), "cmc": at_cm(tables["cmc"], cm)}
    ngspice(folder, f"stage_cm{cm:g}", compose("bench/model_stage.sp", params, *env), ["model_stage.txt"])
    volts, (current,) = columns(folder / "model_stage.txt")
    (folder / "model_stage.txt").rename(folder / f"model_stage_cm{cm:g}.txt")
    middle = len(volts) // 2
    if abs(volts[middle]) > 1e-9:
        raise BenchError("the first-stage sweep is not centred on zero")
    gm = abs(current[middle + 1] - current[middle - 1]) / (volts[middle + 1] - volts[middle - 1])
    return gm, (abs(current[0]) + abs(current[-1])) / 2


def loops(folder, env, cm):
    ngspice(folder, f"loops_cm{cm:g}", compose("bench/loops.sp", {"cm": cm}, *env),
                  ["loops_dm.txt", "loops_adapter.txt", "loops_cm.txt"])
    freqs, dm = complex_columns(folder / "loops_dm.txt")
    _, adapter = complex_columns(folder / "loops_adapter.txt")
    _, common = complex_columns(folder / "loops_cm.txt")
    for name in ("loops_dm.txt", "loops_adapter.txt", "loops_cm.txt"):
        (folder / name).rename(folder / name.replace(".txt", f"_cm{cm:g}.txt"))
    crossing = measure.crossover(freqs, dm)
    fit = measure.fit_two_poles_one_zero(freqs, dm, 3 * crossing)
    fit["adapter_hz"] = measure.crossover(freqs, adapter)
    fit["cm_loop_hz"] = measure.crossover(freqs, common)
    return fit


def transistor_step(folder, env, cm):
    log = ngspice(folder, f"step_cm{cm:g}", compose("bench/step.sp", {"cm": cm}, *env), ["step.txt"])
    (folder / "step.txt").rename(folder / f"step_cm{cm:g}.txt")
    times, (vod,) = columns(folder / f"step_cm{cm:g}.txt")
    return times, vod, printed(log, "settle_ns")


# model

def adapter_range(tables):
    """Source-CM range, as fractions of VDD, where the adapter still takes up more than half of a CM change at the
    summing nodes, around mid range."""
    holding = []
    for k in range(CM_POINTS - 1):
        dsum = tables["sum_cm"][k + 1] - tables["sum_cm"][k]
        dgate = tables["gate_cm"][k + 1] - tables["gate_cm"][k]
        holding.append(abs(dgate) < 0.5 * abs(dsum))
    middle = round((0.5 - CM_FIRST) / CM_STEP)
    low = middle
    while low > 0 and holding[low - 1]:
        low -= 1
    high = middle
    while high < CM_POINTS - 1 and holding[high]:
        high += 1
    return CM_FIRST + low * CM_STEP, CM_FIRST + high * CM_STEP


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


def write_parameters(folder, corner, loop_fits, stages, tables, swing, span):
    def fill(name, values):
        return [f"    {name}[{k}] = {value:.9g};" for k, value in enumerate(values)]

    title = f"// HAARFA model parameters at {corner}, written by bench/model.py from its block runs (generated)"
    grid = [title,
             f"localparam int LOOP_POINTS = {len(LOOP_CMS)};",
             f"localparam real LOOP_CM_FIRST = {LOOP_CMS[0]};",
             f"localparam real LOOP_CM_STEP = {LOOP_CMS[1] - LOOP_CMS[0]};",
             f"localparam int CM_POINTS = {CM_POINTS};",
             f"localparam real CM_FIRST = {CM_FIRST};",
             f"localparam real CM_STEP = {CM_STEP};",
             f"localparam int SWING_POINTS = {SWING_POINTS};",
             f"localparam real SWING_FIRST = {swing[0][0]:.9g};",
             f"localparam real SWING_STEP = {swing[0][1] - swing[0][0]:.9g};",
             f"localparam real ADAPTER_CM_LOW = {span[0]:.6g};",
             f"localparam real ADAPTER_CM_HIGH = {span[1]:.6g};", ""]
    lines = [title,
             "task automatic load_parameters;",
             "  begin"]
    lines += fill("loop_t0", [fit["t0"] for fit in loop_fits])
    lines += fill("loop_p1_hz", [fit["p1_hz"] for fit in loop_fits])
    lines += fill("loop_p2_hz", [fit["p2_hz"] for fit in loop_fits])
    lines += fill("loop_zero_s", [1 / (2 * math.pi * fit["z_hz"]) for fit in loop_fits])
    lines += fill("stage_gm", [gm for gm, _ in stages])
    lines += fill("stage_i", [current for _, current in stages])
    lines += fill("adapter_hz_at", [fit["adapter_hz"] for fit in loop_fits])
    lines += fill("cm_loop_hz_at", [fit["cm_loop_hz"] for fit in loop_fits])
    lines += fill("cm_gain", tables["gain"])
    lines += fill("cm_vos_mv", tables["vos_mv"])
    lines += fill("cm_gate", tables["gate_cm"])
    lines += fill("cm_out", tables["out_cm"])
    lines += fill("swing_w", swing[1])
    lines += ["  end", "endtask", ""]
    (folder / "haarfa_grid.svh").write_text("\n".join(grid))
    (folder / "haarfa_params.svh").write_text("\n".join(lines))


def icarus(folder, name, dt_ns, plusargs, output):
    binary = folder / f"{name}.vvp"
    compile_log = folder / f"{name}.iverilog.log"
    with open(compile_log, "w") as handle:
        done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), f"-Phaarfa_tb.DT_NS={dt_ns}", "-o", str(binary),
                               str(ROOT / "model/haarfa.sv"), str(ROOT / "model/haarfa_tb.sv")],
                              stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed, see {compile_log}")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["vvp", "-n", str(binary), *plusargs, f"+out={output}"], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or "FAIL" in text or "PASS" not in text:
        raise BenchError(f"the model run {name} failed, see {log}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    env = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    corner, vdd = os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"])

    tables = static_tables(folder, env)
    loop_fits = [loops(folder, env, cm) for cm in LOOP_CMS]
    stages = [first_stage(folder, env, tables, cm) for cm in LOOP_CMS]
    swing = output_stage(tables, loop_fits[1]["t0"])
    span = adapter_range(tables)
    write_parameters(folder, corner, loop_fits, stages, tables, swing, span)

    band, window = 0.8e-3, 0.2e-6
    worst, figures = 0.0, {}
    for cm in LOOP_CMS:
        times, vod, deck_ns = transistor_step(folder, env, cm)
        transistor_ns = 1e9 * measure.step_settling(times, vod, [(2.001e-6, 4e-6), (4.001e-6, 6e-6)], window, band)
        if abs(transistor_ns - deck_ns) > 1.0:
            raise BenchError(f"settling read here ({transistor_ns:.1f} ns) and by the deck ({deck_ns:.1f} ns) differ at cm {cm:g}")
        output = f"model_step_cm{cm:g}.txt"
        icarus(folder, f"model_step_cm{cm:g}", 0.05, ["+mode=step", f"+cm={cm}", f"+vdd={vdd}"], output)
        model_times, (model_vod, _, _) = columns(folder / output, every=1)
        model_ns = measure.step_settling(model_times, model_vod, [(2001.0, 4000.0), (4001.0, 6000.0)], 1e9 * window, band)
        error = 100 * abs(model_ns - transistor_ns) / transistor_ns
        worst = max(worst, error)
        tag = f"cm{cm:g}".replace(".", "")
        figures[f"settle_transistor_{tag}_ns"] = transistor_ns
        figures[f"settle_model_{tag}_ns"] = model_ns
        figures[f"settle_error_{tag}_pct"] = error

    text = icarus(folder, "model_record", 1.0, ["+mode=record", f"+vdd={vdd}"], "model_record.txt")
    _, (record, _, _) = columns(folder / "model_record.txt", every=1)
    figures["thd_dbc"] = measure.thd_dbc(record, periods=10)
    figures["thd_outside_range"] = printed(text, "outside_range_samples")
    figures["adapter_cm_low"], figures["adapter_cm_high"] = span
    figures["settle_error_pct"] = worst
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
