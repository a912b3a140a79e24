import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import logic_bench  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SCRIPT = pathlib.Path(__file__).parent.parent / "tb" / "logic_bench.py"


def read(name):
    return (CASES / name).read_text()


def test_bench_known_answer():
    assert logic_bench.read_bench(read("logic_bench_failing.log")) == (4180, 3)


def test_reset_test_known_answer():
    assert logic_bench.read_reset_test(read("logic_reset_test_unknowns.log")) == (330, 2)


@pytest.mark.parametrize("name", ["logic_bench_cut_short.log", "logic_bench_garbled.log", "logic_bench_twice.log"])
def test_bench_log_must_fail(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_bench(read(name))


def test_reset_test_garbled_must_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_reset_test(read("logic_reset_test_garbled.log"))


def test_bench_without_cases_must_fail():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_bench("cases = 0\nfailures = 0\n")


def test_compile_error_must_fail(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.simulate(tmp_path, "broken", [CASES / "logic_broken.sv"])


def test_run_folder_must_be_given():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures" not in result.stdout
