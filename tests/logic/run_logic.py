#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ["trim_ctrl_tb", "trim_ctrl_reset_tb"]


class BenchError(Exception):
    pass


def one_count(text, name):
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines of {name} in the log")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"unreadable {name}: {found[0]!r}")
    return int(found[0])


def parse_log(text, status):
    """Failures and unknown outputs of one bench's log, checked against its summary and exit status."""
    failures = one_count(text, "failures")
    unknown = one_count(text, "unknown_outputs")

    summary = re.findall(r"^\d+ (?:passed|samples), (\d+) failed$", text, re.MULTILINE)
    if len(summary) != 1:
        raise BenchError("no summary line, so the bench did not finish")
    if int(summary[0]) != failures:
        raise BenchError(f"summary says {summary[0]} failed against failures = {failures}")

    # the benches end with $stop on any failure or unknown output, which vvp -N returns as 1
    expected = 1 if failures or unknown else 0
    if status != expected:
        raise BenchError(f"vvp ended with status {status} where {expected} was expected")
    return failures, unknown


def run(command, log):
    result = subprocess.run(command, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    return result


def run_bench(bench, sources, out, netlist):
    image = out / f"{bench}.vvp"
    flags = ["-g2012"] if netlist else ["-g2012", "-Wall"]
    compiled = run(["iverilog", *flags, "-s", bench, "-o", str(image), *map(str, sources),
                    str(ROOT / "tests/logic" / f"{bench}.sv")], out / f"{bench}.compile.log")
    if compiled.returncode:
        raise BenchError(f"{bench} did not compile, see {out / f'{bench}.compile.log'}")

    simulated = run(["vvp", "-N", str(image)], out / f"{bench}.log")
    return parse_log(simulated.stdout, simulated.returncode)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", nargs="+", type=Path,
                        help="gate-level netlist and cell models in place of the RTL")
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()

    try:
        if arguments.out is None:
            raise BenchError("no work folder: give --out or set SIGNOFF_DIR")
        arguments.out.mkdir(parents=True, exist_ok=True)
        sources = arguments.netlist or [ROOT / "rtl/trim_ctrl.sv"]
        for source in sources:
            if not source.is_file():
                raise BenchError(f"missing {source}")

        failures = unknown = 0
        for bench in BENCHES:
            bench_failures, bench_unknown = run_bench(bench, sources, arguments.out, arguments.netlist)
            print(f"{bench}: {bench_failures} failed checks, {bench_unknown} unknown output samples")
            failures += bench_failures
            unknown += bench_unknown
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
