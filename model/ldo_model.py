"""Offset, trim residue and output noise of the regulator, from block simulations.

    python3 model/ldo_model.py noise      the model bench: block decks, .noise of the whole regulator, and the
                                          trim search over 10,000 seeded samples (make trim-yield)
    python3 model/ldo_model.py sample     one seeded transistor sample against the model (make model-sample)

Both run as command benches of the sign-off tool and read $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23

SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                         r"interrupted due to error|Unable to open|^Too (few|many) parameters|"
                         r"Transient op started|source stepping failed", re.M)

MOS_PARAMETERS = ["ids", "gm", "gmb", "gds", "cdd", "cgg", "css", "cgsol", "cgdol", "cjd", "cjs"]
MISMATCH_PARAMETERS = ["delvto", "factuo"]

# the node of each loop equation in Regulator loop, as named in ldo_analog
LOOP_NODES = {"o1": "da", "cg": "xcore.cg", "fv": "xcore.gfv", "d2": "xcore.d2", "gf": "xpass.gf",
              "pg": "pg", "s": "xpass.srs", "o": "vout", "fb": "fb"}

# search timing of rtl/trim_ctrl.sv at the 1 MHz clock: one cycle of integration before each strobe
INTEGRATION_S = 1e-6
BITS = 6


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


def spice_name(path, model):
    """ngspice's name of a kit device inside instance xldo."""
    if is_mos(model):
        return f"n.xldo.{path}.n{model}"
    if model == "cap_cmim":
        return f"c.xldo.{path}.c1"
    if model in ("rppd", "rhigh", "rsil"):
        return f"n.xldo.{path}.nr1"
    return None


# device groups: which named source each device belongs to

def core_group(nets):
    """Group of a device of the error-amplifier block from its drain, gate and source nets."""
    drain, gate, source = nets[0], nets[1], nets[2]
    channel = {drain.split(".")[-1], source.split(".")[-1]}
    gate = gate.split(".")[-1]
    if len(channel | {gate}) == 1:
        return "dummy"
    if gate in ("inp", "inn"):
        return "pair"
    if gate == "db" or gate == "vcg" and channel & {"cg", "xb", "da", "db"}:
        return "mirror"
    if gate == "ibc" and channel & {"tail"}:
        return "tail_dac"
    if gate == "ibc" and channel & {"s0", "s1", "s2", "s3", "s4", "s5", "sh", "da"}:
        return "tail_dac"
    if gate.startswith("t") and gate[1:2].isdigit() or gate.startswith("half"):
        return "tail_dac"
    if "vbn1" in channel:
        return "second_stage"
    if gate in ("ibc", "vcg"):
        return "tail_dac"
    if gate in ("da", "d2", "gfv", "vbn1"):
        return "second_stage"
    if gate.startswith("eq") or gate.startswith("preset"):
        return "tail_dac"
    raise ModelError(f"no group for a device with drain {drain}, gate {gate}, source {source}")


def group_of(path, nets, model):
    block = path.split(".")[0]
    if block == "xcore":
        if is_mos(model):
            return core_group(nets)
        return "second_stage" if model == "rhigh" else "passive"
    return {"xdivider": "divider", "xswitch": "switches", "xpass": "pass", "xbias": "bias",
            "xlatch": "latch", "xshift": "shift", "xdischarge": "pass"}.get(block, "other")


SOURCES = ["divider_thermal", "divider_flicker", "pair_flicker", "pair_thermal", "mirror_flicker",
           "mirror_thermal", "tail_dac", "switches", "second_stage", "pass", "bias", "other"]


def source_of(group, generator):
    flicker = "flicker" in generator or "1/f" in generator
    if group in ("divider", "pair", "mirror"):
        return f"{group}_{'flicker' if flicker else 'thermal'}"
    if group in SOURCES:
        return group
    return "other"


# decks

class Bench:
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
        (self.folder / f"{name}.sp").write_text(text)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        output = log.read_text(errors="replace")
        first = SPICE_ERROR.search(output)
        if done.returncode != 0 or first:
            raise ModelError(f"{name}: ngspice failed ({first[0].strip() if first else 'exit ' + str(done.returncode)}); see {log}")
        return output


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


def generators(vectors, devices, prefix="onoise_"):
    """{(device, generator): power density} of the named devices, without a device's own total."""
    found = {}
    names = [name for name in vectors if name.startswith(prefix) and name not in (prefix + "spectrum", prefix + "total")]
    for name in names:
        device_and_generator = name[len(prefix):]
        owner = next((device for device in devices if device_and_generator.startswith(device + "_")
                      or device_and_generator.startswith(device + " ")), None)
        if owner is None:
            continue
        found[(owner, device_and_generator[len(owner) + 1:])] = vectors[name]
    if not found:
        raise ModelError("the noise analysis listed no generator of any device")
    return found


def integrate(frequency, density):
    """Integral of a power density, as power laws between the points (the rule of ngspice's .noise)."""
    total = 0.0
    for f0, f1, s0, s1 in zip(frequency[:-1], frequency[1:], density[:-1], density[1:]):
        if s0 <= 0 or s1 <= 0:
            total += 0.5 * (s0 + s1) * (f1 - f0)
            continue
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


# operating point of the released regulator

