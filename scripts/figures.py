"""Figures from the benches' waveform files, printed as 'name = value' for signoff."""

import math
import os
import re
import sys

import numpy as np


class FigureError(Exception):
    pass


def read_columns(path, columns):
    if not os.path.isfile(path):
        raise FigureError(f"missing file {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(word) for word in line.split()]
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number row")
            if len(values) != columns:
                raise FigureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
            rows.append(values)
    if len(rows) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: value not finite")
    return data


def check_scale(path, data, vectors, width):
    for k in range(1, vectors):
        if not np.array_equal(data[:, width * k], data[:, 0]):
            raise FigureError(f"{path}: vector {k + 1} has its own sweep")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise FigureError(f"{path}: sweep not increasing")


def read_complex(path, vectors):
    """ngspice wrdata of complex vectors: frequency, real, imaginary for each."""
    data = read_columns(path, 3 * vectors)
    check_scale(path, data, vectors, 3)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise FigureError(f"{path}: frequency not positive")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]


def read_real(path, vectors):
    data = read_columns(path, 2 * vectors)
    check_scale(path, data, vectors, 2)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(vectors)]


def log_crossing(frequency, values, level):
    """First frequency where values fall through level, interpolated in log frequency."""
    for k in range(1, len(values)):
        if values[k - 1] >= level > values[k]:
            share = (values[k - 1] - level) / (values[k - 1] - values[k])
            lower, upper = math.log10(frequency[k - 1]), math.log10(frequency[k])
            return 10 ** (lower + share * (upper - lower)), k, share
    raise FigureError(f"no crossing of {level:g}")


def bandwidth(frequency, response):
    magnitude = np.abs(response)
    return log_crossing(frequency, magnitude, magnitude[0] / math.sqrt(2))[0]


def flat_band(frequency, response, tolerance_db=0.1):
    """Highest frequency up to which the magnitude stays within tolerance_db of its first value,
    interpolated in log frequency, and the largest rise above that value over the sweep."""
    magnitude = np.abs(response)
    if not magnitude[0] > 0 or not np.all(np.isfinite(magnitude)):
        raise FigureError("the response has no finite reference value")
    deviation = 20 * np.log10(np.maximum(magnitude, 1e-300) / magnitude[0])
    outside = np.flatnonzero(np.abs(deviation) > tolerance_db)
    if len(outside) == 0:
        raise FigureError(f"the response stays within {tolerance_db:g} dB over the whole sweep")
    k = outside[0]
    if k == 0:
        raise FigureError("the first frequency of the sweep is its own reference")
    lower, upper = abs(deviation[k - 1]), abs(deviation[k])
    share = (tolerance_db - lower) / (upper - lower)
    edge = 10 ** (math.log10(frequency[k - 1]) + share * (math.log10(frequency[k]) - math.log10(frequency[k - 1])))
    return edge, max(0.0, float(np.max(deviation)))


def tian_loop_gain(forward, probe_side, probe_current):
    """Loop gain from a series voltage probe and a shunt current probe (Middlebrook's double injection)."""
    voltage_gain = -forward / probe_side
    current_gain = -probe_current / (1 + probe_current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop):
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise FigureError("loop gain below 1 at the first frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossover, k, share = log_crossing(frequency, magnitude, 1.0)
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossover, 180.0 + phase_at


def gain_at(frequency, values, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise FigureError(f"{target:g} Hz outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def harmonics(time, signal, fundamental, cycles, count=10):
    """Amplitudes of the fundamental and its harmonics over the last whole cycles, resampled evenly."""
    period = 1.0 / fundamental
    end = time[-1]
    start = end - cycles * period
    if start < time[0]:
        raise FigureError("record shorter than the cycles asked for")
    points = 64 * count * cycles
    grid = start + np.arange(points) * (cycles * period / points)
    samples = np.interp(grid, time, signal)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
    return np.array([spectrum[cycles * n] for n in range(1, count + 1)])


def thd_dbc(amplitudes):
    if amplitudes[0] <= 0:
        raise FigureError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitudes[1:] ** 2)))
    return 20 * math.log10(max(distortion, 1e-30) / amplitudes[0])


def ac_figures(folder):
    figures = {}
    frequency, (out, vref) = read_complex(os.path.join(folder, "closed_loop.txt"), 2)
    figures["bw_mhz"] = bandwidth(frequency, out - vref) / 1e6
    figures["gain_ac"] = abs(out[0] - vref[0])
    flat, peaking = flat_band(frequency, out - vref)
    figures["flat_mhz"] = flat / 1e6
    figures["peaking_db"] = peaking

    frequency, (forward, probe_side) = read_complex(os.path.join(folder, "tian_voltage.txt"), 2)
    current_frequency, (probe_current,) = read_complex(os.path.join(folder, "tian_current.txt"), 1)
    if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-9, atol=0):
        raise FigureError("the two probe runs have different sweeps")
    loop = tian_loop_gain(forward, probe_side, probe_current)
    crossover, margin = phase_margin(frequency, loop)
    loop_db = 20 * np.log10(np.abs(loop))
    figures["pm_deg"] = margin
    figures["crossover_mhz"] = crossover / 1e6
    figures["loop_gain_2mhz_db"] = gain_at(frequency, loop_db, 2e6)
    figures["loop_gain_3mhz_db"] = gain_at(frequency, loop_db, 3e6)

    _, (inm, z_current) = read_complex(os.path.join(folder, "rx.txt"), 2)
    figures["rx_ohm"] = abs(inm[0] / z_current[0])

    frequency, (z,) = read_complex(os.path.join(folder, "znode.txt"), 1)
    admittance = 1 / z
    figures["cz_pf"] = admittance[-1].imag / (2 * math.pi * frequency[-1]) * 1e12
    figures["rz_mohm"] = 1 / admittance[0].real / 1e6
    return figures


