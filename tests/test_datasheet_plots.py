import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402
import figures  # noqa: E402


def write_calibration(path, sign, magnitude, done_at=2):
    rows = []
    for step in range(4):
        time = step * 1e-8
        bits = [(magnitude >> k) & 1 for k in range(9, -1, -1)] if step >= 1 else [0] * 10
        levels = [0.01, 2.5, 1.8 if step >= done_at else 0.0, 1.8 * sign] + [1.8 * bit for bit in bits]
        rows.append(" ".join(f"{time:.6e} {level:.6e}" for level in levels))
    path.write_text("\n".join(rows) + "\n")


def test_calibration_code_positive(tmp_path):
    path = tmp_path / "calibration.txt"
    write_calibration(path, 1, 0b1000000011)
    time, offset, done, code = datasheet_plots.read_calibration(str(path))
    assert code[0] == 0
    assert code[-1] == 515
    assert offset[0] == pytest.approx(0.01 - 2.5)
    assert list(done) == [False, False, True, True]


def test_calibration_code_negative(tmp_path):
    path = tmp_path / "calibration.txt"
    write_calibration(path, 0, 6)
    _, _, _, code = datasheet_plots.read_calibration(str(path))
    assert code[-1] == -6


def test_calibration_without_done_fails(tmp_path):
    path = tmp_path / "calibration.txt"
    write_calibration(path, 1, 5, done_at=9)
    with pytest.raises(figures.FigureError):
        datasheet_plots.read_calibration(str(path))


def test_printed_values(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: no compatibility mode\noffset_mv = 0.5\noffset_raw_mv = -180.25\ncycles = 54\n")
    values = datasheet_plots.read_printed(str(path), ("offset_raw_mv", "offset_mv"))
    assert values == {"offset_raw_mv": -180.25, "offset_mv": 0.5}


def test_printed_value_missing_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("offset_mv = 0.5\n")
    with pytest.raises(figures.FigureError):
        datasheet_plots.read_printed(str(path), ("offset_raw_mv", "offset_mv"))


def test_printed_value_garbled_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("offset_mv = 0.5\noffset_raw_mv = nan mV x\n")
    with pytest.raises(figures.FigureError):
        datasheet_plots.read_printed(str(path), ("offset_raw_mv", "offset_mv"))


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        datasheet_plots.closed_loop(str(tmp_path), str(tmp_path), "test")


def write_sine(folder, hd3):
    folder.mkdir(parents=True)
    time = np.arange(0, 4e-6, 1e-9)
    out = 0.5 * np.sin(2 * np.pi * 1e6 * time) + 0.5 * hd3 * np.sin(2 * np.pi * 3e6 * time)
    (folder / "sine.txt").write_text("".join(f"{t:.9e} {v:.9e}\n" for t, v in zip(time, out)))


@pytest.mark.parametrize("levels", [(1e-3, 1e-2), (1e-2, 1e-3)])
def test_worst_thd_picks_highest(tmp_path, levels):
    thd = tmp_path / "spec" / "thd"
    write_sine(thd / "ff_hot_vdd_4.5", levels[0])
    write_sine(thd / "sf_cold_vdd_4.5", levels[1])
    expected = "ff_hot_vdd_4.5" if levels[0] > levels[1] else "sf_cold_vdd_4.5"
    assert datasheet_plots.worst_thd(str(tmp_path)) == expected


def test_worst_thd_reads_the_level(tmp_path):
    thd = tmp_path / "spec" / "thd"
    write_sine(thd / "tt_vdd_4.5", 1e-3)
    folder = thd / "tt_vdd_4.5"
    time, (out,) = figures.read_real(str(folder / "sine.txt"), 1)
    assert figures.thd_dbc(figures.harmonics(time, out, 1e6, 2)) == pytest.approx(-60.0, abs=0.01)


def test_worst_thd_without_runs_fails(tmp_path):
    (tmp_path / "spec" / "thd").mkdir(parents=True)
    with pytest.raises(figures.FigureError):
        datasheet_plots.worst_thd(str(tmp_path))


def test_worst_thd_garbled_run_fails(tmp_path):
    folder = tmp_path / "spec" / "thd" / "tt_vdd_4.5"
    folder.mkdir(parents=True)
    (folder / "sine.txt").write_text("0 0.1\n1e-9 x\n")
    with pytest.raises(figures.FigureError):
        datasheet_plots.worst_thd(str(tmp_path))
