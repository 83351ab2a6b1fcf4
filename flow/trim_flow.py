#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = Path("ihp-sg13g2/trim_ctrl/base")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def slacks(metrics_text, report_text):
    """Worst setup and hold slack in ns from the final metrics, over every corner of the final report."""
    try:
        metrics = json.loads(metrics_text)
        setup = float(metrics["finish__timing__setup__ws"])
        hold = float(metrics["finish__timing__hold__ws"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"final metrics unreadable: {error!r}") from None

    # paths and power are reported for each corner that the final timing loaded
    loaded = set(re.findall(r"^Corner: (\w+)$", report_text, re.MULTILINE))
    if loaded != set(CORNERS):
        raise FlowError(f"final report has corners {sorted(loaded)}, not {list(CORNERS)}")

    # the report rounds to 10 ps, the metrics keep every digit
    printed = re.findall(r"^worst slack max (\S+)$", report_text, re.MULTILINE)
    if len(printed) != 1 or abs(float(printed[0]) - setup) > 0.006:
        raise FlowError(f"worst setup slack in the report {printed} differs from the metrics {setup}")
    return setup, hold


def route_violations(drc_text, route_log):
    """Violations after the detailed router's last pass, as its log and its DRC report both give them."""
    if "Design has unrouted nets" in route_log:
        raise FlowError("the detailed router left unrouted nets")
    passes = re.findall(r"^\[INFO DRT-0199\] +Number of violations = (\d+)\.$", route_log, re.MULTILINE)
    if not passes or "[INFO DRT-0198] Complete detail routing." not in route_log:
        raise FlowError("the detailed-route log does not finish")

    lines = [line for line in drc_text.splitlines() if line.strip()]
    listed = sum(line.startswith("violation type:") for line in lines)
    if lines and listed == 0:
        raise FlowError("unreadable detailed-route DRC report")
    if listed != int(passes[-1]):
        raise FlowError(f"the DRC report lists {listed} violations, the log {passes[-1]}")
    return listed


def derate_pct(sdc_text):
    """The smaller of the early and late derates in the final SDC, in percent."""
    derates = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate -(early|late) ([0-9.]+)", line.strip())
        if not match or match[1] in derates:
            raise FlowError(f"unexpected derate: {line!r}")
        derates[match[1]] = float(match[2])
    if set(derates) != {"early", "late"}:
        raise FlowError(f"final SDC derates {sorted(derates)}, not early and late")
    return 100 * min(1 - derates["early"], derates["late"] - 1)


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # a fresh work folder, so that make rebuilds every step from the RTL
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"the flow stopped with status {status}, see {work / 'flow.log'}")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"

    try:
        run_flow(work)
        setup, hold = slacks(read(work / "logs" / RUN / "6_report.json"),
                             read(work / "reports" / RUN / "6_finish.rpt"))
        violations = route_violations(read(work / "reports" / RUN / "5_route_drc.rpt"),
                                      read(work / "logs" / RUN / "5_2_route.log"))
        derate = derate_pct(read(work / "results" / RUN / "6_final.sdc"))
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:g}")
    print(f"hold_slack_ns = {hold:g}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {round(derate, 3):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
