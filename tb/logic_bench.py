#!/usr/bin/env python3
"""Self-checking bench and reset test of rimcalamp_cal in Icarus, figures for signoff."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "rimcalamp_cal.sv"
MODEL = ROOT / "tb" / "rimcalamp_analog_model.sv"
BENCH = ROOT / "tb" / "rimcalamp_cal_bench.sv"
RESET_TEST = ROOT / "tb" / "rimcalamp_cal_reset_test.sv"

# both runs take seconds; this only stops a hung simulation
TIME_LIMIT_S = 300


class BenchError(Exception):
    pass


def count(text, name):
    """The one line 'name = N' of a log, N a whole number."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no line {name}")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines {name}")
    found = re.fullmatch(rf"{name}\s*=\s*(\d+)", lines[0])
    if not found:
        raise BenchError(f"garbled line: {lines[0]}")
    return int(found.group(1))


def read_bench(text):
    cases = count(text, "cases")
    failures = count(text, "failures")
    if cases == 0:
        raise BenchError("the bench ran no case")
    if failures > cases:
        raise BenchError(f"{failures} failures in {cases} cases")
    return cases, failures


def read_reset_test(text):
    samples = count(text, "reset_samples")
    unknowns = count(text, "reset_unknowns")
    if samples == 0:
        raise BenchError("the reset test took no sample")
    named = sum(1 for line in text.splitlines() if line.startswith("unknown after reset:"))
    if named != unknowns:
        raise BenchError(f"{named} outputs named unknown, but reset_unknowns = {unknowns}")
    return samples, unknowns


def run(command, folder, log_name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT_S)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{' '.join(command)} ran over {TIME_LIMIT_S} s")
    text = result.stdout + result.stderr
    (folder / log_name).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}:\n{text[-2000:]}")
    return result.stdout


def simulate(folder, name, sources):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in sources], folder, f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], folder, f"{name}.log")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        bench = simulate(folder, "cal_bench", [RTL, MODEL, BENCH])
        cases, failures = read_bench(bench)
        reset = simulate(folder, "cal_reset_test", [RTL, MODEL, RESET_TEST])
        samples, unknowns = read_reset_test(reset)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in bench.splitlines() + reset.splitlines():
        if line.startswith(("FAIL", "unknown after reset")):
            print(line, file=sys.stderr)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_samples = {samples}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
