import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tb"))
import logic_bench  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent
SCRIPT = ROOT / "tb" / "logic_bench.py"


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


def test_reset_test_unknowns_counted_against_their_names():
    text = read("logic_reset_test_unknowns.log").replace("reset_unknowns = 2", "reset_unknowns = 0")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_reset_test(text)


def test_unknowns_reach_the_printed_figure(tmp_path, monkeypatch, capsys):
    logs = {"cal_bench": read("logic_bench_failing.log"), "cal_reset_test": read("logic_reset_test_unknowns.log")}
    monkeypatch.setattr(logic_bench, "simulate", lambda folder, name, sources: logs[name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "reset_unknowns = 2" in printed
    assert "failures = 3" in printed


def test_reset_test_sees_an_unreset_register(tmp_path):
    source = (ROOT / "rtl" / "rimcalamp_cal.sv").read_text()
    reset_line = "            code       <= '0;\n"
    assert source.count(reset_line) == 1
    unreset = tmp_path / "unreset.sv"
    unreset.write_text(source.replace(reset_line, ""))
    log = logic_bench.simulate(tmp_path, "unreset", [unreset, logic_bench.MODEL, logic_bench.RESET_TEST])
    samples, unknowns = logic_bench.read_reset_test(log)
    assert samples > 0
    assert unknowns == 11
