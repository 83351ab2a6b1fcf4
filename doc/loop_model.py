"""Small-signal model of the regulator loop; generates the table in doc/loop.rst.

The operating point comes from two DC solutions that the script writes into --out and runs with
ngspice: the bias block alone, and the loop bench's circuit with the level shifters replaced by
ideal VIN-level sources and the bias block by ideal sinks of the currents found first. The nodal
equations of doc/loop.rst are then solved over frequency with the loop broken at fb and at VOUT by
the loop bench's double injection, and set beside the case lines of the loop runs given by --bench.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LOADS = ["0.1m", "1m", "10m"]
CAPACITANCES = [0.0, 100e-12]
FREQUENCY = np.logspace(1, 8, 141)

# The bias block is solved alone, with the diodes that its sinks feed in the regulator and a
# nodeset that selects its working state, since in the whole deck its zero-current state stops
# gmin and source stepping. Its three currents then feed the loop deck as ideal sinks.
BIAS_DECK = """bias block alone, its sinks into the diodes they feed
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
.include {cells}/ldo_bias.sp
.option rshunt=1e12
vin vin 0 1.8
vh vh 0 1.8
ren en_v vh 1k
renb en_vb 0 1k
xbias vin 0 en_v en_vb ibc ibp ibs bok_v ldo_bias
xpb ibc ibc vin vin sg13_hv_pmos w=20u l=4u ng=2
xpp ibp ibp vin vin sg13_hv_pmos w=4u l=4u
xps ibs ibs vin vin sg13_hv_pmos w=2u l=4u
.nodeset v(xbias.vpg)=1.2 v(xbias.vng)=0.55
.control
set num_threads=1
op
echo load bias
print v(bok_v)
show n.xbias.xmc.nsg13_hv_nmos n.xbias.xmp.nsg13_hv_nmos n.xbias.xms.nsg13_hv_nmos : ids vds
.endc
.end
"""
SINKS = {"ibc": "n.xbias.xmc.nsg13_hv_nmos", "ibp": "n.xbias.xmp.nsg13_hv_nmos", "ibs": "n.xbias.xms.nsg13_hv_nmos"}

DECK = """loop bench circuit at its dc solution, logic from ideal vin-level sources
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
.include {cells}/ldo_bias.sp
.include {cells}/ldo_switch.sp
.include {cells}/ldo_core.sp
.include {cells}/ldo_pass.sp
.include {cells}/ldo_divider.sp
.include {cells}/ldo_latch.sp
.option rshunt=1e12
.param vdd=1.8 iload=1m

vin vin 0 {{vdd}}
vref vref_source 0 0.4
rref vref_source vref 1k
vh vh 0 {{vdd}}
{logic}
ibc ibc 0 {ibc}
ibp ibp 0 {ibp}
ibs ibs 0 {ibs}
rbok bok_v vh 1k
xib ibs ibs vin vin sg13_hv_pmos w=2u l=4u

xswitch vin 0 vref fb_loop inp inn cal_v cal_vb run_v run_vb ready_v ready_vb ldo_switch
xcore vin 0 ibc inp inn vout_loop da db pg eq_v eq_vb preset_vb half_v half_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb ldo_core
xpass vin 0 pg da vout ibp en_v run_v bok_v ready_v ready_vb ldo_pass
xdivider vout_loop fb 0 ldo_divider
xlatch vin 0 da db strobe_v strobe_vb dec_v ldo_latch
xwfb fb 0 cparasitic c=10f
xwout vout 0 cparasitic c=200f
vfb fb_loop fb dc 0
vout vout_loop vout dc 0
iload vout 0 {{iload}}

