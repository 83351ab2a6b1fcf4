"""Netlists, ngspice runs and their output, for the scripts of model/."""

import math
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                         r"interrupted due to error|Unable to open|^Too (few|many) parameters|"
                         r"Transient op started|source stepping failed", re.M)

MOS_PARAMETERS = ["ids", "gm", "gmb", "gds", "cdd", "cgg", "css", "cgsol", "cgdol", "cjd", "cjs"]
MISMATCH_PARAMETERS = ["delvto", "factuo"]


class ModelError(Exception):
    pass


# netlists

def read_subcircuits(text):
    """{name: (ports, [(instance, nets, model, parameters)])} of every .subckt in a SPICE text."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        elements = []
        for line in match[3].split("\n"):
            words = line.split("$")[0].split(";")[0].split()
            if not words or words[0][0] in "*.":
                continue
            plain = [word.lower() for word in words if "=" not in word]
            parameters = {}
            for word in words:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key.lower()] = value
            kind = plain[0][0]
            if kind == "x":
                elements.append((plain[0], plain[1:-1], plain[-1], parameters))
            elif kind == "c":
                elements.append((plain[0], plain[1:3], "c", {"value": plain[3]}))
            else:
                elements.append((plain[0], plain[1:-1], kind, parameters))
        found[match[1].lower()] = ([port.lower() for port in match[2].split()], elements)
    return found


def spice_number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", word.lower())
    if not match:
        raise ModelError(f"'{word}' is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}.get(match[2], 1.0)
    return float(match[1]) * scale


def flatten(cells, top, blocks):
    """Leaf elements of the named block instances of top, as (path, nets, model, parameters).

    Nets are named as in top: its own nets plainly, a block's inner nets as instance.net.
    """
    ports, elements = cells[top]
    leaves = []
    for instance, nets, model, parameters in elements:
        if instance not in blocks:
            continue
        if model not in cells:
            raise ModelError(f"{top}: {instance} is a {model}, which the netlist does not define")
        inner_ports, inner = cells[model]
        mapping = dict(zip(inner_ports, nets))
        for name, inner_nets, inner_model, inner_parameters in inner:
            named = [mapping.get(net, "0" if net in ("0", "vss") else f"{instance}.{net}") for net in inner_nets]
            named = ["0" if net == "vss" else net for net in named]
            leaves.append((f"{instance}.{name}", named, inner_model, inner_parameters))
    return leaves


def is_mos(model):
    return model.startswith("sg13_hv_") or model.startswith("sg13_lv_")


def spice_name(path, model, top="xldo"):
    """ngspice's name of a kit device, inside instance top or at the top level (top None)."""
    path = f"{top}.{path}" if top else path
    if is_mos(model):
        return f"n.{path}.n{model}"
    if model == "cap_cmim":
        return f"c.{path}.c1"
    if model in ("rppd", "rhigh", "rsil"):
        return f"n.{path}.nr1"
    return None


# the kit

def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    return pathlib.Path(pdk) / "ihp-sg13g2"


def models_folder():
    folder = kit_root() / "libs.tech/ngspice/models"
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such folder")
    return folder


def write_init(folder):
    # the kit's own .spiceinit names its files through $PDK_ROOT, which ngspice does not expand
    init = (kit_root() / "libs.tech/ngspice/.spiceinit").read_text()
    init = init.replace("$PDK_ROOT/$PDK", str(kit_root())).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)


# runs

def run(folder, name, text=None, apart=False):
    """Run folder/name.sp in batch (written first when text is given) and return its log.

    With apart, ngspice's stderr goes to name.err. Use it for a deck that prints much after a
    second operating point, since its notes there can land inside a printed line of the buffered
    stdout.
    """
    folder = pathlib.Path(folder)
    if text is not None:
        (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    err = folder / f"{name}.err"
    with open(log, "w") as out, open(err if apart else os.devnull, "w") as notes:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                              stderr=notes if apart else subprocess.STDOUT)
    output = log.read_text(errors="replace")

    # the fallbacks of a failed dc solution return a state that may not have settled, so they fail too
    first = SPICE_ERROR.search(output + (err.read_text(errors="replace") if apart else ""))
    if done.returncode != 0 or first:
        raise ModelError(f"{name}: ngspice failed ({first[0].strip() if first else 'exit ' + str(done.returncode)}); see {log}"
                         + (f" and {err}" if apart else ""))
    return output


class Bench:
    """The folder, header and netlist that the sign-off tool gives a command bench."""

    def __init__(self):
        try:
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise ModelError(f"{missing} is not set; this script runs as a command bench") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = read_subcircuits(self.netlist.read_text() + "\n" + (ROOT / "cells/ldo.sp").read_text())
        for name in ("ldo_core", "ldo_pass", "ldo_divider", "ldo_switch", "ldo_analog"):
            if name not in self.cells:
                raise ModelError(f"{self.netlist}: no subcircuit {name}")

    def compose(self, deck, replacements):
        title, body = (ROOT / "model" / deck).read_text().split("\n", 1)
        body = body.replace("$ROOT", str(ROOT))
        for token, text in replacements.items():
            if body.count(token) != 1:
                raise ModelError(f"model/{deck}: expected one line '{token}'")
            body = body.replace(token, text)
        return "\n".join([title, f'.include "{self.header}"', f'.include "{self.netlist}"', body])

    def run(self, name, text):
        return run(self.folder, name, text)


# output