def device_prints(leaves, draws=False):
    lines = []
    for path, nets, model, _ in leaves:
        name = spice_name(path, model)
        if name is None:
            continue
        if is_mos(model):
            wanted = MOS_PARAMETERS + (MISMATCH_PARAMETERS if draws else [])
        elif model == "cap_cmim":
            wanted = ["capacitance"]
        else:
            wanted = ["r_ac"]
        lines.append("print " + " ".join(f"@{name}[{parameter}]" for parameter in wanted))
    return "\n".join(lines)


class OperatingPoint:
    """Device values of the released regulator, summed by group, and node capacitances."""

    def __init__(self, leaves, values):
        self.leaves = leaves
        self.values = values
        self.devices = {}
        for path, nets, model, parameters in leaves:
            name = spice_name(path, model)
            if name is None and model == "c":
                self.devices[path] = {"capacitance": spice_number(parameters["value"])}
            elif name is None and model == "cparasitic":
                self.devices[path] = {"capacitance": spice_number(parameters["c"])}
            elif name is not None:
                entry = {}
                for parameter in (MOS_PARAMETERS if is_mos(model) else ["capacitance"] if model == "cap_cmim" else ["r_ac"]):
                    key = f"@{name}[{parameter}]"
                    if key not in values:
                        raise ModelError(f"the released deck printed no {key}")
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
        """Capacitance at a node from every device on it, less the capacitors that the equations name."""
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


def loop_parameters(op):
    """The values of the loop equations in Regulator loop."""
    n = LOOP_NODES
    explicit = {(n["cg"], n["o"]), (n["o1"], n["fv"]), (n["pg"], n["o"]), (n["o"], n["s"]), (n["o"], n["fb"])}
    p = {}
    gm1 = op.mos("xcore", "inp", ("da", "xcore.tail"), "gm")
    gm2 = op.mos("xcore", "inn", ("db", "xcore.tail"), "gm")
    p["Gm"] = 2 * gm1 * gm2 / (gm1 + gm2)
    cascode = ("da", "xcore.cg")
    p["Gcg"] = sum(op.mos("xcore", "xcore.vcg", cascode, key) for key in ("gm", "gmb", "gds"))
    p["gds_cg"] = op.mos("xcore", "xcore.vcg", cascode, "gds")
    p["gds_na"] = op.mos("xcore", "db", ("xcore.cg", "0"), "gds")
    p["g1"] = op.mos("xcore", "inp", ("da", "xcore.tail"), "gds") + p["gds_cg"]
    p["gfs"] = op.mos("xpass", "xpass.go", ("xpass.gf", "da"), "gds")
    p["Cm"] = op.capacitance_between(n["o1"], n["fv"])
    p["Ca"] = op.capacitance_between(n["cg"], n["o"])
    p["Cm2"] = op.capacitance_between(n["pg"], n["o"])
    p["Cs"] = op.capacitance_between(n["o"], n["s"])
    p["CF1"] = op.capacitance_between(n["o"], n["fb"])
    for key in ("o1", "cg", "fv", "d2", "gf", "pg", "s", "o", "fb"):
        p["C_" + key] = op.node_capacitance(n[key], explicit)
    p["Rfv"] = op.total(lambda path, nets, model: path.startswith("xcore.") and model == "rhigh", "r_ac")
    p["gm12"] = op.mos("xcore", "xcore.d2", ("xcore.d2", "vin"), "gm")
    p["gm13"] = op.mos("xcore", "xcore.d2", ("pg", "vin"), "gm")
    p["gm10"] = op.mos("xcore", "da", ("xcore.d2", "0"), "gm")
    p["gmfv"] = op.mos("xcore", "xcore.gfv", ("xcore.d2", "0"), "gm")
    p["gd2"] = op.total(lambda path, nets, model: is_mos(model) and n["d2"] in (nets[0], nets[2]) and nets[0] != nets[2], "gds")
    p["gpg"] = op.total(lambda path, nets, model: is_mos(model) and n["pg"] in (nets[0], nets[2])
                        and nets[0] != nets[2], "gds")
    xms = ("xpass.sp", "xpass.srs")
    p["Gs"] = sum(op.mos("xpass", "xpass.vsg", xms, key) for key in ("gm", "gmb", "gds"))
    p["gsb"] = op.mos("xpass", "xpass.vbs", ("xpass.srs", "xpass.sx"), "gds")
    p["ks"] = 1.0
    p["gmp"] = op.mos("xpass", "pg", ("vout", "vin"), "gm")
    p["gmf1"] = op.mos("xpass", "xpass.gf", ("vout", "0"), "gm")
    p["go"] = op.total(lambda path, nets, model: is_mos(model) and "vout" in (nets[0], nets[2]) and nets[0] != nets[2], "gds")
    p["RF1"] = op.total(lambda path, nets, model: re.match(r"xdivider\.xrf1", path) is not None, "r_ac")
    p["RF2"] = op.total(lambda path, nets, model: re.match(r"xdivider\.xrf2", path) is not None, "r_ac")
    for key, value in p.items():
        if not math.isfinite(value) or value < 0 or key != "ks" and value == 0:
            raise ModelError(f"loop parameter {key} is {value}")
    return p


# loop equations of Regulator loop

EQUATION_NODES = ["o1", "cg", "fv", "d2", "gf", "pg", "s", "o", "fb"]