.control
set num_threads=1
foreach load {loads}
  alter iload dc = $load
  op
  echo load $load
  print v(vout) v(fb) v(da) v(db) v(pg) v(xcore.cg) v(xcore.d2) v(xcore.gfv) v(xcore.vbn1) v(xpass.srs) v(xpass.gf)
{shows}
end
.endc
.end
"""

# released state at mid-scale: en, run, ready and t5 high
HIGH = {"en", "run", "ready", "t5"}
LINES = ["en", "run", "cal", "eq", "strobe", "half", "preset", "ready", "t5", "t4", "t3", "t2", "t1", "t0"]

# instance, type, drain, gate, source, bulk in model nodes; "0" is ac ground
# the enhancer's mirror nodes sp, sl and sn are left out: its mirrors are ideal current copies
DEVICES = [
    ("xcore.xmtail", "p", "tail", "0", "0", "0"),
    ("xcore.xm1", "p", "o1", "0", "tail", "tail"),
    ("xcore.xm2", "p", "db", "inn", "tail", "tail"),
    ("xcore.xmcb", "n", "db", "0", "xb", "0"),
    ("xcore.xmnb", "n", "xb", "db", "0", "0"),
    ("xcore.xmcg", "n", "o1", "0", "cg", "0"),
    ("xcore.xmna", "n", "cg", "db", "0", "0"),
    ("xcore.xm10", "n", "d2", "o1", "0", "0"),
    ("xcore.xm12", "p", "d2", "d2", "0", "0"),
    ("xcore.xm13", "p", "pg", "d2", "0", "0"),
    ("xcore.xm14", "n", "pg", "0", "0", "0"),
    ("xcore.xmfv", "n", "d2", "gfv", "0", "0"),
    ("xcore.xmh1", "p", "o1", "0", "0", "0"),
    ("xcore.xmpre", "p", "o1", "0", "0", "0"),
    ("xcore.xmeqn", "n", "o1", "0", "0", "0"),
    ("xcore.xmeqp", "p", "o1", "0", "0", "0"),
    ("xlatch.xinput_a", "n", "0", "o1", "0", "0"),
    ("xlatch.xpinput_a", "p", "0", "o1", "0", "0"),
    ("xswitch.xsf", "n", "inn", "0", "inn", "0"),
    ("xswitch.xsc", "n", "inn", "0", "0", "0"),
    ("xpass.xmp", "p", "vo", "pg", "0", "0"),
    ("xpass.xmf1", "n", "vo", "gf", "0", "0"),
    ("xpass.xmfs", "n", "gf", "0", "o1", "0"),
    ("xpass.xmfp", "p", "gf", "0", "0", "0"),
    ("xpass.xms", "n", "0", "0", "srs", "0"),
    ("xpass.xmsb", "n", "srs", "0", "0", "0"),
    ("xpass.xslo", "n", "pg", "0", "0", "0"),
    ("xpass.xsg", "n", "pg", "0", "0", "0"),
    ("xpass.xmh", "p", "pg", "0", "0", "0"),
    ("xpass.xmrs", "n", "pg", "0", "0", "0"),
]

# steering switches on drain A: only their capacitance is kept, since their sources sit on
# cascoded unit sources that the model does not carry
STEERING = ["xcore.xma0", "xcore.xma1", "xcore.xma2", "xcore.xma3", "xcore.xma4", "xcore.xma5", "xcore.xmha"]

# read only for the enhancer's mirror ratios
MIRRORS = {"xpass.xsd": "p", "xpass.xsl": "p", "xpass.xsld": "n", "xpass.xsm": "p", "xpass.xso": "n", "xpass.xsn": "n"}

CAPACITORS = [("xcore.xca1", "cg", "vl"), ("xcore.xca2", "cg", "vl"), ("xcore.xcm", "o1", "gfv"),
              ("xcore.xc1", "o1", "0"), ("xpass.xcm2a", "pg", "vo"), ("xpass.xcm2b", "pg", "vo"),
              ("xpass.xcs", "vo", "srs"), ("xdivider.xcf1", "vl", "fb")]

# estimated wire loads, as in the cells and the bench
WIRES = [("fb", 10e-15), ("inn", 10e-15), ("vo", 200e-15 + 100e-15), ("pg", 50e-15)]

RESISTORS = ["xdivider.xrf1a", "xdivider.xrf2a", "xcore.xrfv1"]

NODES = ["inn", "fb", "vl", "vo", "tail", "o1", "db", "xb", "cg", "d2", "gfv", "pg", "gf", "srs", "m1", "m2", "m3", "m4"]

# ca (F per um2) and cp (F per um) of the kit's res_rppd
RPPD_AREA = 90e-18
RPPD_PERIMETER = 25e-18

PARAMETERS = "ids gm gmb gds cdd cdg cds cdb cgd cgg cgs cgb csd csg css csb cgsol cgdol cjs cjd vds vdss"


class ModelError(Exception):
    pass


def mos_name(instance, kind):
    return f"n.{instance}.nsg13_hv_{'n' if kind == 'n' else 'p'}mos"


def kit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ModelError("PDK_ROOT is not set")
    return pathlib.Path(pdk) / "ihp-sg13g2"


def write_init(folder):
    # the kit's own .spiceinit names its files through $PDK_ROOT, which ngspice does not expand
    init = (kit() / "libs.tech/ngspice/.spiceinit").read_text()
    init = init.replace("$PDK_ROOT/$PDK", str(kit())).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)


def bias_currents(folder):
    (folder / "bias.sp").write_text(BIAS_DECK.format(models=kit() / "libs.tech/ngspice/models", cells=ROOT / "cells"))
    values, voltages = parse_log(run_deck(folder, "bias"), ["bias"])["bias"]
    if voltages.get("bok_v", 0) < 1.7:
        raise ModelError("the bias block alone did not reach its working state")
    return {line: lookup(values, device)["ids"] for line, device in SINKS.items()}


def write_deck(folder, currents):
    logic = []
    for k, line in enumerate(LINES):
        high = line in HIGH
        logic.append(f"rl{2 * k} {line}_v {'vh' if high else '0'} 1k")
        logic.append(f"rl{2 * k + 1} {line}_vb {'0' if high else 'vh'} 1k")

    kinds = {name: kind for name, kind, *_ in DEVICES}
    kinds.update({name: "p" for name in STEERING})
    kinds.update(MIRRORS)
    shows = [f"  show {mos_name(name, kind)} : {PARAMETERS}" for name, kind in kinds.items()]
    shows.append("  show " + " ".join(f"c.{name}.c1" for name, *_ in CAPACITORS) + " : capacitance")
    shows.append("  show " + " ".join(f"n.{name}.nr1" for name in RESISTORS) + " : r_ac a1 p1")

    deck = DECK.format(models=kit() / "libs.tech/ngspice/models", cells=ROOT / "cells", logic="\n".join(logic),
                       loads=" ".join(LOADS), shows="\n".join(shows), **{k: f"{v:.6g}" for k, v in currents.items()})
    (folder / "op.sp").write_text(deck)


def run_deck(folder, name):
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0:
        raise ModelError(f"ngspice stopped with {result.returncode}, see {folder / name}.log")
    # the fallbacks return a state that may not have settled, so only a dc solution is taken
    for message in ("Transient op started", "source stepping failed"):
        if message in text:
            raise ModelError(f"{folder / name}.log: '{message}', the dc solution did not converge")
    return text


def parse_log(text, expected=LOADS):
    """Operating points by load: ({name: {parameter: value}}, {node: voltage})."""
    points = {}
    for chunk in re.split(r"^load ", text, flags=re.M)[1:]:
        load = chunk.split()[0]
        values = {}
        voltages = dict((m.group(1), float(m.group(2))) for m in re.finditer(r"^v\((\S+)\) = (\S+)", chunk, re.M))
        names = []
        for line in chunk.splitlines():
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
        points[load] = (values, voltages)
    if sorted(points) != sorted(expected):
        raise ModelError(f"operating points found for {sorted(points)}, expected {expected}")
    return points


def lookup(values, name):
    # ngspice prints device names cut to 21 characters
    for key, entry in values.items():
        if name.startswith(key) or key.startswith(name):
            return entry
    raise ModelError(f"{name}: not in the ngspice log")


class Network:
    def __init__(self, nodes):
        self.index = {name: k for k, name in enumerate(nodes)}
        self.size = len(nodes)
        self.g = np.zeros((self.size, self.size))
        self.c = np.zeros((self.size, self.size))

    def _stamp(self, matrix, row, column, value):
        if row != "0" and column != "0":
            matrix[self.index[row], self.index[column]] += value

    def admittance(self, a, b, g=0.0, c=0.0):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self._stamp(self.g, x, y, sign * g)
            self._stamp(self.c, x, y, sign * c)

    def current(self, into, controls, scale=1.0):
        """A current leaving node 'into', linear in the voltages: controls = {node: g}."""
        for node, g in controls.items():
            self._stamp(self.g, into, node, scale * g)

    def charge(self, into, controls):
        for node, c in controls.items():
            self._stamp(self.c, into, node, c)


def drain_current(op, d, g, s, b):
    """Small-signal current into the drain, as {node: conductance}."""
    terms = {}
    for node, value in ((g, op["gm"]), (d, op["gds"]), (b, op["gmb"]), (s, -op["gm"] - op["gds"] - op["gmb"])):
        terms[node] = terms.get(node, 0.0) + value
    return terms


def stamp_mos(network, op, d, g, s, b, conductance=True):
    if conductance:
        current = drain_current(op, d, g, s, b)
        network.current(d, current)
        network.current(s, current, -1.0)
    # intrinsic charges: dQx/dVx = cxx, dQx/dVy = -cxy
    terminals = {"d": d, "g": g, "s": s}
    for x in "dgs":
        entry = {}
        for y in "dgsb":
            node = terminals.get(y, b)
            value = op[f"c{x}{y}"] if x == y else -op[f"c{x}{y}"]
            entry[node] = entry.get(node, 0.0) + value
        network.charge(terminals[x], entry)
        # the bulk takes the opposite charge
        network.charge(b, {node: -value for node, value in entry.items()})
    network.admittance(g, s, c=op["cgsol"])
    network.admittance(g, d, c=op["cgdol"])
    network.admittance(d, b, c=op["cjd"])
    network.admittance(s, b, c=op["cjs"])


def body_capacitance(unit):
    """Capacitance to the body at each end of an rppd unit, from ca and cp of the kit's res_rppd."""
    return unit["a1"] * 1e12 * RPPD_AREA + unit["p1"] * 1e6 * RPPD_PERIMETER


