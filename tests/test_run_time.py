import json
import os
import pathlib
import re
import subprocess
import sys

import pytest
from conftest import load

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "run_time.py"
START = 1798200000.0


@pytest.fixture(scope="module")
def run_time():
    return load("run_time", SCRIPT.parent)


def make_run(folder, path, start, seconds, stamp="ngspice", post=None):
    run = folder / path
    run.mkdir(parents=True)
    log = run / ("command.log" if stamp == "command" else "run.log")
    log.write_text(f"{stamp} started {start:.6f}\n\nNote: No compatibility mode selected!\nfigure = 1\n")
    os.utime(log, (start + seconds, start + seconds))
    (run / "run.sp").write_text("deck\n")
    os.utime(run / "run.sp", (start - 50, start - 50))
    if post is not None:
        (run / "post.log").write_text("settle_us = 27\n")
        os.utime(run / "post.log", (start + post, start + post))
    return run


def make_report(folder, checks):
    report = {"verdict": "OPEN", "checks": {name: {"status": "pass", "seconds": value} for name, value in checks.items()}}
    (folder / "report.json").write_text(json.dumps(report))


@pytest.fixture
def folder(tmp_path):
    root = tmp_path / "ldo"
    make_run(root, "spec/enable/tt", START, 100)
    make_run(root, "spec/enable/ss_cold", START + 3, 290, post=300)
    make_run(root, "spec/loop/tt", START + 5, 50)
    make_run(root, "spec/model/tt", START + 10, 40, stamp="command")
    make_report(root, {"spec": 420.0, "lock": 0.0})
    return root


def table(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 7 and cells[3].isdigit():
            rows[cells[2] or cells[0]] = cells
    return rows


def test_core_seconds_and_shares_of_each_bench(run_time, folder):
    rows = table(run_time.markdown([folder], "a test folder"))
    assert rows["enable"][3:6] == ["2", "390", "81.2 %"]
    assert rows["loop"][3:6] == ["1", "50", "10.4 %"]
    assert rows["model"][3:6] == ["1", "40", "8.3 %"]
    assert rows["all"][3:6] == ["4", "480", "100 %"]


def test_queued_post_script_is_left_out_and_longest_run_is_named(run_time, folder):
    rows = table(run_time.markdown([folder], "a test folder"))
    assert rows["enable"][3:5] == ["2", "390"]
    assert rows["enable"][6] == "290 s (ss_cold)"


@pytest.mark.parametrize("first, second", [(100, 300), (300, 100)])
def test_longest_run_whichever_sorts_first(run_time, tmp_path, first, second):
    root = tmp_path / "ldo"
    make_run(root, "spec/dc/a", START, first)
    make_run(root, "spec/dc/b", START, second)
    make_report(root, {"spec": 300.0})
    rows = table(run_time.markdown([root], "a test folder"))
    assert rows["dc"][3:5] == ["2", "400"]
    assert rows["dc"][6] == ("300 s (b)" if second > first else "300 s (a)")


def test_benches_are_listed_most_first_and_faults_apart(run_time, folder):
    make_run(folder, "faults/noise_fault/spec/noise/tt", START, 700)
    text = run_time.markdown([folder], "a test folder")
    benches = [line.split("|")[3].strip() for line in text.splitlines() if re.match(r"\| ldo \|", line)]
    assert benches == ["noise", "enable", "loop", "model"]
    assert "| ldo | faults/noise_fault | noise | 1 | 700 |" in text


def test_check_seconds_come_from_the_report(run_time, folder):
    text = run_time.markdown([folder], "a test folder")
    assert "Wall time of the checks of ldo: spec 420 s." in text
    assert text.startswith("<!-- written by doc/run_time.py from a test folder;")


# rejected inputs

@pytest.mark.parametrize("path, log", [("spec/loop/tt", "run.log"), ("spec/model/tt", "command.log")])
def test_run_without_stamp_is_an_error(run_time, folder, path, log):
    (folder / path / log).write_text("figure = 1\n")
    with pytest.raises(run_time.RunTimeError, match=f"{log}: no start stamp"):
        run_time.markdown([folder], "a test folder")


def test_stamp_only_in_another_log_is_an_error(run_time, folder):
    log = folder / "spec" / "loop" / "tt" / "run.log"
    (log.parent / "post.log").write_text(log.read_text())
    log.write_text("figure = 1\n")
    with pytest.raises(run_time.RunTimeError, match="run.log: no start stamp"):
        run_time.markdown([folder], "a test folder")


def test_log_older_than_its_stamp_is_an_error(run_time, folder):
    log = folder / "spec" / "loop" / "tt" / "run.log"
    os.utime(log, (START - 100, START - 100))
    with pytest.raises(run_time.RunTimeError, match="last written before its start stamp"):
        run_time.markdown([folder], "a test folder")


def test_garbled_report_is_an_error(run_time, folder):
    (folder / "report.json").write_text("{\"checks\": {\"spec\": {\"status\": \"pass\"}}}")
    with pytest.raises(run_time.RunTimeError, match="not a sign-off report"):
        run_time.markdown([folder], "a test folder")


def test_folder_without_runs_is_an_error(run_time, tmp_path):
    make_report(tmp_path, {"spec": 1.0})
    with pytest.raises(run_time.RunTimeError, match="no run.log or command.log below it"):
        run_time.markdown([tmp_path], "a test folder")


def test_script_exits_1_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent")], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("error: ")
    assert "no such folder" in result.stderr
    assert result.stdout == ""


def test_script_prints_the_table(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), "--label", "a test"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "| ldo | sign-off | enable | 2 | 390 |" in result.stdout


def test_a_faults_own_summary_log_is_not_a_run(run_time, folder):
    make_run(folder, "faults/noise_fault/run/spec/noise/tt", START, 700)
    summary = folder / "faults" / "noise_fault" / "run.log"
    summary.write_text("SIGNOFF FAIL ldo (not signed off)\n")
    text = run_time.markdown([folder], "a test folder")
    assert "| ldo | faults/noise_fault/run | noise | 1 | 700 |" in text