def thd_figures(folder, fundamental=1e6, cycles=2):
    time, (out,) = read_real(os.path.join(folder, "sine.txt"), 1)
    amplitudes = harmonics(time, out, fundamental, cycles)
    return {
        "thd_dbc": thd_dbc(amplitudes),
        "hd2_dbc": 20 * math.log10(max(amplitudes[1], 1e-30) / amplitudes[0]),
        "hd3_dbc": 20 * math.log10(max(amplitudes[2], 1e-30) / amplitudes[0]),
        "swing_vpp": 2 * amplitudes[0],
    }


def read_named(path):
    if not os.path.isfile(path):
        raise FigureError(f"missing file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if "=" not in line:
                continue
            name, _, text = line.partition("=")
            try:
                values[name.strip()] = float(text)
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number")
    if not values:
        raise FigureError(f"{path}: no values")
    return values


# Logic and gate drivers, held at a rail by fully-on nfet_g5v0d10v5 devices
# whose thermal noise the kit leaves negative, so ngspice prints nan for them.
# Only these may go undefined, and only together below UNDEFINED_LIMIT.
OFF_SIGNAL_PATH = re.compile(
    r"\.(xcomparator|xdown|xup_\w+|xbuffer_\w+)\."
    r"|\.xdac\.(xinner\.)?(xg[np]([sd]\d+|h)_n[ab]|xd[np][dz]\d+_n|xd[np]h_n|xmdoff|xmnh[ko]|xmnrd_\d|xmpin)\."
)

# A share of 1e-3 of the output noise power moves en_nv by 0.05 %, far below
# any margin the noise row is judged with.
UNDEFINED_LIMIT = 1e-3


def device_parts(values):
    """Each device's output noise density. A device whose parts (.id, _thermal and the like)
    hold a negative or undefined value gets nan."""
    parts = {name: value for name, value in values.items()
             if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = {}
    broken = set()
    for name, value in parts.items():
        cuts = [k for k, letter in enumerate(name) if letter in "._" and k > len("onoise")]
        owner = next((name[:k] for k in cuts if name[:k] in parts), None)
        if owner is None:
            devices[name] = value
        elif not (math.isfinite(value) and value >= 0):
            broken.add(owner)
    if not devices:
        raise FigureError("no device noise")
    for name in broken:
        devices[name] = math.nan
    return devices


def noise_shares(values):
    """Each device's share of the output noise power, and the share left to devices without one."""
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise FigureError(f"{name} missing")
        if not values[name] > 0 or not math.isfinite(values[name]):
            raise FigureError(f"{name} is {values[name]}")
    total = values["onoise_spectrum"] ** 2

    shares = {}
    undefined = []
    for name, value in device_parts(values).items():
        label = name[len("onoise"):].lstrip("._")
        if math.isfinite(value) and value >= 0:
            shares[label] = value ** 2 / total
        elif OFF_SIGNAL_PATH.search(name):
            undefined.append(label)
        else:
            raise FigureError(f"negative or undefined noise from {label}: {value}")

    rest = 1 - sum(shares.values())
    if abs(rest) > UNDEFINED_LIMIT:
        raise FigureError(f"{rest:.3g} of the noise power is not accounted for by the devices "
                          f"({len(undefined)} of them undefined)")
    return shares, sorted(undefined), rest


def short_name(name):
    words = [word for word in name.split(".") if not word.startswith("msky130")]
    if words and words[0] in ("m", "r", "c"):
        words = words[1:]
    for level in ("xtop", "xinner"):
        if words and words[0] == level:
            words = words[1:]
    return "_".join(words)


def noise_figures(folder):
    values = read_named(os.path.join(folder, "noise_parts.txt"))
    shares, undefined, rest = noise_shares(values)
    figures = {
        "en_nv": values["inoise_spectrum"] * 1e9,
        "undefined_devices": len(undefined),
        "undefined_share_ppm": 1e6 * rest,
    }
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share < 0.01:
            break
        figures["share_pct_" + short_name(name)] = 100 * share
    if undefined:
        shown = " ".join(short_name(name) for name in undefined[:8])
        more = f" and {len(undefined) - 8} more" if len(undefined) > 8 else ""
        figures["notes"] = [f"undefined noise, off the signal path: {shown}{more}"]
    return figures


BENCHES = {"ac": ac_figures, "thd": thd_figures, "noise": noise_figures}


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print("usage: figures.py {ac,thd,noise} [folder]", file=sys.stderr)
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("figures: no folder and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[arguments[0]](folder)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for note in figures.pop("notes", []):
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