def printed(text):
    """{name: value} of every 'name = number' line that ngspice printed."""
    values = {}
    for match in re.finditer(r"^([@\w.\[\]()/, -]+?)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)\s*(?:,\s*([-+]?[\d.]+(?:e[-+]?\d+)?))?\s*$",
                             text, re.M | re.I):
        name = match[1].strip().lower()
        value = float(match[2]) if match[3] is None else complex(float(match[2]), float(match[3]))
        # a generator listed twice (the kit's PSP devices name two 'flicker' terms) adds in power
        values[name] = math.hypot(values[name], value) if name in values and name.startswith("onoise_total_") else value
    return values


def shown(text):
    """({device: {parameter: value}}, {node: voltage}) of the show tables and voltage prints in a log."""
    values = {}
    voltages = {m.group(1): float(m.group(2)) for m in re.finditer(r"^v\((\S+)\) = (\S+)", text, re.M)}
    names = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "device":
            names = words[1:]
            for name in names:
                values.setdefault(name, {})
        elif names and len(words) == len(names) + 1:
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                continue
            for name, number in zip(names, numbers):
                values[name][words[0]] = number
    return values, voltages


def lookup(values, name):
    # ngspice's show cuts device names to 21 characters
    for key, entry in values.items():
        if name.startswith(key) or key.startswith(name):
            return entry
    raise ModelError(f"{name}: not in the ngspice log")


def read_table(path):
    """(names, table) of an ascii rawfile, complex where the file is."""
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    text = path.read_text()
    try:
        names_part = text.split("Variables:\n", 1)[1].split("Values:\n", 1)
        names = [line.split("\t")[2] for line in names_part[0].strip("\n").split("\n")]
        words = [line.split()[-1] for line in names_part[1].split("\n") if line.strip()]
        if re.search(r"^Flags: complex", text, re.M):
            numbers = np.array([complex(*map(float, word.split(","))) for word in words])
        else:
            numbers = np.array([float(word) for word in words])
    except (IndexError, ValueError, TypeError):
        raise ModelError(f"{path}: not an ascii rawfile") from None
    if numbers.size % len(names) or not np.all(np.isfinite(numbers)):
        raise ModelError(f"{path}: the values do not fill {len(names)} vectors")
    return names, numbers.reshape(-1, len(names))


def read_raw(path):
    """(frequency, {vector: power density}) of an ascii rawfile of a noise spectrum."""
    names, table = read_table(path)
    table = table.real

    # power densities; a name listed twice adds
    vectors = {}
    for k, name in enumerate(names[1:], start=1):
        vectors[name] = vectors.get(name, 0.0) + table[:, k] ** 2
    return table[:, 0], vectors


# device values at an operating point

def device_parameters(model):
    if is_mos(model):
        return MOS_PARAMETERS
    return ["capacitance"] if model == "cap_cmim" else ["r_ac"]


def device_prints(leaves, draws=False, top="xldo"):
    lines = []
    for path, nets, model, _ in leaves:
        name = spice_name(path, model, top)
        if name is None:
            continue
        wanted = device_parameters(model) + (MISMATCH_PARAMETERS if draws and is_mos(model) else [])
        lines.append("print " + " ".join(f"@{name}[{parameter}]" for parameter in wanted))
    return "\n".join(lines)


class OperatingPoint:
    """Device values of a flattened netlist from its printed values, summed by rule, and node capacitances."""

    def __init__(self, leaves, values, top="xldo"):
        self.leaves = leaves
        self.values = values
        self.devices = {}
        for path, nets, model, parameters in leaves:
            name = spice_name(path, model, top)
            if name is None and model == "c":
                self.devices[path] = {"capacitance": spice_number(parameters["value"])}
            elif name is None and model == "cparasitic":
                self.devices[path] = {"capacitance": spice_number(parameters["c"])}
            elif name is not None:
                entry = {}
                for parameter in device_parameters(model):
                    key = f"@{name}[{parameter}]"
                    if key not in values:
                        raise ModelError(f"the deck printed no {key}")
                    entry[parameter] = values[key]
                for parameter in MISMATCH_PARAMETERS if is_mos(model) else []:
                    if f"@{name}[{parameter}]" in values:
                        entry[parameter] = values[f"@{name}[{parameter}]"]
                self.devices[path] = entry

    def select(self, rule):
        return [(path, nets, model) for path, nets, model, _ in self.leaves if rule(path, nets, model)]

    def total(self, rule, parameter):
        chosen = self.select(rule)
        if not chosen:
            raise ModelError(f"no device matches the rule for {parameter}")
        return sum(self.devices[path][parameter] for path, _, _ in chosen)

    def mos(self, block, gate, channel, parameter):
        """Sum over the devices of a block with this gate net and this set of drain and source nets."""
        def rule(path, nets, model):
            return (path.startswith(block + ".") and is_mos(model) and nets[1] == gate
                    and {nets[0], nets[2]} == set(channel))
        return self.total(rule, parameter)

    def capacitance_between(self, a, b):
        total = 0.0
        for path, nets, model, _ in self.leaves:
            if "capacitance" in self.devices.get(path, {}) and {nets[0], nets[1]} == {a, b}:
                total += self.devices[path]["capacitance"]
        return total

    def node_capacitance(self, node, explicit):
        """Capacitance at a node from every device on it, less the capacitors named in explicit."""
        total = 0.0
        for path, nets, model, _ in self.leaves:
            entry = self.devices.get(path)
            if entry is None:
                continue
            if is_mos(model):
                drain, gate, source = nets[:3]
                if drain == node:
                    total += entry["cdd"] + entry["cgdol"] + entry["cjd"]
                if gate == node:
                    total += entry["cgg"]
                if source == node:
                    total += entry["css"] + entry["cgsol"] + entry["cjs"]
            elif "capacitance" in entry and node in nets[:2]:
                other = nets[1] if nets[0] == node else nets[0]
                if other != node and (node, other) not in explicit and (other, node) not in explicit:
                    total += entry["capacitance"]
        return total