def loop_matrix(p, s):
    """Admittance matrix of the nine node equations with the loop closed (v_in = v_fb)."""
    k = {name: i for i, name in enumerate(EQUATION_NODES)}
    y = np.zeros((9, 9), dtype=complex)

    def add(row, column, value):
        y[k[row], k[column]] += value

    # o1
    add("o1", "o1", p["g1"] + p["gfs"] + s * p["C_o1"] + s * p["Cm"])
    add("o1", "fv", -s * p["Cm"])
    add("o1", "gf", -p["gfs"])
    add("o1", "cg", -p["Gcg"])
    add("o1", "fb", -0.5 * p["Gm"])
    # cg
    add("cg", "cg", p["Gcg"] + p["gds_na"] + s * p["C_cg"] + s * p["Ca"])
    add("cg", "o1", -p["gds_cg"])
    add("cg", "o", -s * p["Ca"])
    add("cg", "fb", -0.5 * p["Gm"])
    # gfv
    add("fv", "fv", 1 / p["Rfv"] + s * p["C_fv"] + s * p["Cm"])
    add("fv", "o1", -s * p["Cm"])
    # d2
    add("d2", "d2", p["gm12"] + p["gd2"] + s * p["C_d2"])
    add("d2", "o1", p["gm10"])
    add("d2", "fv", p["gmfv"])
    # gf
    add("gf", "gf", p["gfs"] + s * p["C_gf"])
    add("gf", "o1", -p["gfs"])
    # pg
    add("pg", "pg", p["gpg"] + s * p["C_pg"] + s * p["Cm2"])
    add("pg", "d2", p["gm13"])
    add("pg", "o", -s * p["Cm2"])
    add("pg", "s", -p["ks"] * p["Gs"])
    # srs
    add("s", "s", p["Gs"] + p["gsb"] + s * p["C_s"] + s * p["Cs"])
    add("s", "o", -s * p["Cs"])
    # VOUT
    feedback = 1 / p["RF1"] + s * p["CF1"]
    add("o", "o", p["go"] + s * p["C_o"] + s * p["Cm2"] + s * p["Cs"] + s * p["Ca"] + feedback)
    add("o", "pg", p["gmp"] - s * p["Cm2"])
    add("o", "gf", p["gmf1"])
    add("o", "s", -s * p["Cs"])
    add("o", "cg", -s * p["Ca"])
    add("o", "fb", -feedback)
    # fb
    add("fb", "fb", 1 / p["RF2"] + s * p["C_fb"] + feedback)
    add("fb", "o", -feedback)
    return y


def poles(p):
    """Natural frequencies (rad/s) of the closed loop: the roots of det(G + sC) of the nine equations."""
    conductance = loop_matrix(p, 0.0).real
    capacitance = (loop_matrix(p, 1.0) - loop_matrix(p, 0.0)).real
    return np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))


def transfers(p, frequency):
    """VOUT per unit of each injection: a voltage in series with the amplifier input, or a current into a node."""
    result = {name: np.zeros(len(frequency), dtype=complex) for name in ("input", "o1", "pg", "o", "fb")}
    k = {name: i for i, name in enumerate(EQUATION_NODES)}
    for j, f in enumerate(frequency):
        y = loop_matrix(p, 2j * np.pi * f)
        drives = {"input": {"o1": 0.5 * p["Gm"], "cg": 0.5 * p["Gm"]}, "o1": {"o1": 1.0}, "pg": {"pg": 1.0},
                  "o": {"o": 1.0}, "fb": {"fb": 1.0}}
        for name, currents in drives.items():
            rhs = np.zeros(9, dtype=complex)
            for node, value in currents.items():
                rhs[k[node]] = value
            result[name][j] = np.linalg.solve(y, rhs)[k["o"]]
    return result


# mismatch parameters of the kit

def models_folder():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    folder = pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/models"
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such folder")
    return folder


def kit_parameter(text, name, source):
    match = re.search(rf"(?im)^\s*[.+]?\s*(?:param\s+)?{re.escape(name)}\s*=\s*([-+\d.e]+)", text)
    if not match:
        raise ModelError(f"{source}: no parameter {name}")
    return float(match[1])


def kit_mismatch(folder=None):
    """Pelgrom coefficients of the thick-oxide devices and the rppd mismatch terms, as the kit gives them.

    delvto_mm (V um) and factuo_mm (um) are the threshold and mobility terms of sg13g2_moshv_mismatch.lib,
    divided by the root of the gate area in um2; smm_rsh (% um), smm_w and smm_l (um) are the sheet, width and
    length terms of res_rppd in resistors_mod_mismatch.lib.
    """
    folder = folder or models_folder()
    mos_file = folder / "sg13g2_moshv_mismatch.lib"
    resistor_file = folder / "resistors_mod_mismatch.lib"
    for path in (mos_file, resistor_file):
        if not path.is_file():
            raise ModelError(f"{path}: no such file")
    mos = mos_file.read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        found[f"sg13_hv_{kind}"] = {
            "delvto_mm": kit_parameter(mos, f"sg13g2_hv_{kind}_delvto_mm", mos_file),
            "factuo_mm": kit_parameter(mos, f"sg13g2_hv_{kind}_factuo_mm", mos_file)}
    text = resistor_file.read_text()
    start = text.lower().find(".model res_rppd")
    if start < 0:
        raise ModelError(f"{resistor_file}: no model res_rppd")
    section = text[start:text.lower().find(".ends", start)]
    found["rppd"] = {name: kit_parameter(section, name, resistor_file) for name in ("smm_rsh", "smm_w", "smm_l")}
    return found