def build(values, cload):
    network = Network(NODES + ["jfb", "jout"])
    get = lambda name, kind="n": lookup(values, mos_name(name, kind))
    for name, kind, d, g, s, b in DEVICES:
        stamp_mos(network, get(name, kind), d, g, s, b)
    for name in STEERING:
        stamp_mos(network, get(name, "p"), "o1", "0", "0", "0", conductance=False)

    # enhancer linear path: xslo sinks from pg the current of the common gate xms
    xms = get("xpass.xms")
    linear = get("xpass.xsl", "p")["gm"] / get("xpass.xsd", "p")["gm"] * get("xpass.xslo")["gm"] / get("xpass.xsld")["gm"]
    sn = get("xpass.xsn")
    load_sn = sn["gm"] + sn["gds"] + get("xpass.xso")["gds"] + get("xpass.xsm", "p")["gds"]
    class_b = get("xpass.xsm", "p")["gm"] / get("xpass.xsd", "p")["gm"] * get("xpass.xsg")["gm"] / load_sn
    network.current("pg", drain_current(xms, "0", "0", "srs", "0"), linear + class_b)

    for name, a, b in CAPACITORS:
        network.admittance(a, b, c=lookup(values, f"c.{name}.c1")["capacitance"])
    for node, c in WIRES:
        network.admittance(node, "0", c=c)
    network.admittance("vo", "0", c=cload)

    # divider as its six units, each a pi of its resistance and its body capacitance
    for name, chain in (("xrf1a", ["vl", "m1", "m2", "m3", "fb"]), ("xrf2a", ["fb", "m4", "0"])):
        unit = lookup(values, f"n.xdivider.{name}.nr1")
        body = body_capacitance(unit)
        for a, b in zip(chain, chain[1:]):
            network.admittance(a, b, g=1 / unit["r_ac"])
            network.admittance(a, "0", c=body)
            network.admittance(b, "0", c=body)
    network.admittance("gfv", "0", g=1 / (4 * lookup(values, "n.xcore.xrfv1.nr1")["r_ac"]))

    # break sources: + on the loop side, - on the driver side
    for branch, plus, minus in (("jfb", "inn", "fb"), ("jout", "vl", "vo")):
        j, p, m = network.index[branch], network.index[plus], network.index[minus]
        network.g[p, j] += 1
        network.g[m, j] -= 1
        network.g[j, p] += 1
        network.g[j, m] -= 1
    return network


