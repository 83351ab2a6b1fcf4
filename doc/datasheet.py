"""Writes the datasheet's tables and plots (doc/datasheet_results.rst, doc/datasheet_*.png) from sign-off runs.

Each plot is drawn from the run that gave its row's worst figure, and the curve must give that figure
again before it is drawn.
"""

import argparse
import csv
import datetime
import json
import math
import pathlib
import re
import sys
import tempfile
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

from loop_margin import case_margin  # noqa: E402
from settle_time import enable_edge as edge_of, settle_time  # noqa: E402
from shared import MeasureError, read_table  # noqa: E402

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
TRIM_PINS = [f"v(trim{bit})" for bit in range(5, -1, -1)]
DAC_PINS = [f"v(t{bit})" for bit in range(5, -1, -1)]
COMMAND_SOURCES = {"model": "model", "trim_logic": "logic bench (Icarus)", "trim_flow": "logic flow (OpenROAD)"}
FIGURE_SIZE = (6.4, 3.6)


class DatasheetError(Exception):
    pass


# configuration

def corner_names(path, root=ROOT):
    text = tomllib.loads(pathlib.Path(path).read_text())
    includes = text.get("include", [])
    names = [name for include in ([includes] if isinstance(includes, str) else includes)
             for name in corner_names(root / include, root)]
    return names + [corner["name"] for corner in text.get("corner", [])]


def load_config(path, root=ROOT):
    """[[spec]] rows and [[bench]] entries of a configuration with its includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not a TOML file ({error})") from None
    rows, benches = [], {}
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_rows, more_benches = load_config(root / include, root)
        rows += more_rows
        benches |= more_benches
    rows += text.get("spec", [])
    benches |= {bench["name"]: bench for bench in text.get("bench", [])}
    return rows, benches


# run folder

class Run:
    def __init__(self, folder, config):
        self.folder = pathlib.Path(folder)
        self.config = pathlib.Path(config)
        report = self.need("report.json")
        try:
            self.report = json.loads(report.read_text())
            self.verdict = self.report["verdict"]
            self.items = {item["name"]: item for item in self.report["checks"]["spec"]["items"]}
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{report}: not a sign-off report ({error!r})") from None
        stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
        self.date = stamp.date().isoformat()

    def need(self, *parts):
        path = self.folder.joinpath(*parts)
        if not path.exists():
            raise DatasheetError(f"{path}: no such file")
        return path

    def run_folder(self, bench, where):
        """Folder of one run of a bench, from the 'Where' of the tool's table."""
        return self.need("spec", bench, re.sub(r"[ =]", "_", where))

    def caption(self, bench, where):
        return (f"Run ``{re.sub(r'[ =]', '_', where)}`` of bench ``{bench}`` in ``{self.config.as_posix()}`` "
                f"(``{self.folder.as_posix()}``, report.json of {self.date}).")