def pelgrom(coefficient, width_um, length_um, count=1):
    """Standard deviation of a term that falls with the root of the gate area."""
    return coefficient / math.sqrt(count * width_um * length_um)


def rppd_sigma(terms, width_um, length_um):
    """Relative standard deviation of one rppd segment: sheet, width and length terms (r3_cmc)."""
    return math.sqrt((terms["smm_rsh"] / 100) ** 2 / (width_um * length_um)
                     + (terms["smm_w"] / width_um) ** 2 / length_um + (terms["smm_l"] / length_um) ** 2 / width_um)


def size_um(parameters, key):
    return spice_number(parameters.get(key, "0")) * 1e6 if key in parameters else 0.0


# offset of the error amplifier and the trim search

class TrimParts:
    """Devices that set the amplifier's offset and the DAC's steps, at the released operating point.

    Each entry: (sign of its current into drain A, or the DAC bit it serves, gm, current, sigma of
    threshold, sigma of the mobility factor). Bits 0 to 5 are the code, 6 the fixed half cell on A,
    7 the half cell that moves from B to A after the search.
    """

    def __init__(self, op, kit, latch_leaves=()):
        found = {"pair": [], "mirror": [], "dac": []}
        for path, nets, model, parameters in op.leaves:
            if not path.startswith("xcore.") or not is_mos(model):
                continue
            group = core_group(nets)
            width, length = size_um(parameters, "w"), size_um(parameters, "l")
            count = spice_number(parameters.get("m", "1"))
            gate, channel = nets[1].split(".")[-1], {nets[0].split(".")[-1], nets[2].split(".")[-1]}
            row = (path, width * count, pelgrom(kit[model]["delvto_mm"], width, length, count),
                   pelgrom(kit[model]["factuo_mm"], width, length, count))
            if group == "pair":
                # into A directly, or through the mirror out of A
                found["pair"].append((1 if "da" in channel else -1, *row))
            elif group == "mirror" and gate == "db":
                # the mirror output pulls from A, the diode side sets what it pulls
                found["mirror"].append((-1 if "cg" in channel else 1, *row))
            elif group == "tail_dac" and gate == "ibc" and channel & {"s0", "s1", "s2", "s3", "s4", "s5", "sh", "da"}:
                bit = 6 if "da" in channel else 7 if "sh" in channel else int(next(iter(channel & {"s0", "s1", "s2", "s3", "s4", "s5"}))[1])
                found["dac"].append((bit, *row))
        if not found["pair"] or not found["mirror"] or {entry[0] for entry in found["dac"]} != set(range(8)):
            raise ModelError("the amplifier's pair, mirror and every DAC weight were not all found")

        # each family's devices are alike, so their nominal gm and current follow their width
        self.fixed, self.dac = [], []
        for family, entries in found.items():
            width = sum(entry[2] for entry in entries)
            gm = sum(abs(op.devices[entry[1]]["gm"]) for entry in entries) / width
            current = sum(abs(op.devices[entry[1]]["ids"]) for entry in entries) / width
            rows = [(key, gm * size, current * size, sigma_vt, sigma_u, path)
                    for key, path, size, sigma_vt, sigma_u in entries]
            (self.dac if family == "dac" else self.fixed).extend(rows)
        self.gm = op_gm(op)
        self.unit = sum(row[2] for row in self.dac if row[0] == 0)
        self.latch_sigma = latch_sigma(latch_leaves, kit)

    def currents(self, shifts, factors):
        """Net current into A from pair and mirror, and the eight DAC weights, for threshold shifts and
        mobility factors less one, given in the order of self.fixed and then self.dac (one row a sample)."""
        split = len(self.fixed)
        sign, gm, current = (np.array(column, dtype=float) for column in list(zip(*self.fixed))[:3])
        # a threshold rise lowers the current, a mobility rise raises it
        fixed = ((-gm * shifts[:, :split] + current * factors[:, :split]) * sign).sum(axis=1)
        bit, gm, current = (np.array(column, dtype=float) for column in list(zip(*self.dac))[:3])
        actual = current - gm * shifts[:, split:] + current * factors[:, split:]
        weights = np.stack([actual[:, bit == k].sum(axis=1) for k in range(8)], axis=1)
        return fixed, weights

    def draw(self, generator, samples):
        """Seeded samples with the kit's Pelgrom terms."""
        rows = self.fixed + self.dac
        sigma_vt = np.array([row[3] for row in rows])
        sigma_u = np.array([row[4] for row in rows])
        shifts = generator.standard_normal((samples, len(rows))) * sigma_vt
        factors = generator.standard_normal((samples, len(rows))) * sigma_u
        return self.currents(shifts, factors)

    def drawn(self, op):
        """The one sample that a seeded simulation drew, from each device's delvto and factuo."""
        rows = self.fixed + self.dac
        try:
            shifts = np.array([[op.devices[row[5]]["delvto"] for row in rows]])
            factors = np.array([[op.devices[row[5]]["factuo"] - 1 for row in rows]])
        except KeyError:
            raise ModelError("the released deck printed no delvto and factuo of the amplifier's devices") from None
        return self.currents(shifts, factors)


