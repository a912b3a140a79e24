import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import figures  # noqa: E402


def sweep():
    return np.logspace(4, 9, 401)


def test_bandwidth_single_pole():
    frequency = sweep()
    response = 4 / (1 + 1j * frequency / 50e6)
    assert figures.bandwidth(frequency, response) == pytest.approx(50e6, rel=5e-3)


def test_bandwidth_takes_first_of_two_crossings():
    frequency = sweep()
    corners = [4, 7, 7.3, 7.6, 8, 8.6, 9]
    levels = [4, 4, 2, 4, 4, 1, 1]
    response = np.interp(np.log10(frequency), corners, levels) + 0j
    first = 10 ** (7 + 0.3 * (4 - 4 / math.sqrt(2)) / 2)
    assert figures.bandwidth(frequency, response) == pytest.approx(first, rel=1e-6)


def test_phase_margin_two_poles():
    frequency = sweep()
    loop = 10 / (1 + 1j * frequency / 1e6) ** 2
    crossover, margin = figures.phase_margin(frequency, loop)
    assert crossover == pytest.approx(3e6, rel=1e-2)
    assert margin == pytest.approx(180 - 2 * math.degrees(math.atan(3)), abs=0.3)


def test_phase_margin_needs_gain_above_one():
    frequency = sweep()
    with pytest.raises(figures.FigureError):
        figures.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def probe_runs(amplifier):
    """Both probe runs of a loop: gain -A from a halving divider, 1 kOhm out into 2 kOhm."""
    probe_side = -1 / (1.5 + amplifier / 2)
    forward = probe_side + 1
    node = 1 / (0.0005 + (1 + amplifier / 2) / 1000)
    probe_current = -(node + amplifier * node / 2) / 1000
    return forward, probe_side, probe_current


def test_tian_against_known_return_ratio():
    frequency = sweep()
    amplifier = 100 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 30e6))
    loop = figures.tian_loop_gain(*probe_runs(amplifier))
    assert np.allclose(loop, amplifier / 3, rtol=1e-9)


def test_tian_sign_of_positive_feedback():
    loop = figures.tian_loop_gain(*probe_runs(np.array([-100.0 + 0j])))
    assert loop[0].real == pytest.approx(-100 / 3)


def test_harmonics_known_distortion():
    time = np.sort(np.concatenate([np.linspace(0, 5e-6, 3001), np.random.default_rng(1).uniform(0, 5e-6, 500)]))
    phase = 2 * math.pi * 1e6 * time
    signal = 2.5 + 0.5 * np.sin(phase) + 0.005 * np.sin(2 * phase + 0.3) + 0.0005 * np.sin(3 * phase)
    amplitudes = figures.harmonics(time, signal, 1e6, 4)
    assert amplitudes[0] == pytest.approx(0.5, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.005, rel=1e-2)
    assert amplitudes[2] == pytest.approx(0.0005, rel=5e-2)
    assert figures.thd_dbc(amplitudes) == pytest.approx(20 * math.log10(math.hypot(0.01, 0.001)), abs=0.1)


def sine_file(folder, second, third, peak=0.5):
    time = np.linspace(0, 3e-6, 3001)
    phase = 2 * math.pi * 1e6 * time
    signal = 2.25 + peak * (np.sin(phase) + second * np.sin(2 * phase + 0.4) + third * np.cos(3 * phase))
    write(folder, "sine.txt", "".join(f"{t:.9e} {v:.12e}\n" for t, v in zip(time, signal)))


@pytest.mark.parametrize("second, third", [(10 ** (-50 / 20), 10 ** (-70 / 20)), (10 ** (-70 / 20), 10 ** (-50 / 20))])
def test_thd_figures_hd2_and_hd3_in_both_orders(tmp_path, second, third):
    sine_file(tmp_path, second, third)
    result = figures.thd_figures(str(tmp_path))
    assert result["hd2_dbc"] == pytest.approx(20 * math.log10(second), abs=0.05)
    assert result["hd3_dbc"] == pytest.approx(20 * math.log10(third), abs=0.05)
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(math.hypot(second, third)), abs=0.05)
    assert result["swing_vpp"] == pytest.approx(1.0, rel=1e-4)


