"""Command bench `model`: block runs, the model's figures and the transistors' beside them."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(HERE))
import figures  # noqa: E402
import rimcalamp_model as model  # noqa: E402

DECKS = HERE / "decks"
PARAMETERS = "model_parameters.json"

# signoff's own start-up file for sky130 decks
SPICEINIT = [
    "set ngbehavior=hsa",
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
]

ERROR = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
    r"no such (command|vector)|Unable to open|not available|Cannot alter|no assignment found|"
    r"iterations without convergence|^Too (few|many) parameters|[Uu]ndefined parameter|"
    r"is not a valid .* line", re.M)
VALUE = re.compile(r"^(\w[\w. ]*?) = (\S+)\s*$", re.M)
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.M | re.I)

MEGA = 1e6


class BenchError(Exception):
    pass


def expand(text, variables):
    """The deck's text with its $NAME variables replaced. The project's own
    files are written out in place, since they hold $ROOT themselves."""
    def include(match):
        path = match.group(1)
        for name, value in variables.items():
            path = path.replace("$" + name, str(value))
        if "$" in path:
            raise BenchError(f"unknown variable in .include {match.group(1)}")
        if "$ROOT" in match.group(1):
            source = pathlib.Path(path)
            if not source.is_file():
                raise BenchError(f"missing {path}")
            return expand(source.read_text(), variables)
        return f'.include "{path}"'
    return INCLUDE.sub(include, text)


def run_deck(name, folder, variables, minutes=10):
    """Run model/decks/NAME.sp in folder with ngspice in signoff's way; returns its log."""
    text = expand((DECKS / f"{name}.sp").read_text(), variables)
    deck = folder / f"model_{name}.sp"
    log = folder / f"model_{name}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran over {minutes} minutes")
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exit code {done.returncode}, see {log}")
    for line in output.split("\n"):
        if ERROR.search(line):
            raise BenchError(f"{deck.name}: {line.strip()}, see {log}")
    if "Transient op finished" in output:
        print(f"note: an operating point of {deck.name} converged only by the transient fallback")
    return output


def named_values(text, names, deck):
    values = {}
    for name, word in VALUE.findall(text):
        try:
            values[name] = float(word)
        except ValueError:
            raise BenchError(f"{deck}: {name} = {word} is not a number")
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{deck}: no value for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(values[name]):
            raise BenchError(f"{deck}: {name} is {values[name]}")
    return values


def read_complex(path, vectors):
    try:
        return figures.read_complex(str(path), vectors)
    except figures.FigureError as error:
        raise BenchError(str(error))


def read_point(path, vectors):
    """A single-frequency wrdata file, which figures.read_columns refuses as too short."""
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    try:
        numbers = [float(word) for word in path.read_text().split()]
    except ValueError:
        raise BenchError(f"{path}: not a number row")
    if len(numbers) != 3 * vectors or not all(math.isfinite(x) for x in numbers):
        raise BenchError(f"{path}: expected one row of {3 * vectors} numbers")
    return [numbers[3 * k + 1] + 1j * numbers[3 * k + 2] for k in range(vectors)]


def device_noise(values):
    """Each device's noise density at the output; off-path devices that the kit leaves undefined count as zero."""
    try:
        devices = figures.device_parts(values)
    except figures.FigureError as error:
        raise BenchError(str(error))
    clean = {}
    for name, value in devices.items():
        if math.isfinite(value) and value >= 0:
            clean[name] = value
        elif not figures.OFF_SIGNAL_PATH.search(name):
            raise BenchError(f"negative or undefined noise from {name}: {value}")
    return clean


LEVELS = ("out", "vref", "inm", "xtop.xinner.z", "xtop.xinner.icfoa", "xtop.xinner.idac", "xtop.xinner.icomp")
BLOCKS = ("xbias", "xcore", "xdac", "xfeedback", "xswitch", "xcomparator")


def block_of(device):
    for word in device.split("."):
        if word in BLOCKS:
            return word[1:]
    return "other"