def op_gm(op):
    gm1 = op.mos("xcore", "inp", ("da", "xcore.tail"), "gm")
    gm2 = op.mos("xcore", "inn", ("db", "xcore.tail"), "gm")
    return 2 * gm1 * gm2 / (gm1 + gm2)


def latch_sigma(leaves, kit):
    """Offset of the latch at drains A and B from its NMOS and PMOS input pairs, each counted in full.

    Runs of the latch bench with the mismatch of one group of devices at a time gave the cross-coupled
    NMOS, the steering and the cascode devices shares of the same order, which this sum leaves out.
    """
    total = 0.0
    for path, nets, model, parameters in leaves:
        if path.startswith("xlatch.") and is_mos(model) and nets[1].split(".")[-1] in ("da", "db") \
                and nets[2].split(".")[-1] in ("0", "vin"):
            total += pelgrom(kit[model]["delvto_mm"], size_um(parameters, "w"), size_um(parameters, "l")) ** 2
    if total == 0:
        raise ModelError("no latch input device on drains A and B")
    return math.sqrt(total)


def dac_current(weights, code, half):
    """Net DAC current into A: each code bit steers its weight to A (1) or B (0)."""
    code = np.asarray(code)
    total = weights[..., 6] + np.where(half, 1, -1) * weights[..., 7]
    for bit in range(BITS):
        total = total + np.where((code >> bit) & 1, 1, -1) * weights[..., bit]
    return total


def search(net_current, latch_volts=0.0, search_gain=None):
    """Final code of rtl/trim_ctrl.sv for a net current into A, given as a function of the code.

    The logic starts at 100000 and decides bit 5 first; a decision of 1 (A rising, too much current into A)
    clears the trial bit, and the next lower bit is set either way. search_gain is the volts on A after one
    integration per ampere into A; the latch sees that against its own offset latch_volts.
    """
    trim = np.full(np.shape(latch_volts), 1 << (BITS - 1), dtype=int)
    trial = np.full_like(trim, 1 << (BITS - 1))
    for _ in range(BITS):
        current = net_current(trim)
        seen = current if search_gain is None else current * search_gain
        decision = seen > latch_volts
        trim = np.where(decision, trim & ~trial, trim) | (trial >> 1)
        trial = trial >> 1
    return trim


def residue_volts(offset_volts, lsb_volts, latch_volts=0.0, weights=None):
    """Input-referred residue after the search and the half step, for an offset at the amplifier input.

    The offset is the input voltage that regulation would need at code 32 less one unit (the DAC's centre),
    so an ideal DAC with unit steps of lsb_volts / 2 cancels it at its own code. The search sees the same
    offset with the half cell on B, the released state with it on A.
    """
    unit = lsb_volts / 2
    if weights is None:
        weights = np.array([unit * (1 << bit) for bit in range(BITS)] + [unit / 2, unit / 2])
    offset = np.asarray(offset_volts, dtype=float)

    def in_search(code):
        return offset + dac_current(weights, code, False)

    code = search(in_search, np.broadcast_to(latch_volts, offset.shape))
    return code, offset + dac_current(weights, code, True)


# the noise bench

BLOCK_PORTS = {"o1.raw": ("xcore", "o1"), "pg.raw": ("xcore", "pg"), "pass_pg.raw": ("xpass", "pg"),
               "pass_out.raw": ("xpass", "o"), "fb.raw": ("xdivider", "fb"), "switch.raw": ("xswitch", "input"),
               "ibc.raw": ("xbias", "ibc"), "ibp.raw": ("xbias", "ibp")}

# where a unit of noise on a bias line goes, as currents sensed in the block deck's ac analysis
BIAS_LINES = {"ibc": {"o1": "i(vo1_a)", "pg": "i(vpg_a)"}, "ibp": {"pg": "i(vpg_p)", "o": "i(vout_p)"}}


def block_device_groups(bench, block):
    """{device name in the block deck: group} for one block instance of the block deck."""
    model = {"xcore": "ldo_core", "xpass": "ldo_pass", "xdivider": "ldo_divider", "xswitch": "ldo_switch",
             "xbias": "ldo_bias"}[block]
    ports, elements = bench.cells[model]
    groups = {}
    for instance, nets, element_model, _ in elements:
        nets = [f"{block}.{net}" if net not in ports else net for net in nets]
        path = f"{block}.{instance}"
        if is_mos(element_model):
            groups[f"n.{path}.n{element_model}"] = group_of(path, nets, element_model)
        elif element_model in ("rppd", "rhigh", "rsil"):
            groups[f"n.{path}.nr1"] = group_of(path, nets, element_model)
    return groups


def reference_groups(leaves):
    groups = {}
    for path, nets, model, _ in leaves:
        name = spice_name(path, model)
        if name and model != "cap_cmim":
            groups[name] = group_of(path, nets, model)
    return groups


def regulator_leaves(bench):
    leaves = flatten(bench.cells, "ldo_analog", {"xcore", "xpass", "xdivider", "xswitch", "xlatch", "xbias", "xdischarge"})
    leaves += [(name, nets, model, parameters) for name, nets, model, parameters in bench.cells["ldo_analog"][1]
               if model == "cparasitic"]
    return [(path, ["0" if net == "vss" else net for net in nets], model, parameters)
            for path, nets, model, parameters in leaves]