def test_thd_swing_follows_the_fundamental(tmp_path):
    sine_file(tmp_path, 0.01, 0.001, peak=0.55)
    assert figures.thd_figures(str(tmp_path))["swing_vpp"] == pytest.approx(1.1, rel=1e-4)


def test_harmonics_needs_enough_record():
    time = np.linspace(0, 2e-6, 100)
    with pytest.raises(figures.FigureError):
        figures.harmonics(time, np.sin(2 * math.pi * 1e6 * time), 1e6, 4)


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_complex(str(tmp_path / "absent.txt"), 1)
    assert figures.main(["ac", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    "1e3 1 0\n",
    "1e3 1 0\n1e4 nan 0\n",
    "1e3 1 0\n1e4 1 inf\n",
    "1e3 1 0\n1e4 nan-ish 0\n",
    "1e3 1 0\n1e4 1\n",
    "frequency v(out)\n1e3 1 0\n1e4 1 0\n",
    "1e4 1 0\n1e3 1 0\n",
    "0 1 0\n1e3 1 0\n",
])
def test_bad_sweep_files_fail(tmp_path, text):
    path = write(tmp_path, "bad.txt", text)
    with pytest.raises(figures.FigureError):
        figures.read_complex(path, 1)


@pytest.mark.parametrize("text", ["", "1e-6 2.5\n", "0 2.5\n1e-9 nan\n", "0 2.5\n1e-9 2.5 2.5\n", "0 2.5\n0 2.6\n"])
def test_bad_sine_file_fails_the_post(tmp_path, text):
    write(tmp_path, "sine.txt", text)
    assert figures.main(["thd", str(tmp_path)]) == 1


def test_vectors_with_their_own_sweeps_fail(tmp_path):
    path = write(tmp_path, "two.txt", "1e3 1 0 1e3 1 0\n1e4 1 0 2e4 1 0\n")
    with pytest.raises(figures.FigureError):
        figures.read_complex(path, 2)


def test_gain_at_inside_the_sweep_only():
    frequency = np.logspace(5, math.log10(2.5e6), 60)
    values = 20 * np.log10(frequency)
    assert figures.gain_at(frequency, values, 2e6) == pytest.approx(20 * math.log10(2e6))
    for target in (3e6, 5e4):
        with pytest.raises(figures.FigureError):
            figures.gain_at(frequency, values, target)


def rows(frequency, *vectors):
    lines = []
    for k, f in enumerate(frequency):
        words = []
        for vector in vectors:
            words += [f, vector[k].real, vector[k].imag]
        lines.append(" ".join(f"{w:.12e}" for w in words))
    return "\n".join(lines) + "\n"


def ac_folder(folder, current_frequency=None):
    """Closed loop 4/(1 + jf/80 MHz), and a loop gain of 100/((1 + jf/1 MHz)(1 + jf/300 MHz))."""
    frequency = sweep()
    closed = 4 / (1 + 1j * frequency / 80e6)
    amplifier = 300 / ((1 + 1j * frequency / 1e6) * (1 + 1j * frequency / 300e6))
    forward, probe_side, probe_current = probe_runs(amplifier)
    write(folder, "closed_loop.txt", rows(frequency, closed + 2.5, np.full_like(closed, 2.5)))
    write(folder, "tian_voltage.txt", rows(frequency, forward, probe_side))
    current_frequency = frequency if current_frequency is None else current_frequency
    write(folder, "tian_current.txt", rows(current_frequency, probe_current))
    write(folder, "rx.txt", "1e5 100 0 1e5 -1 0\n1e6 100 0 1e6 -1 0\n")
    z_frequency = [1e5, 1e7]
    z = [1 / (1 / 1e6 + 2j * math.pi * f * 0.9e-12) for f in z_frequency]
    write(folder, "znode.txt", "".join(f"{f} {v.real} {v.imag}\n" for f, v in zip(z_frequency, z)))
    return frequency, amplifier / 3