def tian(network, branch, driver, loop):
    """Loop gain by double injection, as in measure/loop_margin.py."""
    j, d, l = network.index[branch], network.index[driver], network.index[loop]
    gain = []
    for f in FREQUENCY:
        matrix = network.g + 2j * np.pi * f * network.c
        voltage = np.zeros(network.size, complex)
        voltage[j] = 1
        x = np.linalg.solve(matrix, voltage)
        tv = -x[d] / x[l]
        current = np.zeros(network.size, complex)
        current[d] = 1
        y = np.linalg.solve(matrix, current)
        # ngspice's branch current flows from + to - through the source, so the share
        # that goes on into the loop side is its negative
        ib = -y[j]
        ti = (1 - ib) / ib
        gain.append((tv * ti - 1) / (tv + ti + 2))
    return np.array(gain)


def margin(gain):
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase = np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    found = []
    above = magnitude >= 1
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        x0, x1 = np.log10(FREQUENCY[k]), np.log10(FREQUENCY[k + 1])
        y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = -y0 / (y1 - y0)
        found.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** (x0 + share * (x1 - x0))))
    if not found:
        raise ModelError("the model's loop gain never crosses unity")
    return min(found)


def count_crossings(gain):
    above = np.abs(gain) >= 1
    return int(np.count_nonzero(above[:-1] != above[1:]))