def noise_bench():
    bench = Bench()
    leaves = regulator_leaves(bench)

    # whole regulator: operating point and .noise
    deck = bench.compose("released.sp", {"* model: operating point prints": device_prints(leaves),
                                         "* model: analyses": "noise v(vout) vref dec 20 10 100k 1\nprint all"})
    text = bench.run("released", deck)
    values = printed(text)
    op = OperatingPoint(leaves, values)
    p = loop_parameters(op)
    if "onoise_total" not in values:
        raise ModelError("the released deck printed no onoise_total")
    spice_rms = values["onoise_total"]
    if np.any(poles(p).real > 0):
        raise ModelError("the loop equations have a pole in the right half plane at this operating point")

    # blocks at the same operating point
    voltages = {key: values.get(f"v({node})") for key, node in
                (("v_inp", "xldo.inp"), ("v_inn", "xldo.inn"), ("v_vout", "vout"), ("v_da", "xldo.da"),
                 ("v_pg", "xldo.pg"), ("v_fb", "xldo.fb"), ("v_vref", "vref"), ("v_ibc", "xldo.ibc"),
                 ("v_ibp", "xldo.ibp"), ("v_ibs", "xldo.ibs"), ("v_vpg", "xldo.xbias.vpg"), ("v_vng", "xldo.xbias.vng"),
                 ("v_db", "xldo.db"))}
    missing = [key for key, value in voltages.items() if value is None]
    if missing:
        raise ModelError(f"the released deck printed no {', '.join(missing)}")
    currents = {"i_ibc": abs(op.total(lambda path, nets, model: path == "xbias.xmc", "ids")),
                "i_ibp": abs(op.total(lambda path, nets, model: path == "xbias.xmp", "ids"))}
    parameters = "\n".join(f".param {key}={value:.9g}" for key, value in {**voltages, **currents}.items())
    deck = bench.compose("blocks.sp", {"* model: operating point parameters": parameters})
    block_values = printed(bench.run("blocks", deck))

    # each block must sit where it sits in the regulator
    checks = [("v(db_a)", voltages["v_db"], 0.005, "drain B of the amplifier"),
              ("i(vibc_b)", currents["i_ibc"], 0.02 * currents["i_ibc"], "IBC of the bias block"),
              ("i(vibp_b)", currents["i_ibp"], 0.02 * currents["i_ibp"], "IBP of the bias block")]
    for name, wanted, window, what in checks:
        found = block_values.get(name)
        if found is None or abs(abs(found) - wanted) > window:
            raise ModelError(f"blocks: {what} is {found}, not {wanted:.6g}, so the block is not at the regulator's operating point")
    names, table = read_table(bench.folder / "lines.raw")
    lines = {name.lower(): table[:, k] for k, name in enumerate(names)}

    frequency = None
    shaped = {name: None for name in SOURCES}
    for raw, (block, port) in BLOCK_PORTS.items():
        f, vectors = read_raw(bench.folder / raw)
        if frequency is None:
            frequency = f
            h = transfers(p, frequency)
        elif not np.allclose(f, frequency):
            raise ModelError(f"{raw}: frequencies differ from the other blocks")
        groups = block_device_groups(bench, block)
        if port in BIAS_LINES:
            if not np.allclose(lines["frequency"].real, frequency):
                raise ModelError("lines.raw: frequencies differ from the noise analyses")
            gain = np.abs(sum(lines[sensed] * h[node] for node, sensed in BIAS_LINES[port].items())) ** 2
        else:
            # a series voltage at the input, or a current into the node
            gain = np.abs(h[port]) ** 2
        for (device, generator), density in generators(vectors, groups).items():
            name = source_of(groups[device], generator)
            shaped[name] = density * gain + (0 if shaped[name] is None else shaped[name])

    model_power = {name: integrate(frequency, density) if density is not None else 0.0 for name, density in shaped.items()}
    model_rms = math.sqrt(sum(model_power.values()))

    # the whole regulator's own generators, grouped the same way
    spice_power = {name: 0.0 for name in SOURCES}
    groups = reference_groups(leaves)
    for name, value in values.items():
        match = re.match(r"onoise_total_(.+)$", name)
        if not match:
            continue
        device = next((device for device in groups if match[1].startswith(device + "_") or match[1].startswith(device + " ")), None)
        if device is not None:
            spice_power[source_of(groups[device], match[1][len(device) + 1:])] += value ** 2
        elif not any(match[1] == device for device in groups) and not match[1].startswith("n.xldo.xshift"):
            spice_power["other"] += value ** 2

    low = h["input"][0]
    print(f"loop: Gm {p['Gm'] * 1e6:.1f} uS, Ca {p['Ca'] * 1e12:.2f} pF, C_o1 {p['C_o1'] * 1e12:.2f} pF, "
          f"RF1 {p['RF1'] / 1e3:.1f} kohm, RF2 {p['RF2'] / 1e3:.1f} kohm, gain from the input {abs(low):.3f} at "
          f"{frequency[0]:.0f} Hz and {abs(h['input'][-1]):.3f} at {frequency[-1] / 1e3:.0f} kHz")
    print(f"{'source':<18}{'model uVrms':>12}{'share %':>9}{'.noise uVrms':>14}{'share %':>9}")
    for name in SOURCES:
        print(f"{name:<18}{math.sqrt(model_power[name]) * 1e6:>12.2f}{100 * model_power[name] / model_rms ** 2:>9.1f}"
              f"{math.sqrt(spice_power[name]) * 1e6:>14.2f}{100 * spice_power[name] / spice_rms ** 2:>9.1f}")
    print(f"model_uvrms = {model_rms * 1e6:.4g}")
    print(f"spice_uvrms = {spice_rms * 1e6:.4g}")
    for name in SOURCES:
        print(f"share_{name}_pct = {100 * model_power[name] / model_rms ** 2:.3g}")
    print(f"noise_error_pct = {100 * abs(model_rms - spice_rms) / spice_rms:.4g}")

    trim_figures(op, p, leaves, values["v(vref)"], bench.folder)