def block_powers(devices):
    powers = {}
    for name, value in devices.items():
        block = block_of(name)
        powers[block] = powers.get(block, 0.0) + value ** 2
    return powers


# block runs


def kit_cells(folder, names):
    """The kit's standard cells that the decks use, copied out of its library."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT not set")
    library = pathlib.Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise BenchError(f"missing {library}")
    text = library.read_text()
    cells = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S)
        if not found:
            raise BenchError(f"{name} not in {library}")
        cells.append(found.group(0))
    path = folder / "model_kit_cells.spice"
    path.write_text("\n".join(cells) + "\n")
    return path


def amplifier_run(folder, variables):
    text = run_deck("amplifier", folder, variables, minutes=15)
    levels = [f"level {name}" for name in LEVELS]
    values = named_values(text, ["trim_sign", "trim_code", "out_zero_code_mv", "out_dc_mv", *levels], "amplifier")
    frequency, (out, vref) = read_complex(folder / "closed_loop.txt", 2)
    noise_values = figures.read_named(str(folder / "noise_parts.txt"))
    try:
        shares, _, _ = figures.noise_shares(noise_values)
    except figures.FigureError as error:
        raise BenchError(f"amplifier noise: {error}")
    blocks = {}
    for name, share in shares.items():
        blocks[block_of(name)] = blocks.get(block_of(name), 0.0) + share
    return {
        "values": values,
        "frequency": frequency,
        "closed_loop": out - vref,
        "bandwidth": figures.bandwidth(frequency, out - vref),
        "noise": noise_values["inoise_spectrum"],
        "noise_shares": blocks,
    }


def loop_run(folder, variables):
    """The core's responses with its neighbours lumped: Y's source, Rf and Rg, the DAC at Z."""
    text = run_deck("loop", folder, variables)
    values = named_values(text, ["out_level"], "loop")
    responses = {}
    frequency = None
    for name, count in (("x_held", 3), ("x_free", 2), ("z_node", 2)):
        sweep, responses[name] = read_complex(folder / f"{name}.txt", count)
        if frequency is None:
            frequency = sweep
        elif len(sweep) != len(frequency) or not np.allclose(sweep, frequency, rtol=1e-9, atol=0):
            raise BenchError(f"{name}.txt has its own sweep")
    (z_x_held,) = read_point(folder / "z_x_held.txt", 1)
    return {
        "frequency": frequency,
        "responses": responses,
        "cz_x_held": (1 / z_x_held).imag / (2 * math.pi * 1e7),
        "out_level": values["out_level"],
    }


def passives_run(folder, variables):
    text = run_deck("passives", folder, variables)
    return named_values(text, ["rf", "rg", "switch"], "passives")


def trimdac_run(folder, variables):
    text = run_deck("trimdac", folder, variables)
    names = [f"dac {sign} {part}" for sign in (0, 1)
             for part in ["zero", "zero_in_use", "full", *(f"bit{k}" for k in range(model.BITS))]]
    trimmed = ["dac trimmed", "dac conductance", "dac capacitance"]
    values = named_values(text, names + trimmed, "trimdac")
    if not (values["dac conductance"] > 0 and values["dac capacitance"] > 0):
        raise BenchError(f"trimdac: Z's admittance into the DAC is {values['dac conductance']:.4g} S "
                         f"and {values['dac capacitance']:.4g} F, not a positive conductance and capacitance")
    zero = tuple(values[f"dac {sign} zero"] for sign in (0, 1))
    bits = tuple(tuple(values[f"dac {sign} bit{k}"] - zero[sign] for k in range(model.BITS)) for sign in (0, 1))
    half = tuple(values[f"dac {sign} zero_in_use"] - zero[sign] for sign in (0, 1))
    dac = model.TrimDac(zero, bits, half)
    full = tuple(values[f"dac {sign} full"] for sign in (0, 1))
    at_z = {"current": values["dac trimmed"], "conductance": values["dac conductance"],
            "capacitance": values["dac capacitance"]}
    return dac, full, at_z


def core_run(folder, variables):
    text = run_deck("core", folder, variables)
    values = named_values(text, ["diamond_offset", "z_current", "trimmed_x", "trimmed_z_current"], "core")
    noise = figures.read_named(str(folder / "core_noise.txt"))
    devices = device_noise(noise)
    if "onoise_spectrum" not in noise:
        raise BenchError("core: onoise_spectrum missing")
    powers = block_powers(devices)
    total = sum(powers.values())
    if not math.isclose(total, noise["onoise_spectrum"] ** 2, rel_tol=1e-3):
        raise BenchError(f"core: the devices' noise {math.sqrt(total):.4g} is not the total "
                         f"{noise['onoise_spectrum']:.4g}")
    return values, powers


def comparator_run(folder, variables):
    text = run_deck("comparator", folder, variables)
    values = named_values(text, ["preamplifier_zero", "preamplifier_1mv", "onoise_total"], "comparator")
    gain = (values["preamplifier_1mv"] - values["preamplifier_zero"]) / 1e-3
    if not gain > 1:
        raise BenchError(f"comparator: preamplifier gain {gain:.3g}")
    # the input at which the preamplifier's output crosses zero
    return -values["preamplifier_zero"] / gain, values["onoise_total"] / gain, gain


# the loop from the core's runs


def loop_from_runs(blocks, rf, rg):
    """Each block's response over frequency.

    Held X (Z held): the diamond's short-circuit current alpha vy / rx, and
    the mirror gain k = Iz / Ix. Free X into Rf || Rg (Z held, so out is
    still): vx / vy = alpha Rp / (rx + Rp). Z driven with the loop broken at
    out: Zt = vz / Iz and beta = vout / vz. The free-X run also gives Y
    against the source, whose 1 kOhm and switch meet Y's input admittance.
    """
    y_held, x_current, z_current = blocks["responses"]["x_held"]
    y_free, x_free = blocks["responses"]["x_free"]
    z, z_out = blocks["responses"]["z_node"]
    short_circuit = x_current / y_held
    parallel = rf * rg / (rf + rg)
    loaded = (x_free / y_free) / short_circuit
    if not 0 < loaded[0].real < parallel:
        raise BenchError(f"X's resistance {loaded[0].real:.4g} Ohm is not below Rf || Rg {parallel:.4g} Ohm")
    rx = 1 / (1 / loaded - 1 / parallel)
    return model.Loop(blocks["frequency"], rf, rg, alpha=short_circuit * rx, rx=rx,
                      mirror=z_current / x_current, beta=z_out / z, zt=z, source=y_free)


def complex_pair(value):
    return [float(value.real), float(value.imag)]


def write_levels(folder, values, passives, vdd):
    """The trimmed top's levels and code for the block runs, as .param and control variables."""
    level = {name: values[f"level {name}"] for name in LEVELS}
    # the X current that balances the trim, from the network's two resistors
    x_current = ((level["inm"] - level["vref"]) / passives["rg"]
                 + (level["inm"] - level["out"]) / passives["rf"])
    sign, code = int(values["trim_sign"]), int(values["trim_code"])
    bits = {f"b{k}": code >> k & 1 for k in range(model.BITS)}
    params = {"z_level": level["xtop.xinner.z"], "icfoa_level": level["xtop.xinner.icfoa"],
              "idac_level": level["xtop.xinner.idac"], "icomp_level": level["xtop.xinner.icomp"]}
    control = {"x_current": x_current, "vdd_level": vdd, "trim_sign": sign, **bits}
    (folder / "model_levels.spice").write_text(
        ".param " + " ".join(f"{name}={value:.10g}" for name, value in params.items()) + "\n"
        + ".control\n" + "".join(f"set {name} = {value:.10g}\n" for name, value in control.items()) + ".endc\n")