def roots(network, branch, drive, output, replica):
    """Poles and zeros (Hz) of v(output)/v(drive) with drive held by an ideal source.

    The driven node's own network (drive and the nodes in replica) is copied onto the output,
    so the output sees the load it has in the closed loop.
    """
    keep = [k for name, k in network.index.items() if name not in (drive, branch)]
    names = [name for name, k in network.index.items() if name not in (drive, branch)]
    n = len(keep)
    copy = [network.index[drive]] + [network.index[name] for name in replica]
    size = n + len(replica)
    g = np.zeros((size, size))
    c = np.zeros((size, size))
    g[:n, :n] = network.g[np.ix_(keep, keep)]
    c[:n, :n] = network.c[np.ix_(keep, keep)]
    # replica rows: the driven node is merged into the output, its neighbours become new nodes
    place = [names.index(output)] + list(range(n, size))
    for a, ka in zip(place, copy):
        for b, kb in zip(place, copy):
            g[a, b] += network.g[ka, kb]
            c[a, b] += network.c[ka, kb]
    column_g = network.g[keep, network.index[drive]]
    column_c = network.c[keep, network.index[drive]]
    out = names.index(output)

    def natural(a0, a1):
        values = np.linalg.eigvals(np.linalg.solve(a0, a1))
        values = values[np.abs(values) > 1e-14]
        return -1 / values / (2 * np.pi)

    poles = natural(g, c)
    a0 = np.zeros((size + 1, size + 1))
    a1 = np.zeros((size + 1, size + 1))
    a0[:size, :size], a1[:size, :size] = g, c
    a0[:n, size], a1[:n, size] = column_g, column_c
    a0[size, out] = 1
    zeros = natural(a0, a1)

    def transfer(f):
        s = 2j * np.pi * f
        x = np.linalg.solve(g + s * c, -np.concatenate([column_g + s * column_c, np.zeros(size - n)]))
        return -x[out]

    return poles, zeros, transfer


def pick(values, limit=30e6):
    chosen = sorted((v for v in values if abs(v) < limit and (v.imag >= 0)), key=abs)
    return chosen


def describe(values):
    words = []
    for v in values:
        if abs(v.imag) < 1e-3 * abs(v):
            side = "" if v.real <= 0 else " rhp"
            words.append(f"{abs(v.real) / 1e6:.3g}{side}")
        else:
            q = abs(v) / (2 * abs(v.real)) if v.real != 0 else np.inf
            side = "" if v.real <= 0 else " rhp"
            words.append(f"{abs(v) / 1e6:.3g} (q {q:.2g}{side})")
    return ", ".join(words) if words else "none"


def read_bench(folder):
    cases = {}
    for path in pathlib.Path(folder).rglob("post.log"):
        for line in path.read_text().splitlines():
            m = re.match(r"\* (\w+)_([\d.]+m)_(\d+p): phase margin (\S+) deg at (\S+) MHz", line)
            if m:
                cases[(m.group(1), m.group(2), m.group(3))] = (float(m.group(4)), float(m.group(5)))
    if not cases:
        raise ModelError(f"{folder}: no post.log with case lines")
    return cases