def search_capacitance(op, p):
    """o1 during the search: the sink's gate is switched off, so only the switch's junction stays, and Cm
    is counted whole. The boost gate follows o1 through Cm at the search's rate, so o1 carries less at
    100 kHz; the search_capacitance record has 1.82 pF at 10 kHz and 1.50 pF at 100 kHz at tt, and the
    model's gain there lies between the gains that these two give."""
    xmfs = op.select(lambda path, nets, model: path == "xpass.xmfs")
    if len(xmfs) != 1:
        raise ModelError("no feedforward switch xmfs in ldo_pass")
    entry = op.devices["xpass.xmfs"]
    return p["C_o1"] - entry["css"] - entry["cgsol"] + p["Cm"]


def trim_figures(op, p, leaves, vref, folder, samples=10000, seed=1):
    """Offset, search and output error over seeded mismatch samples, printed and written as a histogram."""
    kit = kit_mismatch()
    parts = TrimParts(op, kit, leaves)
    generator = np.random.default_rng(seed)
    fixed, weights = parts.draw(generator, samples)
    latch = generator.standard_normal(samples) * parts.latch_sigma
    gain = INTEGRATION_S / search_capacitance(op, p)
    code = search(lambda trial: fixed + dac_current(weights, trial, False), latch, gain)
    trimmed = -(fixed + dac_current(weights, code, True)) / parts.gm
    untrimmed = -(fixed + dac_current(weights, 32, True)) / parts.gm

    # divider segments, each with the kit's rppd mismatch
    segments = [(path, parameters) for path, nets, model, parameters in op.leaves
                if path.startswith("xdivider.") and model == "rppd"]
    upper = [parameters for path, parameters in segments if path.startswith("xdivider.xrf1")]
    lower = [parameters for path, parameters in segments if path.startswith("xdivider.xrf2")]
    if not upper or not lower:
        raise ModelError("the divider's rppd segments were not found")

    def drawn(units):
        total = 0
        for parameters in units:
            width, length = size_um(parameters, "w"), size_um(parameters, "l")
            nominal = length / width
            total = total + nominal * (1 + generator.standard_normal(samples) * rppd_sigma(kit["rppd"], width, length))
        return total, sum(size_um(parameters, "l") / size_um(parameters, "w") for parameters in units)

    (rf1, rf1_nominal), (rf2, rf2_nominal) = drawn(upper), drawn(lower)
    gain_nominal = (rf1_nominal + rf2_nominal) / rf2_nominal
    divider = vref * ((rf1 + rf2) / rf2 - gain_nominal)
    error = trimmed * gain_nominal + divider
    error_untrimmed = untrimmed * gain_nominal + divider

    lsb = 2 * parts.unit / parts.gm
    inside = np.abs(error) <= 8e-3
    edges = np.arange(-10, 10.01, 0.25)
    counts, _ = np.histogram(error * 1e3, bins=edges)
    outside = int(np.count_nonzero((error * 1e3 < edges[0]) | (error * 1e3 >= edges[-1])))
    (folder / "trim_error.csv").write_text(
        "# output error after the search, model, %d seeded samples (seed %d); %d outside the bins\n" % (samples, seed, outside)
        + "low_mv,high_mv,count\n" + "".join(f"{low:.2f},{low + 0.25:.2f},{count}\n" for low, count in zip(edges[:-1], counts)))
    residue = np.abs(trimmed) / lsb
    print(f"trim: {samples} samples, seed {seed}; LSB {lsb * 1e3:.3f} mV at the input, search gain "
          f"{parts.gm * gain:.1f}, latch offset {parts.latch_sigma * 1e3:.2f} mV sigma at drains A and B")
    figures = {
        "offset_sigma_mv": np.std(-fixed / parts.gm) * 1e3,
        "lsb_mv": lsb * 1e3,
        "search_gain": parts.gm * gain,
        "latch_sigma_mv": parts.latch_sigma * 1e3,
        "residue_max_lsb": residue.max(),
        "residue_over_half_lsb_pct": 100 * np.count_nonzero(residue > 0.5) / samples,
        "divider_sigma_mv": np.std(divider) * 1e3,
        "untrimmed_sigma_mv": np.std(error_untrimmed) * 1e3,
        "trimmed_mean_mv": np.mean(error) * 1e3,
        "trimmed_sigma_mv": np.std(error) * 1e3,
        "trimmed_p9973_mv": np.percentile(np.abs(error), 99.73) * 1e3,
        "trimmed_max_mv": np.abs(error).max() * 1e3,
        "untrimmed_inside_8mv_pct": 100 * np.count_nonzero(np.abs(error_untrimmed) <= 8e-3) / samples,
        "trimmed_inside_8mv_pct": 100 * np.count_nonzero(inside) / samples,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


# one seeded sample of the transistors against the model

SWEEP = """foreach code {codes}
  alterparam code = $code
  reset
  .include {root}/benches/released_seed.inc
  destroy all
  op
  let released_fb = v(xldo.fb)
  let released_window = 0.005
  .include {root}/benches/released_check.inc
  let sweep_vout = v(vout)
  let sweep_gap = v(vin) - v(xldo.pg)
  echo "sweep $code $&sweep_vout $&sweep_gap"
end"""


def parse_sweep(text, codes):
    """{code: VOUT} of the lines 'sweep CODE VOUT GATE_GAP'; every point must regulate."""
    found = {}
    for words in re.findall(r"^sweep (\S+) (\S+) (\S+)\s*$", text, re.M):
        try:
            code, vout, gap = int(words[0]), float(words[1]), float(words[2])
        except ValueError:
            raise ModelError(f"the line 'sweep {' '.join(words)}' holds no numbers") from None
        if gap < 0.1:
            raise ModelError(f"at code {code} the pass gate is within {gap:.3f} V of VIN, not regulating")
        found[code] = vout
    if sorted(found) != sorted(codes):
        raise ModelError(f"the code sweep gave codes {sorted(found)}, not {sorted(codes)}")
    return found


def draw_prints(leaves):
    """A few devices whose mismatch shows which draw a deck made."""
    chosen = [path for path, nets, model, _ in leaves if is_mos(model) and path.startswith(("xcore.", "xlatch."))][:3]
    return "\n".join(f"print @{spice_name(path, model)}[delvto]" for path, nets, model, _ in leaves if path in chosen)


def same_draw(sample, sweep):
    """The few draws that a sweep deck printed equal those of the sample deck."""
    keys = [key for key in sweep if key.endswith("[delvto]")]
    return bool(keys) and all(key in sample and abs(sample[key] - sweep[key]) <= 1e-9 for key in keys)


def sample_bench():
    if not os.environ.get("SIGNOFF_SEED"):
        raise ModelError("SIGNOFF_SEED is not set; the sample comparison needs a mismatch draw")
    bench = Bench()
    leaves = regulator_leaves(bench)
    deck = bench.compose("released.sp", {"* model: operating point prints": device_prints(leaves, draws=True),
                                         "* model: analyses": ""})
    values = printed(bench.run("sample", deck))
    op = OperatingPoint(leaves, values)
    vref = values["v(vref)"]

    # the model: Pelgrom terms of this draw on alike devices, the divider's own resistances
    parts = TrimParts(op, kit_mismatch(), leaves)
    fixed, weights = parts.drawn(op)
    rf1 = op.total(lambda path, nets, model: path.startswith("xdivider.xrf1"), "r_ac")
    rf2 = op.total(lambda path, nets, model: path.startswith("xdivider.xrf2"), "r_ac")
    gain = (rf1 + rf2) / rf2
    offset = -(fixed + dac_current(weights, np.arange(64), True)) / parts.gm
    predicted = (offset + vref) * gain
    model_null = int(np.argmin(np.abs(predicted - 1.2)))
    search_code = int(search(lambda trial: fixed + dac_current(weights, trial, False), np.zeros(1))[0])

    # transistors: DC at each code around the model's null, until the least error has a neighbour each side
    sweep = {}
    wanted = sorted({31} | set(range(max(0, model_null - 2), min(63, model_null + 2) + 1)))
    for round_number in range(12):
        deck = bench.compose("released.sp", {"* model: operating point prints": draw_prints(leaves),
                                             "* model: analyses": SWEEP.format(codes=" ".join(map(str, wanted)), root=ROOT)})
        text = bench.run(f"sweep{round_number}", deck)
        if not same_draw(values, printed(text)):
            raise ModelError(f"sweep{round_number} drew other mismatch than the sample deck, so they are not one sample")
        sweep |= parse_sweep(text, wanted)
        null = min(sweep, key=lambda code: abs(sweep[code] - 1.2))
        wanted = [code for code in (null - 1, null + 1) if 0 <= code <= 63 and code not in sweep]
        if not wanted:
            break
    else:
        raise ModelError("the null code was not reached in 12 rounds")

    print(f"sample {os.environ['SIGNOFF_SEED']}: VOUT at code 31 {sweep[31]:.5f} V (model {predicted[31]:.5f} V), "
          f"null code {null} (model {model_null}, model search without latch offset {search_code})")
    figures = {
        "vout_error_mv": (sweep[31] - 1.2) * 1e3,
        "model_vout_error_mv": (predicted[31] - 1.2) * 1e3,
        "offset_error_mv": (predicted[31] - sweep[31]) * 1e3 / gain,
        "null_code": null,
        "model_null_code": model_null,
        "model_search_code": search_code,
        "null_code_error": abs(model_null - null),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("task", choices=["noise", "sample"])
    args = parser.parse_args(argv)
    if args.task == "noise":
        noise_bench()
    else:
        sample_bench()


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
