#!/usr/bin/env python3
# Datasheet plots
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import plot as layout_plot  # noqa: E402
import sndr  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE = (5.0, 3.2)


def run_folder(runs, bench, corner):
    folder = os.path.join(runs, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit(f"error: no run of {bench} at {corner} in {runs}; run 'make datasheet' first")
    return folder


def load(runs, bench, corner, name):
    path = os.path.join(run_folder(runs, bench, corner), name)
    if not os.path.isfile(path):
        raise SystemExit(f"error: {path} is missing")
    return np.loadtxt(path)


def save(figure, name):
    path = os.path.join(ROOT, "doc", name)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"plots: wrote doc/{name}", flush=True)


def step_plot(runs):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        data = load(runs, "integ", corner, "integ.dat")
        time, x1 = data[:, 0], data[:, 1]
        axis.plot(1e6 * time, x1, label=corner, linewidth=1)
    axis.set_xlim(2.9, 5.2)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("x1 (V)")
    axis.set_title("First integrator, +-0.4 V steps (extracted op-amp)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, "integrator-step.png")


def wake_plot(runs):
    data = load(runs, "wake", "tt", "wake.dat")
    time = 1e6 * data[:, 0]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, data[:, 1], label="en", linewidth=1)
    axis.plot(time, data[:, 3], label="dv", linewidth=1)
    axis.plot(time, data[:, 5], label="x1", linewidth=1)
    axis.plot(time, data[:, 7], label="x2", linewidth=1)
    axis.set_xlim(0, 14)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Wake-up at tt (extracted op-amp)")
    axis.grid(alpha=0.3)
    axis.legend(loc="right")
    save(figure, "wake-up.png")


def loop_plot(runs):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5.0, 4.2), sharex=True)
    for corner in CORNERS:
        data = load(runs, "opamp_loop", corner, "opamp_loop.dat")
        frequency, magnitude, angle = data[:, 0], data[:, 1], data[:, 3]
        gain.semilogx(frequency, magnitude, label=corner, linewidth=1)
        phase.semilogx(frequency, angle, label=corner, linewidth=1)
    gain.axhline(0, color="gray", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.set_title("First op-amp's loop in its integrator (extracted)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    gain.legend()
    save(figure, "opamp-loop.png")


def spectrum_plot(runs):
    record = os.path.join(run_folder(runs, "sndr", "tt"), "tone_m3.bits")
    if not os.path.isfile(record):
        raise SystemExit(f"error: the sndr run left no {record}")
    bits, fs = sndr.read_bits(record)
    window = sndr.window("blackman-harris", bits.size)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    full_scale = sndr.lobe_power_of_sine(window, 4)
    frequency = np.arange(power.size) * fs / bits.size
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axis.axvline(4000, color="gray", linewidth=0.5)
    axis.set_xlim(fs / bits.size, fs / 2)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS per bin")
    axis.set_title(f"Model at tt, 1 kHz at -3 dBFS, {bits.size} points")
    axis.grid(alpha=0.3, which="both")
    save(figure, "model-spectrum.png")


def sweep_plot(runs):
    folder = run_folder(runs, "sndr", "tt")
    with open(os.path.join(folder, "command.log")) as log:
        text = log.read()
    points = []
    decisions = None
    for line in text.splitlines():
        if line.startswith("sndr:") and "model runs of" in line:
            decisions = int(line.split("model runs of")[1].split()[0])
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].startswith("sndr_m") and words[0].endswith("_db"):
            points.append((-float(words[0][6:-3]), float(words[1])))
    if len(points) < 3:
        raise SystemExit(f"error: the sndr run in {folder} printed no amplitude sweep")
    if decisions is None:
        raise SystemExit(f"error: the sndr run in {folder} did not say how many decisions it ran")
    points.sort()
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", linewidth=1)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 4 kHz (dB)")
    axis.set_title(f"Model SNDR against amplitude at tt, {decisions} points")
    axis.grid(alpha=0.3)
    save(figure, "sndr-amplitude.png")


def layout_picture():
    source = os.path.join(ROOT, "build", "gds", "opamp.gds")
    if not os.path.isfile(source):
        raise SystemExit("error: build/gds/opamp.gds is missing; run 'make gds' first")
    layout_plot.draw(source, os.path.join(ROOT, "doc", "opamp-layout.png"))


def main():
    runs = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "datasheet")
    print(f"plots: reading runs in {runs}", flush=True)
    step_plot(runs)
    wake_plot(runs)
    loop_plot(runs)
    spectrum_plot(runs)
    sweep_plot(runs)
    layout_picture()
    return 0


if __name__ == "__main__":
    sys.exit(main())
