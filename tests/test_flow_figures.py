import importlib.util
import json
import os
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "flow" / "trim_flow.py"

spec = importlib.util.spec_from_file_location("trim_flow", SCRIPT)
trim_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_flow)


def route_log(*violations):
    passes = "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in violations)
    return passes + "Total wire length = 2551 um.\n[INFO DRT-0198] Complete detail routing.\n"


VIOLATION = """violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (115.1000, 37.4800) - (115.2800, 37.7000) on Layer Metal3
"""

SDC = """current_design trim_ctrl
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def metrics(setup=248.446, hold=0.125482):
    return json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold})


def report(printed="248.45", corners=("fast", "slow")):
    lines = ["finish report_worst_slack", "-" * 74, f"worst slack max {printed}", ""]
    for corner in corners:
        lines += ["Path Type: min", f"Corner: {corner}", ""]
    return "\n".join(lines) + "\n"


# known answers

def test_slacks_from_metrics():
    assert trim_flow.slacks(metrics(), report()) == (248.446, 0.125482)


def test_setup_and_hold_keep_their_places():
    assert trim_flow.slacks(metrics(2.5, 0.3), report("2.50")) == (2.5, 0.3)


def test_negative_slack_is_reported():
    assert trim_flow.slacks(metrics(-1.25, -0.02), report("-1.25")) == (-1.25, -0.02)


def test_clean_route():
    assert trim_flow.route_violations("", route_log(44, 9, 0)) == 0


def test_violations_counted():
    assert trim_flow.route_violations(VIOLATION * 3, route_log(44, 3)) == 3


def test_derate():
    assert trim_flow.derate_pct(SDC) == pytest.approx(5)


@pytest.mark.parametrize("early, late, expected", [("0.9700", "1.0500", 3), ("0.9500", "1.0200", 2)])
def test_smaller_derate_counts(early, late, expected):
    text = SDC.replace("0.9500", early).replace("1.0500", late)
    assert trim_flow.derate_pct(text) == pytest.approx(expected)


# missing or garbled reports

@pytest.mark.parametrize("text", [
    "",
    "{",
    json.dumps({"finish__timing__setup__ws": 1.0}),
    json.dumps({"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": "n/a"}),
])
def test_bad_metrics_fail(text):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.slacks(text, report())


@pytest.mark.parametrize("text", [
    report(corners=("slow",)),
    report(corners=()),
    report(printed="148.45"),
    report().replace("worst slack max 248.45", ""),
])
def test_report_against_metrics(text):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.slacks(metrics(), text)


@pytest.mark.parametrize("drc, log", [
    ("", "[INFO DRT-0198] Complete detail routing.\n"),
    ("", "[INFO DRT-0199]   Number of violations = 0.\n"),
    ("", route_log(0) + "[ERROR] Design has unrouted nets.\n"),
    ("something else\n", route_log(1)),
    (VIOLATION, route_log(3, 0)),
    ("", route_log(0, 2)),
])
def test_bad_route_fails(drc, log):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.route_violations(drc, log)


@pytest.mark.parametrize("text", [
    "",
    SDC.replace("set_timing_derate -late 1.0500\n", ""),
    SDC + "set_timing_derate -late 1.0500\n",
    SDC.replace("-late 1.0500", "-late 1.0500 [get_cells {trim_reg}]"),
    SDC.replace("-early 0.9500", "-early -cell_delay 0.9500"),
])
def test_bad_derate_fails(text):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.derate_pct(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.read(tmp_path / "6_report.json")


# the whole script

def test_no_flow_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, timeout=60)
    assert result.returncode == 1
    assert "FLOW_HOME" in result.stderr
    assert "_ns =" not in result.stdout
