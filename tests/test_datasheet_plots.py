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