def test_ac_figures_from_files(tmp_path):
    frequency, loop = ac_folder(tmp_path)
    result = figures.ac_figures(str(tmp_path))
    assert result["bw_mhz"] == pytest.approx(80, rel=5e-3)
    assert result["gain_ac"] == pytest.approx(4, rel=1e-6)
    # one pole at 80 MHz falls 0.1 dB at 80 MHz * sqrt(10^0.01 - 1)
    assert result["flat_mhz"] == pytest.approx(80 * math.sqrt(10 ** 0.01 - 1), rel=5e-3)
    assert result["peaking_db"] == 0
    assert result["rx_ohm"] == pytest.approx(100)
    assert result["cz_pf"] == pytest.approx(0.9, rel=1e-6)
    assert result["rz_mohm"] == pytest.approx(1.0, rel=1e-6)
    crossover, margin = figures.phase_margin(frequency, loop)
    assert result["pm_deg"] == pytest.approx(margin, abs=1e-6)
    assert result["crossover_mhz"] == pytest.approx(crossover / 1e6, rel=1e-9)
    assert result["crossover_mhz"] == pytest.approx(100, rel=0.05)
    assert result["loop_gain_2mhz_db"] == pytest.approx(40 - 10 * math.log10(5), abs=0.02)
    assert result["loop_gain_3mhz_db"] == pytest.approx(40 - 10 * math.log10(10), abs=0.02)


@pytest.mark.parametrize("change", [lambda f: f * 1.001, lambda f: f[:-1]])
def test_ac_probe_runs_with_unequal_sweeps_fail(tmp_path, change):
    ac_folder(tmp_path, change(sweep()))
    with pytest.raises(figures.FigureError):
        figures.ac_figures(str(tmp_path))


NOISE = """frequency = 1.000000e+06
inoise_spectrum = 8.0e-09
onoise.m.xtop.xcore.xmn2.msky130_fd_pr__nfet_g5v0d10v5 = 3.0e-08
onoise.m.xtop.xcore.xmn2.msky130_fd_pr__nfet_g5v0d10v5.id = 2.9e-08
onoise.m.xtop.xcore.xmn2.msky130_fd_pr__nfet_g5v0d10v5.1overf = 7.0e-09
onoise_r.xtop.xfeedback.xrf.rbody = 4.0e-08
onoise_r.xtop.xfeedback.xrf.rbody_thermal = 4.0e-08
onoise_spectrum = 5.0e-08
"""


def test_noise_shares_known_split(tmp_path):
    write(tmp_path, "noise_parts.txt", NOISE)
    result = figures.noise_figures(str(tmp_path))
    assert result["en_nv"] == pytest.approx(8.0)
    assert result["share_pct_xfeedback_xrf_rbody"] == pytest.approx(64.0)
    assert result["share_pct_xcore_xmn2"] == pytest.approx(36.0)


def test_noise_negative_or_nan_share_fails(tmp_path):
    write(tmp_path, "noise_parts.txt", NOISE.replace("= 7.0e-09", "= nan"))
    with pytest.raises(figures.FigureError):
        figures.noise_figures(str(tmp_path))
    write(tmp_path, "noise_parts.txt", NOISE.replace("= 7.0e-09", "= -7.0e-09"))
    with pytest.raises(figures.FigureError):
        figures.noise_figures(str(tmp_path))


