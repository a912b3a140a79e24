"""Calibration of many untrimmed offsets through the controller's search, on the model.

Usage: calibration_record.py RUN_FOLDER OUTPUT_FOLDER
RUN_FOLDER is the --out folder of `signoff sim ... model`; each corner's
model_parameters.json gives the DAC, the comparator and the loop's weight.
"""

import json
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import rimcalamp_model as model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold", "fs_hot"]
OFFSETS = 10000
SEED = 20240613
# untrimmed offsets spread over the DAC's full scale and a fifth beyond it
SPAN = 1.2
LIMITS_MV = (1.0, 2.0)


class RecordError(Exception):
    pass


def corner_folder(run, corner):
    """The model bench's folder of a corner, named CORNER or CORNER_vdd_... when run with --at."""
    bench = pathlib.Path(run) / "spec" / "model"
    found = [folder for folder in sorted(bench.glob(f"{corner}*"))
             if folder.name == corner or folder.name.startswith(f"{corner}_vdd_")]
    if len(found) != 1:
        raise RecordError(f"{len(found)} folders of {corner} under {bench}")
    return found[0].resolve()


def load(run, corner):
    path = corner_folder(run, corner) / "model_parameters.json"
    if not path.is_file():
        raise RecordError(f"missing {path}")
    try:
        parameters = json.loads(path.read_text())
        dac = model.TrimDac(tuple(parameters["dac"]["zero"]),
                            tuple(tuple(bits) for bits in parameters["dac"]["bits"]),
                            tuple(parameters["dac"]["half"]))
        weight = float(parameters["feedback_resistance"])
        comparator = parameters["comparator"]
        offset, noise = float(comparator["offset"]), float(comparator["noise"])
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: {error!r}")
    for name, value in (("feedback_resistance", weight), ("comparator noise", noise)):
        if not (math.isfinite(value) and value > 0):
            raise RecordError(f"{path}: {name} is {value}")
    if not math.isfinite(offset):
        raise RecordError(f"{path}: comparator offset is {offset}")
    return dac, weight, offset, noise


def calibrate_many(dac, weight, comparator_offset, comparator_noise, rng):
    """Residuals (V, input-referred) of OFFSETS untrimmed offsets, their codes and signs."""
    full_scale = weight * min(abs(sum(dac.bits[sign])) for sign in (0, 1)) / model.NOMINAL_GAIN
    untrimmed = rng.uniform(-SPAN * full_scale, SPAN * full_scale, OFFSETS)
    residual = np.empty(OFFSETS)
    codes = np.empty(OFFSETS, dtype=int)
    signs = np.empty(OFFSETS, dtype=int)
    for k, offset in enumerate(untrimmed):
        out_at = model.trimmed_out(weight, model.NOMINAL_GAIN * offset, dac)
        signs[k], codes[k], out = model.calibrate(out_at, comparator_offset,
                                                  lambda: rng.normal(0.0, comparator_noise))
        residual[k] = out / model.NOMINAL_GAIN
    return untrimmed, residual, codes, signs, full_scale


def summary(untrimmed, residual, codes, signs, full_scale):
    full = codes == model.FULL_CODE
    inside = ~full
    result = {
        "offsets": int(len(untrimmed)),
        "full_scale_mv": 1e3 * full_scale,
        "full_scale_cases": int(np.sum(full)),
        "full_scale_inside_range": int(np.sum(full & (np.abs(untrimmed) < full_scale))),
        "smallest_full_scale_offset_mv": 1e3 * float(np.min(np.abs(untrimmed[full]))) if np.any(full) else None,
    }
    for sign in (0, 1):
        chosen = inside & (signs == sign)
        values = 1e3 * residual[chosen]
        part = {"count": int(np.sum(chosen))}
        if part["count"]:
            part |= {"mean_mv": float(np.mean(values)), "sigma_mv": float(np.std(values)),
                     "min_mv": float(np.min(values)), "max_mv": float(np.max(values))}
        result[f"sign_{sign}"] = part
    for limit in LIMITS_MV:
        result[f"over_{limit:g}mv"] = int(np.sum(inside & (1e3 * np.abs(residual) > limit)))
    result["worst_mv"] = float(1e3 * np.max(np.abs(residual[inside]))) if np.any(inside) else None
    return result


def plot(results, output):
    figure, axes = plt.subplots(1, 2, figsize=(9.6, 3.6))
    bins = np.linspace(-2.5, 2.5, 101)
    for corner, data in results.items():
        untrimmed, residual, codes, _, _ = data
        inside = codes != model.FULL_CODE
        axes[0].hist(1e3 * residual[inside], bins=bins, histtype="step", label=corner)
        axes[1].plot(1e3 * untrimmed[inside], 1e3 * residual[inside], ".", markersize=0.6, label=corner)
    for limit in LIMITS_MV:
        for axis, vertical in ((axes[0], True), (axes[1], False)):
            for side in (-limit, limit):
                (axis.axvline if vertical else axis.axhline)(side, color="0.6", linewidth=0.6, linestyle="--")
    axes[0].set_xlabel("residual offset, input-referred (mV)")
    axes[0].set_ylabel("count")
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel("untrimmed offset, input-referred (mV)")
    axes[1].set_ylabel("residual (mV)")
    axes[1].set_ylim(-2.5, 2.5)
    figure.text(0.99, 0.01, f"model, {OFFSETS} offsets a corner, seed {SEED}", ha="right", va="bottom",
                fontsize=6, color="0.4")
    figure.tight_layout()
    figure.savefig(output / "calibration.png", dpi=100)
    plt.close(figure)


def text_table(report):
    lines = ["corner   full scale  at full  of them   over 1 mV  over 2 mV  worst   sign 0 mean/sigma  sign 1 mean/sigma",
             "         (mV)        scale    in range                         (mV)    (mV)               (mV)"]
    for corner, row in report.items():
        if "error" in row:
            lines.append(f"{corner:8} failed: {row['error']}")
            continue
        signs = [row[f"sign_{s}"] for s in (0, 1)]
        parts = [f"{s['mean_mv']:+.3f}/{s['sigma_mv']:.3f}" if s["count"] else "none" for s in signs]
        lines.append(f"{corner:8} {row['full_scale_mv']:10.1f}  {row['full_scale_cases']:7d}  {row['full_scale_inside_range']:8d}"
                     f"   {row['over_1mv']:9d}  {row['over_2mv']:9d}  {row['worst_mv']:6.3f}"
                     f"  {parts[0]:17}  {parts[1]}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    run, output = arguments[0], pathlib.Path(arguments[1])
    output.mkdir(parents=True, exist_ok=True)
    report, results = {}, {}
    for corner in CORNERS:
        try:
            dac, weight, offset, noise = load(run, corner)
            rng = np.random.default_rng(SEED)
            results[corner] = calibrate_many(dac, weight, offset, noise, rng)
            report[corner] = summary(*results[corner])
        except (RecordError, model.ModelError) as error:
            report[corner] = {"error": str(error)}
    (output / "calibration.json").write_text(json.dumps(report, indent=1) + "\n")
    (output / "calibration.txt").write_text(text_table(report))
    if results:
        plot(results, output)
    print(text_table(report), end="")
    return 1 if any("error" in row for row in report.values()) or len(results) < len(CORNERS) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