def write_lumped(folder, passives, at_z):
    """The neighbours of the core in the loop deck, from their own block runs."""
    params = {"rf_resistance": passives["rf"], "rg_resistance": passives["rg"],
              "switch_resistance": passives["switch"], "dac_current": at_z["current"],
              "dac_resistance": 1 / at_z["conductance"], "dac_capacitance": at_z["capacitance"]}
    (folder / "model_lumped.spice").write_text(
        ".param " + " ".join(f"{name}={value:.10g}" for name, value in params.items()) + "\n")


def write_weights(folder, gain, feedback_resistance):
    """How the core deck refers X's and Z's noise to out."""
    (folder / "model_weights.spice").write_text(
        f".param gain_weight={gain:.10g} z_weight={feedback_resistance:.10g}\n")


def model_figures(passives, amplifier, blocks, dac, full, core, core_powers, comparator, temperature):
    """The model's figures beside the transistors', from the block runs' results."""
    loop = loop_from_runs(blocks, passives["rf"], passives["rg"])
    bandwidth = loop.bandwidth()
    transistor_bandwidth = amplifier["bandwidth"]
    gain, feedback_resistance = loop.low_frequency()
    values = amplifier["values"]
    sign, code = int(values["trim_sign"]), int(values["trim_code"])
    comparator_offset, comparator_noise, comparator_gain = comparator

    # offsets, out against vref
    out_untrimmed = model.untrimmed_offset(gain, feedback_resistance, core["diamond_offset"], core["z_current"])
    out_at = model.trimmed_out(feedback_resistance, out_untrimmed, dac)
    model_sign, model_code, out_trimmed = model.calibrate(out_at, comparator_offset)
    lsb_out = feedback_resistance * dac.lsb(model_sign)
    dnl_worst = model.worst_dnl(dac)
    bound = model.trimmed_bound(lsb_out, dnl_worst, comparator_offset, comparator_noise)
    superposition = max(abs(full[s] - dac.current(model.FULL_CODE, s)) / abs(full[s] - dac.zero[s]) for s in (0, 1))

    # noise at 1 MHz
    core_output = math.sqrt(sum(core_powers.values()))
    out_noise = model.output_noise(passives["rf"], passives["rg"], core_output, passives["switch"], temperature)
    noise = model.input_noise(loop, out_noise, 1e6)
    model_powers = {**core_powers,
                    "feedback": model.resistor_noise(passives["rf"], temperature) * gain,
                    "switch": model.resistor_noise(passives["switch"], temperature) * gain ** 2}

    # the loop's parameters at the model's bandwidth, for reading
    admittance = 1 / loop.zt
    beta_there, mirror_there = loop.at(loop.beta, bandwidth), loop.at(loop.mirror, bandwidth)
    printed = {
        "bw_error_pct": abs(bandwidth - transistor_bandwidth) / transistor_bandwidth * 100,
        "bw_mhz": bandwidth / MEGA,
        "bw_transistor_mhz": transistor_bandwidth / MEGA,
        "gain_model": abs(loop.closed_loop()[0]),
        "gain_transistor": abs(amplifier["closed_loop"][0]),
        "loop_gain_db": 20 * math.log10(abs(loop.loop_gain()[0])),
        "rf_ohm": passives["rf"],
        "rg_ohm": passives["rg"],
        "rx_ohm": loop.rx[0].real,
        "alpha": loop.alpha[0].real,
        "mirror_gain": loop.mirror[0].real,
        "beta": loop.beta[0].real,
        "rz_mohm": 1 / admittance[0].real / MEGA,
        "cz_at_bw_pf": 1e12 * loop.at(model.capacitance(loop.frequency, admittance), bandwidth),
        "cz_x_held_10mhz_pf": 1e12 * blocks["cz_x_held"],
        "output_pole_mhz": model.pole_from_phase(bandwidth, beta_there, loop.beta[0]) / MEGA,
        "mirror_pole_mhz": model.pole_from_phase(bandwidth, mirror_there, loop.mirror[0]) / MEGA,
        "offset_untrimmed_mv": 1e3 * out_untrimmed / model.NOMINAL_GAIN,
        "offset_untrimmed_transistor_mv": values["out_zero_code_mv"] / model.NOMINAL_GAIN,
        "trim_code_model": model_code if model_sign else -model_code,
        "trim_code_transistor": code if sign else -code,
        "offset_trimmed_mv": 1e3 * out_trimmed / model.NOMINAL_GAIN,
        "offset_trimmed_transistor_mv": values["out_dc_mv"] / model.NOMINAL_GAIN,
        "offset_trimmed_bound_mv": 1e3 * bound / model.NOMINAL_GAIN,
        "z_current_trimmed_ua": 1e6 * core["trimmed_z_current"],
        "lsb_mv": 1e3 * lsb_out / model.NOMINAL_GAIN,
        "full_scale_mv": 1e3 * feedback_resistance * min(abs(sum(dac.bits[s])) for s in (0, 1))
        / model.NOMINAL_GAIN,
        "dnl_lsb": dnl_worst,
        "dac_superposition_pct": 100 * superposition,
        "comparator_offset_mv": 1e3 * comparator_offset,
        "comparator_noise_uv": 1e6 * comparator_noise,
        "noise_nv": noise * 1e9,
        "noise_transistor_nv": amplifier["noise"] * 1e9,
    }
    total_power = sum(model_powers.values())
    for block in ("bias", "core", "dac", "feedback", "switch"):
        printed[f"noise_share_pct_{block}"] = 100 * model_powers.get(block, 0.0) / total_power
        printed[f"noise_share_transistor_pct_{block}"] = 100 * amplifier["noise_shares"].get(block, 0.0)

    parameters = {
        "loop": {"rf": passives["rf"], "rg": passives["rg"], "frequency": loop.frequency.tolist(),
                 **{name: [complex_pair(v) for v in getattr(loop, name)]
                    for name in ("alpha", "rx", "mirror", "beta", "zt", "source")}},
        **{f"loop_gain_{n}mhz": complex_pair(loop.at(loop.loop_gain(), n * MEGA)) for n in (1, 2, 3)},
        "gain": gain,
        "feedback_resistance": feedback_resistance,
        "dac": {"zero": dac.zero, "bits": dac.bits, "half": dac.half},
        "untrimmed_out": out_untrimmed,
        "comparator": {"offset": comparator_offset, "noise": comparator_noise, "gain": comparator_gain},
        "transistor": {"bandwidth": transistor_bandwidth, "trim_sign": sign, "trim_code": code,
                       "out_zero_code": values["out_zero_code_mv"] / 1e3, "out_trimmed": values["out_dc_mv"] / 1e3,
                       "noise": amplifier["noise"]},
        "figures": printed,
    }
    return printed, parameters


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    variables = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "ROOT": ROOT,
                 "MODEL_LEVELS": folder / "model_levels.spice",
                 "MODEL_LUMPED": folder / "model_lumped.spice",
                 "MODEL_WEIGHTS": folder / "model_weights.spice",
                 "KIT_CELLS": kit_cells(folder, ["sky130_fd_sc_hd__buf_2"])}

    # The whole top gives the levels, the code and the transistors' figures;
    # the model's loop comes from the core with its neighbours lumped.
    passives = passives_run(folder, variables)
    amplifier = amplifier_run(folder, variables)
    write_levels(folder, amplifier["values"], passives, vdd)
    dac, full, at_z = trimdac_run(folder, variables)
    write_lumped(folder, passives, at_z)
    blocks = loop_run(folder, variables)
    gain, feedback_resistance = loop_from_runs(blocks, passives["rf"], passives["rg"]).low_frequency()
    write_weights(folder, gain, feedback_resistance)
    core, core_powers = core_run(folder, variables)
    comparator = comparator_run(folder, variables)

    printed, parameters = model_figures(passives, amplifier, blocks, dac, full, core, core_powers, comparator,
                                        temperature)
    parameters = {"corner": os.environ.get("SIGNOFF_CORNER"), "seed": os.environ.get("SIGNOFF_SEED"),
                  "vdd": vdd, "temperature": temperature, **parameters}
    (folder / PARAMETERS).write_text(json.dumps(parameters) + "\n")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