def approximations(values, cload=0.0):
    get = lambda name, kind="n": lookup(values, mos_name(name, kind))
    ca = sum(lookup(values, f"c.xcore.xca{k}.c1")["capacitance"] for k in (1, 2))
    cm2 = sum(lookup(values, f"c.xpass.xcm2{k}.c1")["capacitance"] for k in "ab")
    cs = lookup(values, "c.xpass.xcs.c1")["capacitance"]
    cf1 = lookup(values, "c.xdivider.xcf1.c1")["capacitance"]
    cm = lookup(values, "c.xcore.xcm.c1")["capacitance"]
    rf1 = 4 * lookup(values, "n.xdivider.xrf1a.nr1")["r_ac"]
    rf2 = 2 * lookup(values, "n.xdivider.xrf2a.nr1")["r_ac"]
    rfv = 4 * lookup(values, "n.xcore.xrfv1.nr1")["r_ac"]
    gm1, gm2 = get("xcore.xm1", "p")["gm"], get("xcore.xm2", "p")["gm"]
    gm_input = 2 * gm1 * gm2 / (gm1 + gm2)
    cg = get("xcore.xmcg")
    beta = rf2 / (rf1 + rf2)
    xmp = get("xpass.xmp", "p")
    xmfv = get("xcore.xmfv")
    xm10, xm12, xm13 = get("xcore.xm10"), get("xcore.xm12", "p"), get("xcore.xm13", "p")
    xms = get("xpass.xms")
    network = build(values, 0.0)
    diagonal = lambda node: network.c[network.index[node], network.index[node]]
    # o1 with the sink gate (behind the switch) and gfv, which follows o1 above the boost corner
    c_o1 = diagonal("o1") + diagonal("gf") - cm
    boost = cm / (cm + xmfv["cgg"])
    g2h = xm13["gm"] / xm12["gm"] * (xm10["gm"] + xmfv["gm"] * boost)
    c_pg = diagonal("pg") - cm2
    c_out = diagonal("vo") - cm2 - cs + cload
    two = 2 * np.pi
    enhancer = (xms["gm"] + xms["gmb"] + xms["gds"]) / (two * cs)
    # the enhancer's copy of Cs fades above its zero, so the crossover is found by iteration
    inner = ca / c_o1 * g2h / (two * (cm2 + cs))
    for _ in range(20):
        inner = ca / c_o1 * g2h / (two * (cm2 + cs / np.hypot(1, inner / enhancer)))
    return {
        "inner_ugf": inner,
        "output_pole": xmp["gm"] * cm2 / (two * (c_pg * cm2 + c_pg * c_out + cm2 * c_out)),
        "enhancer_zero": enhancer,
        "feedforward_zero": xmp["gm"] * g2h / (two * (cm2 + cs) * get("xpass.xmf1")["gm"]),
        "mirror_pole": get("xcore.xmnb")["gm"] / (two * diagonal("db")),
        "c_o1": c_o1, "g2h": g2h,
        "ugf_outer": beta * gm_input / (two * ca),
        "z_ca": (cg["gm"] + cg["gmb"]) / (two * ca),
        "z_f": 1 / (two * rf1 * cf1),
        "p_f": 1 / (two * rf1 * rf2 / (rf1 + rf2) * (diagonal("fb") + diagonal("inn"))),
        "boost_corner": 1 / (two * rfv * (cm + xmfv["cgg"])),
        "rhp_zero": xmp["gm"] / (two * cm2),
        "d2_pole": (get("xcore.xm12", "p")["gm"]) / (two * (get("xcore.xm12", "p")["cgg"] + get("xcore.xm13", "p")["cgg"]
                                                          + get("xcore.xm10")["cdd"] + get("xcore.xm10")["cjd"])),
        "gm_input": gm_input, "gm_p": xmp["gm"], "gm_f1": get("xpass.xmf1")["gm"], "ca": ca, "cm2": cm2, "cs": cs,
    }


BREAKS = (("fb", "jfb", "fb", "inn", []), ("out", "jout", "vo", "vl", ["cg", "fb"]))

