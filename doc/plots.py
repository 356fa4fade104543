#!/usr/bin/env python3
"""Datasheet plots from the run folders of the last `signoff run signoff/haarfa.toml`: make plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/haarfa/spec"
OUT = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "fast_hot")


def table(path, every=2):
    """Value columns of a wrdata file, whose vectors each repeat the scale."""
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], every)]


def complex_table(path):
    data = np.loadtxt(path, ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def figure(height=3.2):
    fig, ax = plt.subplots(figsize=(6.4, height), dpi=100)
    ax.grid(True, alpha=0.3)
    return fig, ax


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)


def step_response():
    fig, axes = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for ax, gain, run, suffix in ((axes[0], 2, "cm_0.5", ""), (axes[1], 4, "cm_0.5_g4_1", "_g4")):
        for corner, color in zip(CORNERS, ("C0", "C1", "C2")):
            times, (vod,) = table(RUNS / f"step/{corner}_{run}/step.txt")
            ax.plot(1e9 * (times - 2.001e-6), vod, color=color, label=f"{corner}, transistors")
            model = np.loadtxt(RUNS / f"model/{corner}/model_step_cm05{suffix}.txt", ndmin=2)
            ax.plot(model[:, 0] - 2001.0, model[:, 1], color=color, linestyle="--", label=f"{corner}, model")
        ax.set_xlim(-20, 300)
        ax.set_xlabel("time after the input edge (ns)")
        ax.set_title(f"gain {gain}", fontsize=9)
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("OUTP - OUTN (V)")
    axes[0].legend(fontsize=6, ncol=1)
    fig.suptitle("0.8 Vppd output step, source CM VDD/2", fontsize=10)
    save(fig, "step_response.png")


def loop_gains():
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    for name, label in (("dm", "differential"), ("adapter", "input CM adapter"), ("cm", "output CM")):
        freqs, gain = complex_table(RUNS / f"loops/tt_cm_0.5/loops_{name}.txt")
        top.semilogx(freqs, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(freqs, np.degrees(np.unwrap(np.angle(gain))), label=label)
    top.axhline(0, color="k", linewidth=0.6)
    bottom.axhline(-180, color="k", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Loop gains at tt, source CM VDD/2")
    top.legend(fontsize=7)
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
    save(fig, "loop_gains.png")


def offset_samples():
    fig, ax = figure()
    folders = sorted(RUNS.glob("dc/tt_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(folders) != 30:
        raise SystemExit(f"expected 30 dc samples, found {len(folders)}")
    for folder in folders:
        cm, (vos, _) = table(folder / "dc_sweep.txt")
        ax.plot(cm, 1e3 * vos, color="C0", alpha=0.5, linewidth=0.8)
    ax.set_xlabel("source CM / VDD")
    ax.set_ylabel("input offset (mV)")
    ax.set_title("Offset against source CM, 30 mismatch samples at tt")
    save(fig, "offset_samples.png")


def pin_current():
    fig, ax = figure()
    for corner in CORNERS:
        cm, (_, current) = table(RUNS / f"dc/{corner}/dc_sweep.txt")
        ax.plot(cm, current, label=corner)
    ax.set_xlabel("source CM / VDD")
    ax.set_ylabel("current into each input pin (uA)")
    ax.set_title("Input-pin current, Vid 0")
    ax.legend(fontsize=7)
    save(fig, "pin_current.png")


INSTANCES = {"xbias": "haarfa_bias", "xgain": "haarfa_gain", "xin": "haarfa_input", "xfold": "haarfa_fold",
             "xoutp": "haarfa_out", "xoutn": "haarfa_out", "xcmfb": "haarfa_cmfb"}


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return f"{float(text[:-1]) * scale[text[-1]]:g}u"
    return f"{float(text) * 1e6:g}u"


def extracted_devices():
    """Kind and size of each device of the extracted blocks, since extraction renumbers them."""
    found = {}
    for instance, cell in INSTANCES.items():
        for line in (ROOT / f"build/signoff/haarfa/netlists/{cell}.spice").read_text().splitlines():
            match = re.match(r"(?i)^(x\w+) .* (rppd|sg13_lv_nmos|sg13_lv_pmos|cap_cmim) (.*)", line)
            if match:
                size = dict(re.findall(r"(\w+)=(\S+)", match[3]))
                w, l = (microns(size[key]) if key in size else "?" for key in ("w", "l"))
                found[f"{instance}_{match[1].lower()}"] = f"{match[2]} {w}/{l}"
    return found


def noise_spectrum():
    fig, ax = figure(height=4.0)
    folder = RUNS / "noise/tt_cm_1"
    freqs, (density,) = table(folder / "noise_spectrum.txt")
    ax.loglog(freqs, 1e9 * density)
    shares = re.findall(r"(?m)^share_(\w+)_nv\s*=\s*(\S+)", (folder / "post.log").read_text())
    top = sorted(((float(value), name) for name, value in shares), reverse=True)[:12]
    devices = extracted_devices()
    text = "largest shares at 100 kHz (nV/rtHz):\n" + "\n".join(
        f"{name} {devices.get(name, '')}  {value:.1f}" for value, name in top)
    ax.text(0.98, 0.97, text, transform=ax.transAxes, fontsize=6, ha="right", va="top", family="monospace")
    ax.axvline(1e5, color="k", linewidth=0.6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title("Input-referred noise at tt, source CM VDD, 1 kOhm sources")
    save(fig, "noise_spectrum.png")


def cm_step_response():
    fig, (rise, fall) = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    for corner in CORNERS:
        times, (vod, _) = table(RUNS / f"cm_step/{corner}/cm_step.txt")
        for ax, edge, end in ((rise, 20.005e-6, 24e-6), (fall, 24.005e-6, 28e-6)):
            window = (times >= edge - 0.1e-6) & (times <= end)
            final = vod[(times >= end - 0.2e-6) & (times <= end)].mean()
            ax.plot(1e9 * (times[window] - edge), 1e3 * (vod[window] - final), label=corner, linewidth=0.8)
    for ax, title in ((rise, "source CM 0 to VDD"), (fall, "source CM VDD to 0")):
        ax.axhspan(-0.2, 0.2, color="k", alpha=0.1)
        ax.set_xlim(-50, 600)
        ax.set_ylim(-5, 5)
        ax.set_xlabel("time after the edge (ns)")
        ax.set_title(title, fontsize=9)
        ax.grid(True, alpha=0.3)
    rise.set_ylabel("Vod error (mV), band 0.2 mV")
    rise.legend(fontsize=7)
    save(fig, "cm_step.png")


def thd_spectrum():
    fig, ax = figure()
    for corner in ("tt", "fast_hot"):
        record = np.loadtxt(RUNS / f"model/{corner}/model_record.txt", ndmin=2)[:, 1]
        spectrum = np.abs(np.fft.rfft(record)) / len(record) * 2
        freqs = np.arange(len(spectrum)) * 1e6 / len(record)
        ax.plot(1e-3 * freqs, 20 * np.log10(np.maximum(spectrum, 1e-12) / spectrum[10]), label=corner, linewidth=0.8)
    ax.set_xlim(0, 120)
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBc")
    ax.set_title("Model record, 1.6 Vppd at 10 kHz, source CM swept")
    ax.legend(fontsize=7)
    save(fig, "thd_spectrum.png")


if __name__ == "__main__":
    if not RUNS.is_dir():
        sys.exit(f"no runs in {RUNS}: run make test first")
    step_response()
    loop_gains()
    offset_samples()
    pin_current()
    noise_spectrum()
    cm_step_response()
    thd_spectrum()