def split_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_results(run, rows, benches):
    """The tool's table joined with values.csv and the configuration: one dict a row, in the table's order."""
    table = run.need("spec", "table.md")
    lines = [line for line in table.read_text().splitlines() if line.strip()]
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{table}: the first line is not the tool's header {' | '.join(TABLE_HEADER)}")

    values = {}
    path = run.need("spec", "values.csv")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: the header is {reader.fieldnames}, not row, where, value, unit, netlist")
        for record in reader:
            try:
                values.setdefault(record["row"], {})[record["where"]] = (float(record["value"]), record["netlist"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {reader.line_num} is not a figure: {record}") from None

    by_about = {}
    for row in rows:
        by_about.setdefault(row.get("about", row["name"]), []).append(row)

    results = []
    for line in lines[2:]:
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{table}: not a row of the table: {line}")
        about, limit, worst, unit, where, _, _, status = cells
        status, stretch = re.subn(r" \(stretch\)$", "", status)
        matched = by_about.get(about, [])
        if len(matched) != 1:
            raise DatasheetError(f"{table}: row '{about}' matches {len(matched)} rows of {run.config}")
        row = matched[0]
        if bool(stretch) != bool(row.get("stretch")):
            raise DatasheetError(f"{table}: row {row['name']} is marked stretch in one of the table and {run.config} only")
        result = {"name": row["name"], "about": about, "limit": limit, "unit": unit, "where": where,
                  "status": status, "stretch": bool(stretch), "worst": None, "worst_text": worst, "source": ""}
        if worst:
            measured = values.get(row["name"], {})
            if where not in measured or f"{measured[where][0]:.5g}" != worst:
                raise DatasheetError(f"{path}: no value {worst} of row {row['name']} at {where}, as the table gives")
            result["worst"] = measured[where][0]
            result["source"] = source(run, row, benches, where, measured[where][1])
        elif status != "not measured":
            raise DatasheetError(f"{table}: row {row['name']} has no worst figure but is {status}")
        results.append(result)
    if missing := [row["name"] for row in rows if row["name"] not in {result["name"] for result in results}]:
        raise DatasheetError(f"{table}: no line for the rows {', '.join(missing)} of {run.config}")
    return results


def source(run, row, benches, where, netlist):
    """Model, schematic, extracted core or extracted layout, for one row's worst run."""
    bench = row["figure"].split(".")[0]
    if bench not in benches:
        return "drawn layout"
    if "command" in benches[bench]:
        return COMMAND_SOURCES.get(bench, f"command {bench}")
    if netlist == "layout":
        return "extracted layout"
    cells = run.need("spec", bench, re.sub(r"[ =]", "_", where), "cells.spice")
    extracted = re.findall(r"^\* (\w+), extracted by", cells.read_text(), re.MULTILINE)
    return "extracted core" if extracted else "schematic"


def worst_of(results, name):
    found = [result for result in results if result["name"] == name]
    if not found or found[0]["worst"] is None:
        raise DatasheetError(f"row {name} has no measured figure in this run, so its plot can't be drawn")
    return found[0]


def check(name, got, wanted, tolerance, unit):
    if not abs(got - wanted) <= tolerance:
        raise DatasheetError(f"the {name} files give {got:.5g} {unit}, but the row's worst figure is {wanted:.5g} {unit}")


def columns(path, names, rows=3, strictly_rising=True):
    """Columns of a wrdata table by vector name; a complex vector gives its re and im columns."""
    table = read_table(path, rows=rows, strictly_rising=strictly_rising)
    header = pathlib.Path(path).read_text().split("\n", 1)[0].split()
    if len(header) != table.shape[1]:
        raise DatasheetError(f"{path}: {len(header)} names over {table.shape[1]} columns")
    found = []
    for name in names:
        where = [k for k in range(1, len(header)) if header[k] == name]
        if not where:
            raise DatasheetError(f"{path}: no column {name}")
        found.append(table[:, where[0]] + 1j * table[:, where[1]] if len(where) == 2 else table[:, where[0]])
    return table[:, 0], found


# plots

def figure(rows=1, height=FIGURE_SIZE[1]):
    drawing, axes = plt.subplots(rows, 1, figsize=(FIGURE_SIZE[0], height), sharex=True, squeeze=False)
    return drawing, axes[:, 0]


def save(drawing, path):
    for axis in drawing.axes:
        axis.grid(True, which="both", linewidth=0.3)
    drawing.tight_layout()
    drawing.savefig(path, dpi=100)
    plt.close(drawing)


def loop_plot(run, result, path):
    folder = run.run_folder("loop", result["where"])
    cases = sorted(file.name[2:-4] for file in folder.glob("v_*.txt"))
    if not cases:
        raise DatasheetError(f"{folder}: no v_*.txt files of the loop bench")
    margins = {}
    for case in cases:
        (margin, crossing), gain, frequency = case_margin(folder / f"v_{case}.txt", folder / f"i_{case}.txt")
        margins[case] = margin, crossing, gain, frequency
    case = min(margins, key=lambda name: margins[name][0])
    margin, crossing, gain, frequency = margins[case]
    check("loop", margin, result["worst"], 0.01, "deg")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    drawing, (top, bottom) = figure(2, 4.4)
    top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color="tab:blue")
    top.axhline(0, color="black", linewidth=0.6)
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase, color="tab:red")
    bottom.axhline(-180, color="black", linewidth=0.6)
    bottom.axvline(crossing, color="gray", linestyle="--", linewidth=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    save(drawing, path)
    broken, load, capacitance = case.split("_")
    node = {"out": "VOUT", "fb": "fb"}.get(broken, broken)
    loaded = "no load capacitance" if spice_number(capacitance, folder) == 0 else f"{capacitance[:-1]} pF"
    return (f"Loop gain and phase with the loop broken at {node}, {load[:-1]} mA and {loaded}, the case of least "
            f"phase margin: {margin:.1f} deg at {crossing / 1e6:.3g} MHz. " + run.caption("loop", result["where"]))


def integrated_noise(frequency, density, low=10.0, high=100e3):
    """rms of a density between low and high, each step taken as a power law (as ngspice integrates)."""
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, power = frequency[band], density[band] ** 2
    if len(f) < 2:
        raise DatasheetError(f"the noise spectrum has fewer than two points from {low:g} to {high:g} Hz")
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], power[:-1], power[1:]):
        exponent = math.log(p2 / p1) / math.log(f2 / f1) if p1 > 0 and p2 > 0 else 0.0
        if abs(exponent + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return math.sqrt(total)


def noise_plot(run, result, path):
    spectrum = run.run_folder("noise", result["where"]) / "noise_spectrum.txt"
    frequency, (density,) = columns(spectrum, ["onoise_spectrum"])
    if np.any(density <= 0):
        raise DatasheetError(f"{spectrum}: a density is not positive")
    total = integrated_noise(frequency, density) * 1e6
    check("noise", total, result["worst"], 0.01 * result["worst"], "uVrms")

    drawing, (axis,) = figure()
    axis.loglog(frequency, density * 1e9, color="tab:blue")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.set_ylabel(r"output noise (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.set_xlabel("frequency (Hz)")
    save(drawing, path)
    return (f"Output noise density at 1 mA with a noiseless reference, a .noise estimate after calibration, "
            f"{total:.1f} uVrms from 10 Hz to 100 kHz. " + run.caption("noise", result["where"]))


def rejection(file):
    frequency, (vout, vin) = columns(file, ["v(vout)", "v(vin)"])
    return frequency, -20 * np.log10(np.abs(vout / vin))


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def psrr_plot(run, result, path):
    folder = run.run_folder("psrr", result["where"])
    files = sorted(folder.glob("psrr_code*.txt"), key=lambda file: int(re.sub(r"\D", "", file.stem)))
    if not files:
        raise DatasheetError(f"{folder}: no psrr_code*.txt files")
    drawing, (axis,) = figure()
    at_10k = []
    lowest = []
    for file in files + [folder / "psrr_light.txt"]:
        frequency, rejected = rejection(file)
        if frequency[0] > 10 * (1 + 1e-6) or frequency[-1] < 10e6 * (1 - 1e-6):
            raise DatasheetError(f"{file}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not 10 Hz to 10 MHz")
        lowest.append((float(np.min(rejected)), float(frequency[int(np.argmin(rejected))])))
        if file.stem == "psrr_light":
            axis.semilogx(frequency, rejected, color="black", linestyle="--", label="0.1 mA, code 32")
            continue
        near = int(np.argmin(np.abs(np.log(frequency / 10e3))))
        if abs(frequency[near] / 10e3 - 1) > 1e-6:
            raise DatasheetError(f"{file}: no point at 10 kHz")
        at_10k.append(rejected[near])
        axis.semilogx(frequency, rejected, label=f"10 mA, code {re.sub(r'[^0-9]', '', file.stem)}")
    check("psrr", min(at_10k), result["worst"], 0.01, "dB")
    axis.set_ylabel("PSRR (dB)")
    axis.set_xlabel("frequency (Hz)")
    axis.legend(fontsize=8)
    save(drawing, path)
    heavy = min(lowest[:-1])
    return (f"Rejection of VIN ripple from 10 Hz to 10 MHz at 10 mA for each trim code the bench sets and at "
            f"0.1 mA for code 32, without a load capacitor. At 10 kHz it is {min(at_10k):.1f} dB at the least; "
            f"its lowest is {heavy[0]:.1f} dB at {hertz(heavy[1])} at 10 mA and {lowest[-1][0]:.1f} dB at "
            f"{hertz(lowest[-1][1])} at 0.1 mA. " + run.caption("psrr", result["where"]))


def load_current(deck):
    """Times and values of the load source's pwl in the deck that was run."""
    found = re.search(r"^iload\s+vout\s+0\s+pwl\(([^)]*)\)", deck.read_text(), re.MULTILINE | re.IGNORECASE)
    if not found:
        raise DatasheetError(f"{deck}: no pwl load source iload")
    numbers = [spice_number(word, deck) for word in found.group(1).split()]
    if len(numbers) < 4 or len(numbers) % 2:
        raise DatasheetError(f"{deck}: the load pwl is not pairs of numbers")
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def spice_number(word, where):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not found:
        raise DatasheetError(f"{where}: {word} is not a number")
    return float(found.group(1)) * scales.get(found.group(2), 1.0)


def average(time, values, start, stop):
    band = (time >= start) & (time <= stop)
    return np.trapezoid(values[band], time[band]) / (time[band][-1] - time[band][0])


def load_step_plot(run, result, path):
    folder = run.run_folder("load_step", result["where"])
    time, (vout,) = columns(folder / "load_step_waveform.txt", ["v(vout)"], strictly_rising=False)
    edges, current = load_current(folder / "run.sp")
    before = average(time, vout, 3e-6, 5e-6)
    band = (time >= 5e-6) & (time <= 15e-6)
    undershoot = (before - vout[band].min()) * 1e3
    check("load step", undershoot, result["worst"], max(0.5, 0.01 * result["worst"]), "mV")

    drawing, (top, bottom) = figure(2, 4.4)
    top.plot(time * 1e6, vout, color="tab:blue")
    top.set_ylabel("VOUT (V)")
    bottom.plot(np.append(edges, time[-1]) * 1e6, np.append(current, current[-1]) * 1e3, color="tab:green")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    save(drawing, path)
    return (f"Output on a load step from 0.1 to 10 mA and back with 1 us edges and 100 pF, {undershoot:.1f} mV "
            f"undershoot. The load current is the source programmed in the run's deck. "
            + run.caption("load_step", result["where"]))


def enable_plot(run, result, path):
    waveform = run.run_folder("enable", result["where"]) / "enable_waveform.txt"
    names = ["v(vout)", "v(en)", "v(ready)", *TRIM_PINS]
    header = waveform.read_text().split("\n", 1)[0].split() if waveform.is_file() else []
    if header[:3] != ["time", "v(vout)", "v(en)"]:
        raise DatasheetError(f"{waveform}: the first names are {header[:3]}, not time, v(vout), v(en)")
    time, (vout, enable, ready, *pins) = columns(waveform, names, strictly_rising=False)
    settle = settle_time(time, vout, enable) * 1e6
    edge = edge_of(time, enable) * 1e6
    check("enable", settle, result["worst"], 0.05, "us")
    level = enable[-1] / 2
    code = sum((pin > level).astype(int) << bit for bit, pin in zip(range(5, -1, -1), pins))

    drawing, (top, middle, bottom) = figure(3, 5.2)
    top.plot(time * 1e6, vout, color="tab:blue")
    top.axvline(edge + settle, color="gray", linestyle="--", linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    middle.plot(time * 1e6, enable, label="EN", color="tab:gray")
    middle.plot(time * 1e6, ready, label="READY", color="tab:red")
    middle.set_ylabel("(V)")
    middle.legend(loc="center right")
    bottom.step(time * 1e6, code, where="post", color="tab:purple")
    bottom.set_ylabel("trim code")
    bottom.set_ylim(-2, 65)
    bottom.set_xlabel("time (us)")
    save(drawing, path)
    ready_at = time[int(np.argmax(ready > level))] * 1e6 if np.any(ready > level) else None
    told = f"READY rises at {ready_at:.1f} us, " if ready_at is not None else "READY never rises, "
    return (f"Enable with the search acting in the transient. EN rises at {edge:.1f} us, {told}and the output is "
            f"inside its window {settle:.1f} us after EN (dashed line). The trim code is read from the TRIM pins "
            f"and ends at {code[-1]}. " + run.caption("enable", result["where"]))


def trim_plot(run, result, path):
    folder = run.run_folder("trim_dac", result["where"])
    files = sorted(folder.glob("trim_point*.txt"), key=lambda file: int(re.sub(r"\D", "", file.stem)))
    if len(files) != 6:
        raise DatasheetError(f"{folder}: {len(files)} trim_point*.txt files, where the bench writes six")
    points = []
    for file in files:
        _, (vout, fb, enable, half, *bits) = columns(file, ["v(vout)", "v(xldo.fb)", "v(en)", "v(half)", *DAC_PINS],
                                                     rows=1)
        level = enable[0] / 2
        code = sum(int(bit[0] > level) << place for place, bit in zip(range(5, -1, -1), bits))
        points.append((code, half[0] > level, vout[0], fb[0]))
    plain = {code: (vout, fb) for code, halved, vout, fb in points if not halved}
    if not {0, 31, 32, 63} <= plain.keys():
        raise DatasheetError(f"{folder}: the trim points hold codes {sorted(plain)}, not 0, 31, 32 and 63")
    middle = (plain[31][1] + plain[32][1]) / 2
    span = min(abs(plain[0][1] - middle), abs(plain[63][1] - middle)) * 1e3
    check("trim_dac", span, result["worst"], 0.01, "mV")

    codes = [code + 0.5 * halved for code, halved, _, _ in points]
    outputs = [vout * 1e3 for _, _, vout, _ in points]
    drawing, (whole, middle) = plt.subplots(1, 2, figsize=FIGURE_SIZE, gridspec_kw={"width_ratios": [3, 2]})
    for axis in (whole, middle):
        axis.plot(codes, outputs, "o", color="tab:blue")
        axis.set_xlabel("trim code")
    centre = [(x, y) for x, y in zip(codes, outputs) if 30 <= x <= 33]
    middle.set_xlim(30.5, 33)
    middle.set_ylim(min(y for _, y in centre) - 1, max(y for _, y in centre) + 1)
    for x, y in centre:
        middle.annotate(f"{x:g}", (x, y), textcoords="offset points", xytext=(5, 3), fontsize=8)
    whole.set_ylabel("VOUT (mV)")
    save(drawing, path)
    return (f"Output against trim code in the released state at 1 mA, at the codes that the bench sets "
            f"(the half step drawn at 32.5). The smaller side of the span is {span:.1f} mV at the amplifier "
            f"input. " + run.caption("trim_dac", result["where"]))


PLOTS = [
    ("phase_margin", "loop", loop_plot),
    ("noise", "noise", noise_plot),
    ("psrr", "psrr", psrr_plot),
    ("undershoot", "load_step", load_step_plot),
    ("enable_time", "enable", enable_plot),
    ("trim_range", "trim", trim_plot),
]


# noise budget from the model bench

def noise_budget(run, corners=()):
    """{corner: {figure: value}} from the model bench's runs, or {} when the run has none."""
    folder = run.folder / "spec" / "model"
    if not folder.is_dir():
        return {}
    budget = {}
    order = {name: k for k, name in enumerate(corners)}
    for corner in sorted((path for path in folder.iterdir() if path.is_dir()),
                         key=lambda path: (order.get(path.name, len(order)), path.name)):
        log = corner / "command.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no such file")
        figures = {name: float(value) for name, value in
                   re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log.read_text(), re.MULTILINE)}
        if not {"model_uvrms", "spice_uvrms", "noise_error_pct"} <= figures.keys() or not any(
                name.startswith("share_") for name in figures):
            raise DatasheetError(f"{log}: no model_uvrms, spice_uvrms, noise_error_pct and share_*_pct figures")
        budget[corner.name] = figures
    if not budget:
        raise DatasheetError(f"{folder}: no runs of the model bench")
    return budget


# quiescent current at each corner

def quiescent(run, corners):
    """{corner: (iq_ua, run name, window)} from the enable runs at 0.1 mA at each corner's own supply and
    temperature; window is (start, end, ready) in us: the averaging window that the run's deck used and READY."""
    found = {}
    for corner in corners:
        folder = run.folder / "spec" / "enable"
        pattern = re.compile(rf"^{re.escape(corner)}(_cload_[^_]+)?_iload_0\.1m$")
        runs = sorted((path for path in folder.glob(f"{corner}_*") if pattern.match(path.name)),
                      key=lambda path: (len(path.name), path.name))
        if not runs:
            raise DatasheetError(f"{folder}: no enable run at 0.1 mA at {corner}, so its quiescent current is missing; "
                                 "a row of bench enable must run at iload=0.1m at every corner")
        log = runs[0] / "run.log"
        if not log.is_file():
            raise DatasheetError(f"{log}: no such file")
        text = log.read_text()
        printed = re.findall(r"^iq_ua = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(printed) != 1:
            raise DatasheetError(f"{log}: prints iq_ua {len(printed)} times, not once")
        ready = re.findall(r"^ready_us\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(ready) != 1:
            raise DatasheetError(f"{log}: prints ready_us {len(ready)} times, not once")
        start, end = averaging_window(runs[0] / "run.sp")
        ready_us = float(ready[0]) * 1e6
        if start <= ready_us:
            raise DatasheetError(f"{runs[0]}: the quiescent current is averaged from {start:g} us, "
                                 f"before READY at {ready_us:.2f} us")
        found[corner] = (float(printed[0]), runs[0].name, (start, end, ready_us))
    return found


def averaging_window(deck):
    """(start, end) in us of the averages that make iq_ua: the supply, logic and load currents share one window."""
    if not deck.is_file():
        raise DatasheetError(f"{deck}: no such file")
    text = deck.read_text()
    windows = set()
    for name in ("supply_ua", "logic_ua", "load_ua"):
        found = re.findall(rf"^meas tran {name} avg \S+ from=([0-9.]+)u to=([0-9.]+)u\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{deck}: averages {name} {len(found)} times in us, not once")
        windows.add(tuple(float(value) for value in found[0]))
    if len(windows) != 1:
        raise DatasheetError(f"{deck}: the currents of iq_ua are averaged over different windows")
    return windows.pop()


def quiescent_lines(run, currents):
    lines = [[escape(corner), f"{value:.1f} uA",
              f"{start:g} to {end:g} us, {start - ready:.1f} to {end - ready:.1f} us after READY", f"``{name}``"]
             for corner, (value, name, (start, end, ready)) in currents.items()]
    return list_table(["Corner", "Quiescent current", "Averaged over", "Run of bench enable"], lines, [14, 18, 33, 35])


# rst

def escape(text):
    """Text of the tool's tables as plain rst."""
    return re.sub(r"_(?=\W|$)", r"\_", re.sub(r"([\\|*`])", r"\\\1", str(text)))


def list_table(header, lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append("   :widths: " + " ".join(map(str, widths)))
    text.append("")
    for line in [header, *lines]:
        for k, cell in enumerate(line):
            text.append(("   * - " if k == 0 else "     - ") + (str(cell) or " "))
    return text + [""]


def status_words(result):
    word = result["status"].replace(" on the schematic", "")
    if word in ("missed", "not measured"):
        word = f"**{word}**"
    return word + (" (stretch)" if result["stretch"] else "")


def results_lines(run, results):
    lines = []
    for result in results:
        worst = f"{result['worst_text']} {result['unit']}".strip() if result["worst"] is not None else ""
        limit = f"{result['limit']} {result['unit']}".strip()
        lines.append([escape(result["name"]), escape(result["about"]), escape(limit), escape(worst),
                      escape(result["where"]), result["source"], status_words(result)])
    text = list_table(["Row", "Conditions", "Limit", "Worst", "Where", "From", "Status"], lines,
                      [12, 34, 9, 9, 14, 10, 12])
    unmet = [result for result in results if not result["stretch"] and not result["status"].startswith("met")]
    if unmet:
        text += ["Rows not met in this run, with the tool's words:", ""]
        for result in unmet:
            item = run.items.get(result["name"], {})
            text.append(f"- {escape(result['name'])}: {escape(item.get('text', result['status']))}"
                        + " (listed as open)" * bool(item.get("pending")))
        text.append("")
    return text


def budget_lines(budget):
    corners = list(budget)
    sources = list(dict.fromkeys(name[6:-4] for figures in budget.values() for name in figures
                                 if name.startswith("share_") and name.endswith("_pct")))
    lines = []
    for name in sources:
        cells = [name.replace("_", " ")]
        for corner in corners:
            share = budget[corner].get(f"share_{name}_pct")
            if share is None:
                cells.append("")
            elif share < 0.01:
                cells.append("under 0.01 %")
            else:
                cells.append(f"{share:.3g} % ({budget[corner]['model_uvrms'] * math.sqrt(share / 100):.3g} uVrms)")
        lines.append(cells)
    lines.append(["model total"] + [f"{budget[corner]['model_uvrms']:.4g} uVrms" for corner in corners])
    lines.append([".noise of the regulator"] + [f"{budget[corner]['spice_uvrms']:.4g} uVrms" for corner in corners])
    lines.append(["model against .noise"] + [f"{budget[corner]['noise_error_pct']:.3g} %" for corner in corners])
    return list_table(["Source"] + corners, lines)


def write_rst(path, run, results, core, core_results, budget, figures, label=None, currents=None):
    source = label or f"{run.folder.as_posix()} and {core.folder.as_posix()}"
    text = [f".. generated by doc/datasheet.py from the run folders of {source}; "
            "edit the generator, not this file", "", "Results", "-------", ""]
    named = f", {label}" if label else ""
    text += [f"The regulator's rows are those of the run of {run.config.as_posix()} whose report.json is dated "
             f"{run.date} (verdict {run.verdict}{named}). Each worst figure is taken over the corners, conditions and "
             "samples of its row and is given with the run that produced it. 'Extracted core' means that the "
             "core is simulated from its extraction and every other block from its schematic. Stretch rows are "
             "printed and gate nothing.", ""]
    text += results_lines(run, results)
    text += [f"The drawn core alone is judged by {core.config.as_posix()}, whose report.json is dated {core.date} "
             f"(verdict {core.verdict}).", ""]
    text += results_lines(core, core_results)

    if currents:
        subtitle = "Quiescent current"
        text += [subtitle, "-" * len(subtitle), ""]
        text += ["VIN and DVDD current less the load at 0.1 mA, after the search with the clock stopped, at each "
                 "corner's own supply and temperature, as printed by the enable bench in the run of "
                 f"{run.config.as_posix()} (report.json of {run.date}). Each figure is the average over the window "
                 "that its run states, which starts after READY, when the slew-rate enhancer conducts (Enable "
                 "sequence). The limit of 100 uA holds at typical only, as the row quiescent states.", ""]
        text += quiescent_lines(run, currents)

    subtitle = "Noise budget"
    text += [subtitle, "-" * len(subtitle), ""]
    if budget:
        text += ["Each source's share of the integrated output power from 10 Hz to 100 kHz at 1 mA, at each "
                 f"corner's own supply and temperature, as printed by the model bench in the run of "
                 f"{run.config.as_posix()} ({label + ', ' if label else run.folder.as_posix() + '/'}spec/model, "
                 f"report.json of {run.date}). The model's total is set beside the .noise figure of the whole "
                 "regulator at the same corner.", ""]
        text += budget_lines(budget)
    else:
        text += [f"**Not given.** The run in {run.folder.as_posix()} holds no run of the model bench, so the "
                 "model's breakdown of the output noise is missing from this datasheet.", ""]

    subtitle = "Characteristic curves"
    text += [subtitle, "-" * len(subtitle), ""]
    for name, caption in figures:
        text += [f".. figure:: {name}", "   :width: 90%", "", "   " + caption, ""]
    path.write_text("\n".join(text).rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/signoff/ldo", help="run folder of signoff/ldo.toml")
    parser.add_argument("--config", default="signoff/ldo.toml")
    parser.add_argument("--core-run", default="build/signoff/ldo_core", help="run folder of signoff/ldo_core.toml")
    parser.add_argument("--core-config", default="signoff/ldo_core.toml")
    parser.add_argument("--out", default="doc", help="folder for datasheet_results.rst and the plots")
    parser.add_argument("--label", help="words that name the run in the text, in place of the folders' paths")
    args = parser.parse_args(argv)

    run = Run(args.run, args.config)
    results = read_results(run, *load_config(ROOT / args.config))
    core = Run(args.core_run, args.core_config)
    core_results = read_results(core, *load_config(ROOT / args.core_config))
    budget = noise_budget(run, corner_names(ROOT / args.config))
    currents = quiescent(run, corner_names(ROOT / args.config))

    # everything is drawn in a scratch folder first, so a failure leaves the old datasheet whole
    out = pathlib.Path(args.out)
    if not out.is_dir():
        raise DatasheetError(f"{out}: no such folder")
    with tempfile.TemporaryDirectory(dir=out, prefix=".datasheet") as scratch:
        scratch = pathlib.Path(scratch)
        figures = []
        for row, name, plot in PLOTS:
            picture = f"datasheet_{name}.png"
            figures.append((picture, plot(run, worst_of(results, row), scratch / picture)))
        write_rst(scratch / "datasheet_results.rst", run, results, core, core_results, budget, figures, args.label,
                  currents)
        for made in scratch.iterdir():
            made.replace(out / made.name)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