# elements raised by 20% to find which roots belong to what
SENSITIVITY = {
    "Ca": [("c.xcore.xca1.c1", "capacitance"), ("c.xcore.xca2.c1", "capacitance")],
    "Cm": [("c.xcore.xcm.c1", "capacitance")],
    "C1": [("c.xcore.xc1.c1", "capacitance")],
    "Cm2": [("c.xpass.xcm2a.c1", "capacitance"), ("c.xpass.xcm2b.c1", "capacitance")],
    "Cs": [("c.xpass.xcs.c1", "capacitance")],
    "CF1": [("c.xdivider.xcf1.c1", "capacitance")],
    "Rfv": [("n.xcore.xrfv1.nr1", "r_ac")],
    "gm xm1": [(mos_name("xcore.xm1", "p"), "gm")],
    "gm xmnb": [(mos_name("xcore.xmnb", "n"), "gm")],
    "gm xmcg": [(mos_name("xcore.xmcg", "n"), "gm")],
    "gm xm10": [(mos_name("xcore.xm10", "n"), "gm")],
    "gm xm12": [(mos_name("xcore.xm12", "p"), "gm")],
    "gm xm13": [(mos_name("xcore.xm13", "p"), "gm")],
    "gm xmp": [(mos_name("xpass.xmp", "p"), "gm")],
    "gm xmf1": [(mos_name("xpass.xmf1", "n"), "gm")],
    "cgg xmf1": [(mos_name("xpass.xmf1", "n"), "cgg")],
    "gm xms": [(mos_name("xpass.xms", "n"), "gm")],
}


def changed(values, entries, scale):
    result = {name: dict(entry) for name, entry in values.items()}
    for name, parameter in entries:
        key = next(key for key in result if name.startswith(key) or key.startswith(name))
        result[key][parameter] *= scale
    return result


