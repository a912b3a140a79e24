"""The datasheet's curves, drawn from the folder of one signoff run.

Usage: datasheet_plots.py RUN_FOLDER OUTPUT_FOLDER LABEL
RUN_FOLDER is build/signoff/rimcalamp after `signoff run`, or the folder given
to `signoff sim --out`. LABEL names that run on every PNG.
"""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import figures  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]
SIZE = (6.4, 3.6)
DPI = 100


def corner_folders(run, bench):
    folder = os.path.join(run, "spec", bench)
    if not os.path.isdir(folder):
        raise figures.FigureError(f"missing bench folder {folder}")
    return folder


def save(figure, output, name, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout()
    path = os.path.join(output, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def closed_loop(run, output, source):
    folder = corner_folders(run, "ac")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, (out, vref) = figures.read_complex(os.path.join(folder, corner, "closed_loop.txt"), 2)
        response = out - vref
        bandwidth = figures.bandwidth(frequency, response) / 1e6
        axis.semilogx(frequency, 20 * np.log10(np.abs(response)), label=f"{corner}, {bandwidth:.1f} MHz")
    axis.axhline(20 * math.log10(4) - 3, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlim(1e5, 2e9)
    axis.set_ylim(-20, 20)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("out / inp (dB)")
    axis.set_title("Closed-loop response, gain 4 into 2 pF and 10 kOhm")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    return save(figure, output, "closed_loop.png", source)


def loop_gain(run, output, source):
    folder = corner_folders(run, "ac")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        path = os.path.join(folder, corner)
        frequency, (forward, probe_side) = figures.read_complex(os.path.join(path, "tian_voltage.txt"), 2)
        _, (probe_current,) = figures.read_complex(os.path.join(path, "tian_current.txt"), 1)
        loop = figures.tian_loop_gain(forward, probe_side, probe_current)
        _, margin = figures.phase_margin(frequency, loop)
        upper.semilogx(frequency, 20 * np.log10(np.abs(loop)), label=f"{corner}, {margin:.1f} deg")
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(loop))))
    upper.axhline(0, color="0.6", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    upper.set_title("Loop gain and phase (Tian probe at out)")
    upper.legend(fontsize=7)
    lower.axhline(-180, color="0.6", linewidth=0.8)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_xlim(1e5, 2e9)
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    return save(figure, output, "loop_gain.png", source)


def worst_thd(run):
    """The thd folder of the highest THD, so that the spectrum shows the worst corner."""
    folder = corner_folders(run, "thd")
    found = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name, "sine.txt")
        if not os.path.isdir(os.path.join(folder, name)):
            continue
        time, (out,) = figures.read_real(path, 1)
        found.append((figures.thd_dbc(figures.harmonics(time, out, 1e6, 2)), name))
    if not found:
        raise figures.FigureError(f"no thd runs in {folder}")
    return max(found)[1]


def thd_spectrum(run, output, source, worst):
    folder = os.path.join(corner_folders(run, "thd"), worst)
    time, (out,) = figures.read_real(os.path.join(folder, "sine.txt"), 1)
    amplitudes = figures.harmonics(time, out, 1e6, 2)
    levels = 20 * np.log10(np.maximum(amplitudes, 1e-30) / amplitudes[0])
    figure, axis = plt.subplots(figsize=SIZE)
    orders = np.arange(1, len(amplitudes) + 1)
    axis.bar(orders, levels + 120, bottom=-120, width=0.5)
    axis.axhline(-60, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xticks(orders)
    axis.set_xlabel("harmonic of 1 MHz")
    axis.set_ylabel("dBc")
    axis.set_ylim(-120, 5)
    axis.set_title(f"Output spectrum at {worst.replace('_vdd_', ', ')} V, "
                   f"{2 * amplitudes[0]:.2f} Vpp, THD {figures.thd_dbc(amplitudes):.1f} dBc")
    axis.grid(True, axis="y", linewidth=0.3)
    return save(figure, output, "thd_spectrum.png", source)


def read_calibration(path):
    data = figures.read_columns(path, 28)
    time = data[:, 0]
    out, vref, done, sign = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    rail = np.max(done)
    if rail <= 0:
        raise figures.FigureError(f"{path}: done never rises")
    magnitude = np.zeros_like(time)
    for k, column in enumerate(range(9, 28, 2)):
        magnitude += (data[:, column] > rail / 2) * 2 ** (9 - k)
    signed = np.where(sign > rail / 2, 1, -1) * magnitude
    return time, out - vref, done > rail / 2, signed


def calibration(run, output, source, sample):
    folder = os.path.join(corner_folders(run, "cal"), sample)
    time, offset, done, code = read_calibration(os.path.join(folder, "calibration.txt"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    upper.plot(time * 1e6, offset, linewidth=0.8)
    upper.set_ylabel("out - vref (V)")
    upper.set_title(f"Power-up calibration, {sample.replace('_sample_', ' sample ')}")
    lower.step(time * 1e6, code, where="post", linewidth=0.8)
    lower.set_ylabel("trim code (sign times magnitude)")
    lower.set_xlabel("time (us)")
    rise = time[np.argmax(done)] if np.any(done) else None
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
        if rise is not None:
            axis.axvline(rise * 1e6, color="0.6", linewidth=0.8, linestyle=":")
    return save(figure, output, "calibration.png", source)


def read_printed(path, names):
    if not os.path.isfile(path):
        raise figures.FigureError(f"missing {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            name, equals, text = line.partition(" = ")
            if equals and name in names:
                try:
                    values[name] = float(text)
                except ValueError:
                    raise figures.FigureError(f"{path}: unreadable {name}")
    missing = [name for name in names if name not in values]
    if missing:
        raise figures.FigureError(f"{path}: no {', '.join(missing)}")
    return values


def offsets(run, output, source):
    folder = corner_folders(run, "cal")
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        samples = sorted(name for name in os.listdir(folder) if name.startswith(corner + "_sample_"))
        points = [read_printed(os.path.join(folder, name, "run.log"), ("offset_raw_mv", "offset_signed_mv"))
                  for name in samples]
        if points:
            axis.scatter([point["offset_raw_mv"] for point in points],
                         [point["offset_signed_mv"] for point in points], s=12, label=corner)
    for limit in (-2, 2):
        axis.axhline(limit, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlabel("input-referred offset before calibration (mV)")
    axis.set_ylabel("after calibration (mV)")
    axis.set_title("Offset before and after calibration, each corner and sample")
    axis.set_ylim(-2.2, 2.2)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    return save(figure, output, "offset.png", source)


def noise(run, output, source):
    path = os.path.join(corner_folders(run, "noise"), "tt", "noise_density.txt")
    frequency, (density,) = figures.read_real(path, 1)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, density * 1e9)
    axis.axvline(1e6, color="0.6", linewidth=0.8, linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("Input-referred noise density at tt, from .noise")
    axis.grid(True, which="both", linewidth=0.3)
    return save(figure, output, "noise.png", source)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    run, output, source = arguments
    os.makedirs(output, exist_ok=True)
    try:
        drawn = [
            closed_loop(run, output, source),
            loop_gain(run, output, source),
            thd_spectrum(run, output, source, worst_thd(run)),
            calibration(run, output, source, "tt"),
            offsets(run, output, source),
            noise(run, output, source),
        ]
    except figures.FigureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in drawn:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
