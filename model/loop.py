"""Small-signal equations of the regulator loop, as given in Regulator loop.

The nine node equations shape the noise of the model bench. The full network carries every device
near the loop with its charge matrix and gives the margins set beside the loop bench. Both use the
same nodes and the same breaks.
"""

import math
import re
import sys

import numpy as np

from spice import ROOT, ModelError, is_mos, lookup

# the loop bench's own double-injection formula
sys.path.insert(0, str(ROOT / "measure"))
from loop_margin import loop_gain  # noqa: E402

FREQUENCY = np.logspace(1, 8, 141)

# the nodes of the nine equations, and their nets in ldo_analog
EQUATION_NODES = ["o1", "cg", "gfv", "d2", "gf", "pg", "srs", "vo", "fb"]
LOOP_NODES = {"o1": "da", "cg": "xcore.cg", "gfv": "xcore.gfv", "d2": "xcore.d2", "gf": "xpass.gf",
              "pg": "pg", "srs": "xpass.srs", "vo": "vout", "fb": "fb"}

# break sources: + on the loop side, - on the driver side
BREAK_SOURCES = (("jfb", "inn", "fb"), ("jout", "vl", "vo"))

# name, branch, driver, loop side, and the loop side's neighbours copied onto the driver for roots
BREAKS = (("fb", "jfb", "fb", "inn", []), ("out", "jout", "vo", "vl", ["cg", "fb"]))


class Network:
    """Conductance and capacitance matrices of node equations; an alias shares its node's row."""

    def __init__(self, nodes, alias=None):
        self.index = {name: k for k, name in enumerate(nodes)}
        for name, node in (alias or {}).items():
            self.index[name] = self.index[node]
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

    def open_break(self, branch, plus, minus):
        """A zero-volt source from plus to minus, whose current is the unknown of row branch."""
        j, p, m = self.index[branch], self.index[plus], self.index[minus]
        self.g[p, j] += 1
        self.g[m, j] -= 1
        self.g[j, p] += 1
        self.g[j, m] -= 1


# the nine equations

def pair_gm(op):
    """Gm of the input pair with an ideal tail."""
    gm1 = op.mos("xcore", "inp", ("da", "xcore.tail"), "gm")
    gm2 = op.mos("xcore", "inn", ("db", "xcore.tail"), "gm")
    return 2 * gm1 * gm2 / (gm1 + gm2)


def loop_parameters(op):
    """The values of the nine equations from an operating point of the flattened regulator."""
    n = LOOP_NODES
    explicit = {(n["cg"], n["vo"]), (n["o1"], n["gfv"]), (n["pg"], n["vo"]), (n["vo"], n["srs"]), (n["vo"], n["fb"])}
    p = {"Gm": pair_gm(op)}
    cascode = ("da", "xcore.cg")
    p["Gcg"] = sum(op.mos("xcore", "xcore.vcg", cascode, key) for key in ("gm", "gmb", "gds"))
    p["gds_cg"] = op.mos("xcore", "xcore.vcg", cascode, "gds")
    p["gds_na"] = op.mos("xcore", "db", ("xcore.cg", "0"), "gds")
    p["g1"] = op.mos("xcore", "inp", ("da", "xcore.tail"), "gds") + p["gds_cg"]
    p["gfs"] = op.mos("xpass", "xpass.go", ("xpass.gf", "da"), "gds")
    p["Cm"] = op.capacitance_between(n["o1"], n["gfv"])
    p["Ca"] = op.capacitance_between(n["cg"], n["vo"])
    p["Cm2"] = op.capacitance_between(n["pg"], n["vo"])
    p["Cs"] = op.capacitance_between(n["vo"], n["srs"])
    p["CF1"] = op.capacitance_between(n["vo"], n["fb"])
    for key, node in (("o1", "o1"), ("cg", "cg"), ("fv", "gfv"), ("d2", "d2"), ("gf", "gf"), ("pg", "pg"),
                      ("s", "srs"), ("o", "vo"), ("fb", "fb")):
        p["C_" + key] = op.node_capacitance(n[node], explicit)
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


