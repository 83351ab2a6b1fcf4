import importlib.util
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent / "logic" / "run_logic.py"

spec = importlib.util.spec_from_file_location("run_logic", SCRIPT)
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def bench_log(failures=0, unknown=0, summary=None, extra=""):
    summary = summary if summary is not None else f"2700 passed, {failures} failed"
    return f"{extra}failures = {failures}\nunknown_outputs = {unknown}\n{summary}\n"


# known answers

def test_clean_log():
    assert run_logic.parse_log(bench_log(), 0) == (0, 0)


def test_failures_and_unknowns_keep_their_places():
    text = bench_log(3, 5, "2697 passed, 3 failed", "FAIL 12 ns: outputs at reset\n")
    assert run_logic.parse_log(text, 1) == (3, 5)


def test_reset_bench_summary():
    assert run_logic.parse_log(bench_log(0, 7, "3054 samples, 0 failed"), 1) == (0, 7)


# missing or garbled logs

@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n2700 passed, 0 failed\n",
    "failures = 0\n2700 passed, 0 failed\n",
    bench_log() + "failures = 0\n",
    bench_log().replace("failures = 0", "failures = x"),
    bench_log().replace("unknown_outputs = 0", "unknown_outputs = -1"),
    bench_log(summary=""),
    bench_log(2, 0, "2698 passed, 1 failed"),
])
def test_bad_log_fails(text):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_log(text, 0 if "failures = 0" in text else 1)


@pytest.mark.parametrize("failures, unknown, status", [(0, 0, 1), (2, 0, 0), (0, 3, 0), (0, 0, 139), (1, 0, 2)])
def test_status_against_figures(failures, unknown, status):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_log(bench_log(failures, unknown, f"2700 passed, {failures} failed"), status)


# the whole script

def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                          text=True, env=env, timeout=120)


def test_missing_netlist_fails(tmp_path):
    result = run_script("--out", tmp_path, "--netlist", tmp_path / "absent.v")
    assert result.returncode == 1
    assert result.stderr.startswith("error: missing")
    assert "failures =" not in result.stdout


def test_no_work_folder_fails():
    result = run_script(env={"PATH": "/usr/bin:/bin"})
    assert result.returncode == 1
    assert "no work folder" in result.stderr


def test_netlist_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "trim_ctrl.v"
    broken.write_text("module trim_ctrl (input clk;\nendmodule\n")
    result = run_script("--out", tmp_path, "--netlist", broken)
    assert result.returncode == 1
    assert "did not compile" in result.stderr
    assert "failures =" not in result.stdout
