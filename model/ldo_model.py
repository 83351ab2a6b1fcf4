"""Offset, trim residue, output noise and loop margins of the regulator, from its own simulations.

    python3 model/ldo_model.py noise      the model bench: block decks, .noise of the whole regulator, and the
                                          trim search over 10,000 seeded samples (make trim-yield)
    python3 model/ldo_model.py sample     one seeded transistor sample against the model (make model-sample)
    python3 model/ldo_model.py loop --out FOLDER [--bench NAME=FOLDER]...
                                          margins of the loop model beside loop bench runs (Regulator loop)

noise and sample run as command benches of the sign-off tool and read $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

import loop_report
from loop import loop_parameters, pair_gm, poles, transfers
from spice import (ROOT, Bench, ModelError, OperatingPoint, device_prints, flatten, is_mos, models_folder, printed,
                   read_raw, read_table, spice_name, spice_number)

# search timing of rtl/trim_ctrl.sv at the 1 MHz clock: one cycle of integration before each strobe
INTEGRATION_S = 1e-6
BITS = 6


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


# mismatch parameters of the kit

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
        self.gm = pair_gm(op)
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
               "pass_out.raw": ("xpass", "vo"), "fb.raw": ("xdivider", "fb"), "switch.raw": ("xswitch", "input"),
               "ibc.raw": ("xbias", "ibc"), "ibp.raw": ("xbias", "ibp")}

# where a unit of noise on a bias line goes, as currents sensed in the block deck's ac analysis
BIAS_LINES = {"ibc": {"o1": "i(vo1_a)", "pg": "i(vpg_a)"}, "ibp": {"pg": "i(vpg_p)", "vo": "i(vout_p)"}}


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


def block_simulations(bench, leaves):
    """Operating point and .noise of the whole regulator, then each block alone at that operating point."""
    deck = bench.compose("released.sp", {"* model: operating point prints": device_prints(leaves),
                                         "* model: analyses": "noise v(vout) vref dec 20 10 100k 1\nprint all"})
    values = printed(bench.run("released", deck))
    op = OperatingPoint(leaves, values)
    if "onoise_total" not in values:
        raise ModelError("the released deck printed no onoise_total")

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
    return values, op


def noise_bench():
    bench = Bench()
    leaves = regulator_leaves(bench)
    values, op = block_simulations(bench, leaves)
    p = loop_parameters(op)
    spice_rms = values["onoise_total"]
    if np.any(poles(p).real > 0):
        raise ModelError("the loop equations have a pole in the right half plane at this operating point")

    # each block's generators, shaped by the loop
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
    tasks = parser.add_subparsers(dest="task", required=True)
    tasks.add_parser("noise", help="the model bench of the sign-off configuration")
    tasks.add_parser("sample", help="one seeded transistor sample against the model")
    loop_report.add_arguments(tasks.add_parser("loop", help="margins of the loop model beside loop bench runs"))
    args = parser.parse_args(argv)
    if args.task == "noise":
        noise_bench()
    elif args.task == "sample":
        sample_bench()
    else:
        loop_report.report(args)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