def equations(p, broken=False):
    """The nine node equations; closed (v_in = v_fb) unless broken at fb and at VOUT."""
    if broken:
        network = Network(EQUATION_NODES + ["inn", "vl", "jfb", "jout"])
    else:
        network = Network(EQUATION_NODES, alias={"inn": "fb", "vl": "vo"})

    # amplifier: half of Gm into o1 and half less through the mirror from cg
    network.current("o1", {"inn": -0.5 * p["Gm"]})
    network.current("cg", {"inn": -0.5 * p["Gm"]})

    # o1
    network.admittance("o1", "0", g=p["g1"], c=p["C_o1"])
    network.admittance("o1", "gf", g=p["gfs"])
    network.admittance("o1", "gfv", c=p["Cm"])
    network.current("o1", {"cg": -p["Gcg"]})

    # cg
    network.current("cg", {"cg": p["Gcg"] + p["gds_na"], "o1": -p["gds_cg"]})
    network.admittance("cg", "0", c=p["C_cg"])
    network.admittance("cg", "vl", c=p["Ca"])

    # gfv
    network.admittance("gfv", "0", g=1 / p["Rfv"], c=p["C_fv"])

    # d2
    network.current("d2", {"d2": p["gm12"] + p["gd2"], "o1": p["gm10"], "gfv": p["gmfv"]})
    network.admittance("d2", "0", c=p["C_d2"])

    # gf
    network.admittance("gf", "0", c=p["C_gf"])

    # pg
    network.current("pg", {"pg": p["gpg"], "d2": p["gm13"], "srs": -p["ks"] * p["Gs"]})
    network.admittance("pg", "0", c=p["C_pg"])
    network.admittance("pg", "vo", c=p["Cm2"])

    # srs
    network.current("srs", {"srs": p["Gs"] + p["gsb"]})
    network.admittance("srs", "0", c=p["C_s"])
    network.admittance("srs", "vo", c=p["Cs"])

    # VOUT
    network.current("vo", {"vo": p["go"], "pg": p["gmp"], "gf": p["gmf1"]})
    network.admittance("vo", "0", c=p["C_o"])

    # divider
    network.admittance("vl", "fb", g=1 / p["RF1"], c=p["CF1"])
    network.admittance("fb", "0", g=1 / p["RF2"], c=p["C_fb"])

    if broken:
        for source in BREAK_SOURCES:
            network.open_break(*source)
    return network


def poles(p):
    """Natural frequencies (rad/s) of the closed loop: the roots of det(G + sC) of the nine equations."""
    network = equations(p)
    return np.linalg.eigvals(-np.linalg.solve(network.c, network.g))


def transfers(p, frequency):
    """VOUT per unit of each injection: a voltage in series with the amplifier input, or a current into a node."""
    network = equations(p)
    k = network.index
    drives = {"input": {"o1": 0.5 * p["Gm"], "cg": 0.5 * p["Gm"]}, "o1": {"o1": 1.0}, "pg": {"pg": 1.0},
              "vo": {"vo": 1.0}, "fb": {"fb": 1.0}}
    result = {name: np.zeros(len(frequency), dtype=complex) for name in drives}
    for j, f in enumerate(frequency):
        y = network.g + 2j * np.pi * f * network.c
        for name, currents in drives.items():
            rhs = np.zeros(network.size, dtype=complex)
            for node, value in currents.items():
                rhs[k[node]] = value
            result[name][j] = np.linalg.solve(y, rhs)[k["vo"]]
    return result


# the full network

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
    ("xpass.xmsc", "n", "srs", "0", "0", "0"),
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


def mos_name(instance, kind):
    return f"n.{instance}.nsg13_hv_{'n' if kind == 'n' else 'p'}mos"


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


def full_network(values, cload):
    """The full network, broken at fb and at VOUT, from the device values that ngspice showed."""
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

    for source in BREAK_SOURCES:
        network.open_break(*source)
    return network


# solution

def tian(network, branch, driver, loop):
    """Loop gain by double injection, by the loop bench's own formula."""
    j, d, l = network.index[branch], network.index[driver], network.index[loop]
    gain = []
    for f in FREQUENCY:
        matrix = network.g + 2j * np.pi * f * network.c
        voltage = np.zeros(network.size, complex)
        voltage[j] = 1
        x = np.linalg.solve(matrix, voltage)
        current = np.zeros(network.size, complex)
        current[d] = 1
        y = np.linalg.solve(matrix, current)
        if abs(y[j]) < 1e-12:
            # the nine equations' amplifier input draws no current, so only the voltage gain is left
            gain.append(-x[d] / x[l])
            continue
        gain.append(loop_gain(x[d], x[l], y[j]))
    return np.array(gain)


def margin(gain):
    # the bench's interpolation, without its check of the low-frequency sign, so that a bare
    # integrator can be judged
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
    return sorted((v for v in values if abs(v) < limit and (v.imag >= 0)), key=abs)


def describe(values):
    words = []
    for v in values:
        side = "" if v.real <= 0 else " rhp"
        if abs(v.imag) < 1e-3 * abs(v):
            words.append(f"{abs(v.real) / 1e6:.3g}{side}")
        else:
            q = abs(v) / (2 * abs(v.real)) if v.real != 0 else np.inf
            words.append(f"{abs(v) / 1e6:.3g} (q {q:.2g}{side})")
    return ", ".join(words) if words else "none"


# estimates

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
    network = full_network(values, 0.0)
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
        "d2_pole": xm12["gm"] / (two * (xm12["cgg"] + xm13["cgg"] + xm10["cdd"] + xm10["cjd"])),
        "gm_input": gm_input, "gm_p": xmp["gm"], "gm_f1": get("xpass.xmf1")["gm"], "ca": ca, "cm2": cm2, "cs": cs,
    }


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
