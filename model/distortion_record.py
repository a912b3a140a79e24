"""THD against output swing from the trimmed loop's weak nonlinearity, on the model.

Usage: distortion_record.py RUN_FOLDER OUTPUT_FOLDER [THD_RUN_FOLDER]
RUN_FOLDER is the --out folder of `signoff sim ... model --at vdd=4.5`. Each
corner's folder gets a DC sweep of the trimmed top (model/decks/transfer.sp),
and its model_parameters.json gives the loop gain at 2 and 3 MHz.
THD_RUN_FOLDER, the --out folder of a `signoff sim ... thd` run, adds the
transistors' THD at 1 Vpp beside the model's.
"""

import concurrent.futures
import json
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import model_bench  # noqa: E402
import rimcalamp_model as model  # noqa: E402
from calibration_record import CORNERS, RecordError, corner_folder  # noqa: E402

SWINGS = np.linspace(0.2, 1.6, 29)
# the specification's swing
REFERENCE_SWING = 1.0
# two simulations at once
WORKERS = 2
COLUMNS = ("vin", "out", "vref", "inp", "x", "y", "z")


def sweep_corner(folder):
    variables = {"SIGNOFF_HEADER": folder / "header.spice", "SIGNOFF_NETLIST": folder / "cells.spice",
                 "ROOT": model_bench.ROOT, "KIT_CELLS": folder / "model_kit_cells.spice"}
    for path in variables.values():
        if not pathlib.Path(path).exists():
            raise RecordError(f"missing {path}")
    model_bench.run_deck("transfer", folder, variables, minutes=20)
    return read_sweep(folder / "transfer.txt")


def read_sweep(path):
    """wrdata of a DC sweep: each vector beside its own copy of the sweep."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RecordError(f"{path}: {error}")
    vectors = len(COLUMNS) - 1
    if data.shape[1] != 2 * vectors or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: expected {2 * vectors} finite columns")
    if not all(np.array_equal(data[:, 2 * k], data[:, 0]) for k in range(vectors)):
        raise RecordError(f"{path}: a vector has its own sweep")
    return {"vin": data[:, 0], **{name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS[1:])}}


def transistor_thd(thd_run, corner):
    """thd_dbc that the thd bench's post script printed, or None."""
    if thd_run is None:
        return None
    bench = pathlib.Path(thd_run) / "spec" / "thd"
    for folder in sorted(bench.glob(f"{corner}*")):
        if folder.name == corner or folder.name.startswith(f"{corner}_vdd_"):
            log = folder / "post.log"
            found = re.search(r"^thd_dbc = (\S+)", log.read_text(), re.M) if log.is_file() else None
            if found:
                return float(found.group(1))
    raise RecordError(f"no thd_dbc of {corner} under {bench}")


def corner_record(run, corner, thd_run):
    folder = corner_folder(run, corner)
    path = folder / "model_parameters.json"
    if not path.is_file():
        raise RecordError(f"missing {path}")
    parameters = json.loads(path.read_text())
    loop = parameters["loop"]
    rx = loop["rx"][0][0]
    second_loop, third_loop = complex(*parameters["loop_gain_2mhz"]), complex(*parameters["loop_gain_3mhz"])
    sweep = sweep_corner(folder)
    curves = {"total": [], "diamond": [], "z_current": [], "output": []}
    for swing in SWINGS:
        parts = model.harmonic_parts(sweep, loop["rf"], loop["rg"], rx, second_loop, third_loop, swing)
        for name in curves:
            curves[name].append(model.thd_dbc(*parts[name], swing / 2))
    reference = model.harmonic_parts(sweep, loop["rf"], loop["rg"], rx, second_loop, third_loop, REFERENCE_SWING)
    amplitude = REFERENCE_SWING / 2
    summary = {
        "vdd": parameters["vdd"],
        "thd_1vpp_dbc": model.thd_dbc(*reference["total"], amplitude),
        "hd2_1vpp_dbc": 20 * math.log10(abs(reference["total"][0]) / amplitude),
        "hd3_1vpp_dbc": 20 * math.log10(abs(reference["total"][1]) / amplitude),
        "parts_1vpp_dbc": {name: model.thd_dbc(*reference[name], amplitude)
                           for name in ("diamond", "z_current", "output")},
        "loop_gain_2mhz_db": 20 * math.log10(abs(second_loop)),
        "loop_gain_3mhz_db": 20 * math.log10(abs(third_loop)),
    }
    try:
        summary["transistor_thd_1vpp_dbc"] = transistor_thd(thd_run, corner)
    except (RecordError, OSError, ValueError) as error:
        summary["transistor_thd_1vpp_dbc"] = None
        summary["transistor_error"] = str(error)
    return summary, curves


def plot(curves, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, lines in curves.items():
        axis.plot(SWINGS, lines["total"], label=corner)
    axis.axvline(REFERENCE_SWING, color="0.6", linewidth=0.6, linestyle="--")
    axis.axhline(-60, color="0.6", linewidth=0.6, linestyle="--")
    axis.set_xlabel("output swing (Vpp)")
    axis.set_ylabel("THD at 1 MHz (dBc)")
    axis.legend(fontsize=7, ncol=2)
    figure.text(0.99, 0.01, "model, DC transfer of the trimmed top at 4.5 V", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(output / "distortion.png", dpi=100)
    plt.close(figure)


def text_table(report):
    lines = ["corner   THD 1 Vpp  HD2     HD3     diamond  Z current  output  transistor",
             "         (dBc)      (dBc)   (dBc)   (dBc)    (dBc)      (dBc)   (dBc)"]
    for corner, row in report.items():
        if "error" in row:
            lines.append(f"{corner:8} failed: {row['error']}")
            continue
        parts = row["parts_1vpp_dbc"]
        transistor = row["transistor_thd_1vpp_dbc"]
        lines.append(f"{corner:8} {row['thd_1vpp_dbc']:9.1f}  {row['hd2_1vpp_dbc']:6.1f}  {row['hd3_1vpp_dbc']:6.1f}"
                     f"  {parts['diamond']:7.1f}  {parts['z_current']:9.1f}  {parts['output']:6.1f}"
                     f"  {row.get('transistor_error', '') if transistor is None else f'{transistor:.1f}'}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    run, output = arguments[0], pathlib.Path(arguments[1])
    thd_run = arguments[2] if len(arguments) == 3 else None
    output.mkdir(parents=True, exist_ok=True)
    report, curves = {}, {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        jobs = {corner: pool.submit(corner_record, run, corner, thd_run) for corner in CORNERS}
        for corner, job in jobs.items():
            try:
                report[corner], curves[corner] = job.result()
            except (RecordError, model_bench.BenchError, model.ModelError, KeyError, ValueError) as error:
                report[corner] = {"error": str(error)}
    (output / "distortion.json").write_text(json.dumps(report, indent=1) + "\n")
    (output / "distortion.txt").write_text(text_table(report))
    if curves:
        plot(curves, output)
    print(text_table(report), end="")
    failed = any("error" in row or "transistor_error" in row for row in report.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