def test_noise_parts_must_add_up(tmp_path):
    write(tmp_path, "noise_parts.txt", NOISE.replace("rbody = 4.0e-08", "rbody = 2.0e-08"))
    with pytest.raises(figures.FigureError):
        figures.noise_figures(str(tmp_path))
    write(tmp_path, "noise_parts.txt", NOISE.replace("inoise_spectrum = 8.0e-09\n", ""))
    with pytest.raises(figures.FigureError):
        figures.noise_figures(str(tmp_path))


SWITCH = """onoise.m.xtop.xinner.xcomparator.xgc_na.msky130_fd_pr__nfet_g5v0d10v5 = -nan
onoise.m.xtop.xinner.xcomparator.xgc_na.msky130_fd_pr__nfet_g5v0d10v5.id = -nan
"""


@pytest.mark.parametrize("total, passes", [("5.002e-08", True), ("5.006e-08", False), ("4.994e-08", False)])
def test_noise_undefined_switch_bounded_from_the_total(tmp_path, total, passes):
    write(tmp_path, "noise_parts.txt", (NOISE + SWITCH).replace("onoise_spectrum = 5.0e-08", "onoise_spectrum = " + total))
    if not passes:
        with pytest.raises(figures.FigureError):
            figures.noise_figures(str(tmp_path))
        return
    result = figures.noise_figures(str(tmp_path))
    assert result["undefined_devices"] == 1
    assert result["undefined_share_ppm"] == pytest.approx(1e6 * (1 - (5 / 5.002) ** 2), rel=1e-6)
    assert result["en_nv"] == pytest.approx(8.0)


def test_noise_undefined_device_in_the_signal_path_fails(tmp_path):
    write(tmp_path, "noise_parts.txt", NOISE + SWITCH.replace("xcomparator.xgc_na", "xcore.xmn1"))
    with pytest.raises(figures.FigureError):
        figures.noise_figures(str(tmp_path))


def test_noise_post_names_the_undefined_devices(tmp_path, capsys):
    write(tmp_path, "noise_parts.txt", NOISE + SWITCH + SWITCH.replace("xcomparator.xgc_na", "xdac.xgnd3_nb")
                                        + SWITCH.replace("xcomparator.xgc_na", "xdac.xinner.xdnd0_n"))
    assert figures.main(["noise", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "xcomparator_xgc_na xdac_xgnd3_nb xdac_xinner_xdnd0_n" in printed
    assert "undefined_devices = 3\n" in printed
    assert "en_nv = 8\n" in printed


def test_flat_band_ends_at_a_peak_or_a_droop():
    frequency = sweep()
    # two poles at Q = 1: the peak rises through 0.1 dB below the natural frequency
    natural = 50e6
    x = frequency / natural
    peaked = 1 / (1 - x ** 2 + 1j * x)
    edge, peaking = figures.flat_band(frequency, peaked)
    expected = natural * math.sqrt((1 - math.sqrt(1 - 4 * (1 - 10 ** -0.01) / 1)) / 2)
    # |H|^-2 = (1 - x^2)^2 + x^2 = 1 - x^2 + x^4 reaches 10^-0.01 at x^2 = (1 - sqrt(1 - 4 (1 - 10^-0.01)))/2
    assert edge == pytest.approx(expected, rel=5e-3)
    assert peaking == pytest.approx(20 * math.log10(2 / math.sqrt(3)), abs=0.01)
    droop = 1 / (1 + 1j * frequency / 10e6)
    edge, peaking = figures.flat_band(frequency, droop)
    assert edge == pytest.approx(10e6 * math.sqrt(10 ** 0.01 - 1), rel=5e-3)
    assert peaking == 0
    # a larger tolerance reaches further
    assert figures.flat_band(frequency, droop, 1.0)[0] > 3 * edge


def test_flat_band_needs_an_edge_inside_the_sweep():
    frequency = sweep()
    with pytest.raises(figures.FigureError):
        figures.flat_band(frequency, np.full(len(frequency), 4.0 + 0j))
    with pytest.raises(figures.FigureError):
        figures.flat_band(frequency, np.where(frequency > frequency[0], 1.0, 0.0))