def sensitivity(points):
    print("margins without the feedforward sink's transconductance (0 pF):")
    for load in LOADS:
        values = changed(points[load][0], [(mos_name("xpass.xmf1", "n"), "gm")], 0.0)
        network = build(values, 0.0)
        for name, branch, driver, loop, _ in BREAKS:
            pm, where = margin(tian(network, branch, driver, loop))
            print(f"  {name}_{load}_0p: {pm:.1f} deg at {where / 1e6:.3f} MHz")
    print("roots (MHz) at 1 mA and 0 pF that move by more than 3% when an element is raised by 20%:")
    values = points["1m"][0]
    for name, branch, driver, loop, replica in BREAKS:
        base = [pick(r) for r in roots(build(values, 0.0), branch, loop, driver, replica)[:2]]
        for label, entries in SENSITIVITY.items():
            moved = [pick(r) for r in roots(build(changed(values, entries, 1.2), 0.0), branch, loop, driver, replica)[:2]]
            words = []
            for kind, before, after in (("pole", base[0], moved[0]), ("zero", base[1], moved[1])):
                for root in before:
                    nearest = min(after, key=lambda other: abs(other - root))
                    if abs(abs(nearest) / abs(root) - 1) > 0.03:
                        words.append(f"{kind} {abs(root) / 1e6:.3g} {abs(nearest) / abs(root) - 1:+.0%}")
            if words:
                print(f"  {name}, {label}: " + ", ".join(words))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="folder for the hand deck and its log")
    parser.add_argument("--bench", action="append", default=[], metavar="NAME=FOLDER",
                        help="a loop run's folder, whose case lines go beside the model's (repeatable)")
    parser.add_argument("--reuse", action="store_true", help="read the log already in --out")
    parser.add_argument("--sensitivity", action="store_true", help="also print which roots each element moves")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out)
    if args.reuse:
        text = (folder / "op.log").read_text()
    else:
        write_init(folder)
        currents = bias_currents(folder)
        print("bias sinks: " + ", ".join(f"{line} {value * 1e6:.4f} uA" for line, value in currents.items()))
        write_deck(folder, currents)
        text = run_deck(folder, "op")
    points = parse_log(text)
    benches = []
    for entry in args.bench:
        name, _, path = entry.partition("=")
        benches.append((name, read_bench(path)))

    rows = []
    for load in LOADS:
        values, voltages = points[load]
        # the state meant: output in regulation and the boost gate settled onto its reference
        if abs(voltages["vout"] - 1.2) > 0.01 or abs(voltages["xcore.gfv"] - voltages["xcore.vbn1"]) > 0.03:
            raise ModelError(f"{load}A: vout {voltages['vout']:.4f} V, gfv {voltages['xcore.gfv']:.3f} V against "
                             f"vbn1 {voltages['xcore.vbn1']:.3f} V is not the regulating state")
        print(f"{load}A: vout {voltages['vout']:.4f} V, o1 {voltages['da']:.3f} V, pg {voltages['pg']:.3f} V, "
              f"gfv {voltages['xcore.gfv']:.3f} V (vbn1 {voltages['xcore.vbn1']:.3f} V)")
        for cload in CAPACITANCES:
            a = approximations(values, cload)
            label = f"{load}_{cload * 1e12:.0f}p"
            print(f"  {label} estimates (MHz): outer crossover {a['ugf_outer'] / 1e6:.3f}, inner crossover "
                  f"{a['inner_ugf'] / 1e6:.3f}, Ca zero {a['z_ca'] / 1e6:.2f}, enhancer zero {a['enhancer_zero'] / 1e6:.3f}, "
                  f"feedforward zero {a['feedforward_zero'] / 1e6:.3g}, "
                  f"boost corner {a['boost_corner'] / 1e6:.3f}, output pole {a['output_pole'] / 1e6:.2f}, "
                  f"mirror pole {a['mirror_pole'] / 1e6:.1f}, z_f {a['z_f'] / 1e6:.1f}, p_f {a['p_f'] / 1e6:.1f}, "
                  f"d2 pole {a['d2_pole'] / 1e6:.0f}, rhp zero {a['rhp_zero'] / 1e6:.0f}")
            print(f"  {label} values: Gm {a['gm_input'] * 1e6:.1f} uS, gm_p {a['gm_p'] * 1e3:.2f} mS, "
                  f"gm_f1 {a['gm_f1'] * 1e6:.0f} uS, G2h {a['g2h'] * 1e6:.1f} uS, C_o1 {a['c_o1'] * 1e12:.2f} pF")
            network = build(values, cload)
            fb_crossover = None
            for name, branch, driver, loop, replica in BREAKS:
                gain = tian(network, branch, driver, loop)
                pm, where = margin(gain)
                fb_crossover = fb_crossover or where
                poles, zeros, transfer = roots(network, branch, loop, driver, replica)
                copy_pm, copy_where = margin(np.array([transfer(f) for f in FREQUENCY]))
                crossings = count_crossings(gain)
                case = (name, load, f"{cload * 1e12:.0f}p")
                print(f"  {name}_{label}: phase margin {pm:.1f} deg at {where / 1e6:.3f} MHz, {crossings} unity crossing(s); "
                      f"with the load copy {copy_pm:.1f} deg at {copy_where / 1e6:.3f} MHz")
                if name == "out":
                    at = np.abs(gain[np.argmin(np.abs(np.log(FREQUENCY / fb_crossover)))])
                    print(f"    |T| {at:.2f} at the fb crossover")
                print(f"    poles (MHz) {describe(pick(poles))}")
                print(f"    zeros (MHz) {describe(pick(zeros))}")
                rows.append((case, pm, where))
    print(f"worst model margin {min(r[1] for r in rows):.1f} deg")
    if args.sensitivity:
        sensitivity(points)

    # the table of doc/loop.rst
    header = ["Break", "Load", "C", "Model"] + [bench for bench, _ in benches]
    lines = []
    for (name, load, cap), pm, where in sorted(rows, key=lambda r: (r[0][0], float(r[0][1][:-1]), r[0][2])):
        cells = ["fb" if name == "fb" else "VOUT", load.replace("m", " mA"), cap.replace("p", " pF"),
                 f"{pm:.1f} at {where / 1e6:.3f}"]
        for _, cases in benches:
            if (name, load, cap) not in cases:
                raise ModelError(f"the bench has no case {name}_{load}_{cap}")
            bench_pm, bench_where = cases[(name, load, cap)]
            cells.append(f"{bench_pm:.1f} at {bench_where:.3f}")
        lines.append(cells)
    widths = [max(len(header[k]), *(len(line[k]) for line in lines)) for k in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    print()
    print(rule)
    print("  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip())
    print(rule)
    for line in lines:
        print("  ".join(c.ljust(w) for c, w in zip(line, widths)).rstrip())
    print(rule)


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
