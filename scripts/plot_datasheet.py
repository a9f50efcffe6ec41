#!/usr/bin/env python3
"""Draws the datasheet's figures from the runs of `make plots`, or only those named.

Each bench writes its curves with ngspice's wrdata into its run folder under
build/plots/BENCH/, as pairs of scale and value columns. The corner curves
come from build/model/records.json, written by `make model-records`.
"""

import functools
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

RUNS = Path("build/plots")
RECORDS = Path("build/model/records.json")
FIGURES = Path("doc/figures")
CORNER = "tt_27C_1v80"
SOURCE = "extracted core"


def columns(path):
    """Scale and values of a wrdata file, one value column per vector."""
    if not path.is_file():
        raise FileNotFoundError(f"{path}: run `make plots` first")
    data = numpy.loadtxt(path)
    return data[:, 0], data[:, 1::2]


def run_folder(bench, suffix=""):
    return RUNS / bench / "spec" / bench / f"{CORNER}{suffix}"


def save(figure, axes, title, name):
    for axis in axes:
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(FIGURES / name, dpi=80)


@functools.cache
def records():
    if not RECORDS.is_file():
        raise FileNotFoundError(f"{RECORDS}: run `make model-records` first")
    return json.loads(RECORDS.read_text())


def passband(corners):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, record in corners.items():
        response = record["response"]
        axis.semilogx(response["frequency"], response["transistors_db"], label=corner)
    axis.set_xlim(1e-2, 1e6)
    axis.set_ylim(0, 40)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / (INP - INN) (dB)")
    axis.legend(loc="lower center")
    save(figure, [axis], f"Passband ({SOURCE})", "passband.png")


def model_against_transistors(corners):
    figure, (gain, error) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner, record in corners.items():
        response = record["response"]
        frequency = numpy.array(response["frequency"])
        transistors = numpy.array(response["transistors_db"])
        model = numpy.array(response["model_db"])
        line, = gain.semilogx(frequency, transistors, label=f"{corner}, transistors")
        gain.semilogx(frequency, model, linestyle="--", color=line.get_color(), label=f"{corner}, model")
        error.semilogx(frequency, model - transistors, color=line.get_color(), label=corner)
    gain.set_xlim(1e-2, 1e6)
    gain.set_ylim(0, 40)
    gain.set_ylabel("gain (dB)")
    gain.legend(fontsize=7, loc="lower center")
    error.set_ylim(-0.5, 0.5)
    error.axhspan(-0.3, 0.3, color="green", alpha=0.08)
    error.set_ylabel("model - transistors (dB)")
    error.set_xlabel("frequency (Hz)")
    save(figure, [gain, error], f"Model against the channel ({SOURCE})", "model.png")


def noise_density(corners):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, record in corners.items():
        noise = record["noise"]
        line, = axis.loglog(noise["frequency"], noise["total_nv"], label=f"{corner}, total")
        axis.loglog(noise["frequency"], noise["opamp_nv"], linestyle="--", color=line.get_color(),
                    label=f"{corner}, op-amp x noise factor")
    axis.axvspan(0.5, 500, color="grey", alpha=0.08)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=7)
    save(figure, [axis], f"Input noise density, model ({SOURCE})", "noise_density.png")


def loop_gain():
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for name, label in (("loop_amplifier.txt", "amplifier"), ("loop_settle.txt", "fast-settle")):
        frequency, values = columns(run_folder("stability") / name)
        magnitude.semilogx(frequency, values[:, 0], label=label)
        phase.semilogx(frequency, values[:, 1], label=label)
    magnitude.axhline(0, color="grey", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 100)
    magnitude.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    save(figure, [magnitude, phase], f"Loop gain at tt_27C_1v80 (stability bench, {SOURCE})",
         "loop_gain.png")


def wake():
    time, values = columns(run_folder("wake", "_eoffset_0.3") / "wake.txt")
    figure, (output, ready) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    output.plot(1e3 * time, 1e3 * values[:, 0], label="SETTLE_COUNT 0")
    output.plot(1e3 * time, 1e3 * values[:, 1], label="SETTLE_COUNT 15")
    output.set_ylim(-6, 6)
    output.axhspan(-5, 5, color="green", alpha=0.08)
    output.set_ylabel("OUT - VREF (mV)")
    output.legend(loc="lower left")
    ready.plot(1e3 * time, values[:, 2], label="READY, count 0")
    ready.plot(1e3 * time, values[:, 3], label="READY, count 15")
    ready.set_ylabel("READY (V)")
    ready.set_xlabel("time (ms); EN rises at 0.3 ms with +/-0.3 V electrode offset")
    save(figure, [output, ready], f"Wake-up at tt_27C_1v80 (wake bench, {SOURCE})", "wake.png")


def channel():
    time, values = columns(run_folder("channel") / "channel.txt")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(1e3 * time, 1e3 * values[:, 0], label="OUT - VREF")
    axis.plot(1e3 * time, 50e3 * (values[:, 1] - 0.6), label="50 x (INP - INN - 0.6 V)", linestyle="--")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("mV")
    axis.legend(loc="lower right")
    save(figure, [axis], f"Whole channel at tt_27C_1v80 (channel bench, {SOURCE})", "channel.png")


def recovery():
    time, values = columns(run_folder("recovery", "_step_0.01") / "recovery.txt")
    figure, (output, ready) = plt.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    output.plot(1e3 * time, 1e3 * values[:, 0], label="OUT - VREF")
    output.set_ylabel("OUT - VREF (mV)")
    output.set_ylim(-100, 600)
    ready.plot(1e3 * time, values[:, 1], label="READY")
    ready.plot(1e3 * time, values[:, 2], label="OUT_HIGH", linestyle="--")
    ready.set_ylabel("V")
    ready.set_xlabel("time (ms); +10 mV steps at 11.3 and 61.3 ms, EN at 0.1 ms")
    ready.legend(loc="center right", fontsize=7)
    save(figure, [output, ready], f"Recovery at tt_27C_1v80 (recovery bench, {SOURCE})",
         "recovery.png")


FIGURES_BY_NAME = {
    "passband": lambda: passband(records()),
    "model": lambda: model_against_transistors(records()),
    "noise_density": lambda: noise_density(records()),
    "loop_gain": loop_gain,
    "wake": wake,
    "channel": channel,
    "recovery": recovery,
}


def main(names):
    FIGURES.mkdir(parents=True, exist_ok=True)
    unknown = [name for name in names if name not in FIGURES_BY_NAME]
    if unknown:
        raise ValueError(f"no figure named {', '.join(unknown)}")
    for name in names or FIGURES_BY_NAME:
        FIGURES_BY_NAME[name]()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError, IndexError, KeyError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
