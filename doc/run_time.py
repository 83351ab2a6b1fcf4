"""Core-seconds of each bench in a sign-off run folder, as a table for the README.

A deck's run starts at the 'ngspice started' stamp that the [spice] init line of signoff/ldo.toml prints
into run.log, and ends when ngspice last wrote run.log. A command bench's run starts at the 'command started'
stamp that its command prints into command.log, and ends when command.log was last written. Each run uses
one core, so its span is its core-seconds.

Post scripts are left out. Their post.log is written when the script ends, but the script waits in the
queue behind other runs first, so its file times do not give its length.
"""

import argparse
import json
import pathlib
import re
import sys

STAMP = re.compile(r"^(?:ngspice|command) started (\d+(?:\.\d+)?)\s*$", re.MULTILINE)


class RunTimeError(Exception):
    pass


def run_folders(folder):
    """(stage, bench, run) of every run below folder; stage is the path above spec/, so faults stand apart.

    A deck's run writes run.log, a command bench's run command.log.
    """
    found = []
    for log in sorted([*folder.rglob("run.log"), *folder.rglob("command.log")]):
        run = log.parent
        parts = run.relative_to(folder).parts

        # a fault's own run.log is the summary of its nested run, whose ngspice runs lie below it
        if len(parts) == 2 and parts[0] == "faults":
            continue
        if len(parts) < 3 or parts[-3] != "spec":
            raise RunTimeError(f"{log}: outside a spec/BENCH/RUN folder")
        found.append(("/".join(parts[:-3]) or "sign-off", parts[-2], run))
    if not found:
        raise RunTimeError(f"{folder}: no run.log or command.log below it, so no run to time")
    return found


def run_span(run):
    """Start, end and seconds of one run."""
    log = run / "run.log" if (run / "run.log").is_file() else run / "command.log"
    starts = [float(value) for value in STAMP.findall(log.read_text(errors="replace"))]
    if not starts:
        raise RunTimeError(f"{log}: no start stamp")
    start = min(starts)
    end = log.stat().st_mtime
    if end < start:
        raise RunTimeError(f"{log}: last written before its start stamp")
    return start, end, end - start


def check_seconds(folder):
    path = folder / "report.json"
    if not path.is_file():
        raise RunTimeError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        return {name: float(check["seconds"]) for name, check in report["checks"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise RunTimeError(f"{path}: not a sign-off report ({error})") from None


def bench_table(folders):
    """Rows (configuration, stage, bench, runs, core-seconds, longest run, its folder), most first."""
    rows = {}
    for folder in folders:
        for stage, bench, run in run_folders(folder):
            _, _, seconds = run_span(run)
            key = (folder.name, stage, bench)
            count, total, longest, where = rows.get(key, (0, 0.0, 0.0, None))
            if seconds > longest:
                longest, where = seconds, run.name
            rows[key] = (count + 1, total + seconds, longest, where)
    return sorted(((*key, *value) for key, value in rows.items()), key=lambda row: -row[4])


def markdown(folders, label):
    rows = bench_table(folders)
    total = sum(row[4] for row in rows)
    lines = [f"<!-- written by doc/run_time.py from {label}; edit the generator, not this table -->", "",
             "| configuration | stage | bench | runs | core-seconds | share | longest run |",
             "|---|---|---|---|---|---|---|"]
    for configuration, stage, bench, count, seconds, longest, where in rows:
        lines.append(f"| {configuration} | {stage} | {bench} | {count} | {seconds:.0f} | {100 * seconds / total:.1f} % "
                     f"| {longest:.0f} s ({where}) |")
    lines.append(f"| all | | | {sum(row[3] for row in rows)} | {total:.0f} | 100 % | |")
    lines.append("")
    for folder in folders:
        seconds = check_seconds(folder)
        spent = ", ".join(f"{name} {value:.0f} s" for name, value in sorted(seconds.items()) if value >= 1)
        lines.append(f"Wall time of the checks of {folder.name}: {spent or 'none over 1 s'}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", type=pathlib.Path, help="run folders, e.g. build/signoff/ldo")
    parser.add_argument("--label", default=None, help="the run the folders come from, for the table's first line")
    args = parser.parse_args(argv)
    for folder in args.folders:
        if not folder.is_dir():
            raise RunTimeError(f"{folder}: no such folder")
    label = args.label or ", ".join(str(folder) for folder in args.folders)
    sys.stdout.write(markdown(args.folders, label))


if __name__ == "__main__":
    try:
        main()
    except RunTimeError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
