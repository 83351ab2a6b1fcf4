"""Margins, crossovers, poles and zeros of the loop model at tt and 27 C, beside loop bench runs."""

import pathlib
import re

import numpy as np

import loop
import spice
from spice import ModelError

LOADS = ["0.1m", "1m", "10m"]
CAPACITANCES = [0.0, 100e-12]

# kit models and options of both decks
HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.option reltol=1e-4 method=gear
.temp 27
"""

# The bias block is solved alone, with the diodes that its sinks feed in the regulator and a
# nodeset that selects its working state, since in the whole deck its zero-current state stops
# gmin and source stepping. Its three currents then feed the loop deck as ideal sinks.
BIAS_DECK = """bias block alone, its sinks into the diodes they feed
{header}.include {cells}/ldo_bias.sp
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

CIRCUIT = """xswitch vin 0 vref fb_loop inp inn cal_v cal_vb run_v run_vb ready_v ready_vb ldo_switch
xcore vin 0 ibc inp inn vout_loop da db pg eq_v eq_vb preset_vb half_v half_vb
+ t5_v t5_vb t4_v t4_vb t3_v t3_vb t2_v t2_vb t1_v t1_vb t0_v t0_vb ldo_core
xpass vin 0 pg da vout ibp en_v run_v bok_v ready_v ready_vb ldo_pass
xdivider vout_loop fb 0 ldo_divider
xlatch vin 0 da db strobe_v strobe_vb dec_v ldo_latch
xwfb fb 0 cparasitic c=10f
xwout vout 0 cparasitic c=200f"""
BLOCKS = {"xswitch", "xcore", "xpass", "xdivider", "xlatch"}
CELL_FILES = ["ldo_bias.sp", "ldo_switch.sp", "ldo_core.sp", "ldo_pass.sp", "ldo_divider.sp", "ldo_latch.sp"]

DECK = """loop bench circuit at its dc solution, logic from ideal vin-level sources
{header}{includes}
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

{circuit}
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
{prints}
end
.endc
.end
"""

# released state at mid-scale: en, run, ready and t5 high
HIGH = {"en", "run", "ready", "t5"}
LINES = ["en", "run", "cal", "eq", "strobe", "half", "preset", "ready", "t5", "t4", "t3", "t2", "t1", "t0"]

PARAMETERS = "ids gm gmb gds cdd cdg cds cdb cgd cgg cgs cgb csd csg css csb cgsol cgdol cjs cjd vds vdss"


def leaves():
    """Leaf devices of the loop deck's circuit with the loop closed, for the nine equations."""
    closed = CIRCUIT.replace("vout_loop", "vout").replace("fb_loop", "fb")
    text = "\n".join((spice.ROOT / "cells" / name).read_text() for name in CELL_FILES)
    cells = spice.read_subcircuits(f"{text}\n.subckt loop_deck vin\n{closed}\n.ends\n")
    found = spice.flatten(cells, "loop_deck", BLOCKS)
    found += [element for element in cells["loop_deck"][1] if element[2] == "cparasitic"]
    return found


def bias_currents(folder):
    deck = BIAS_DECK.format(header=HEADER.format(models=spice.models_folder()), cells=spice.ROOT / "cells")
    values, voltages = parse_log(spice.run(folder, "bias", deck), ["bias"])["bias"][:2]
    if voltages.get("bok_v", 0) < 1.7:
        raise ModelError("the bias block alone did not reach its working state")
    return {line: spice.lookup(values, device)["ids"] for line, device in SINKS.items()}


def write_deck(folder, currents, devices):
    logic = []
    for k, line in enumerate(LINES):
        high = line in HIGH
        logic.append(f"rl{2 * k} {line}_v {'vh' if high else '0'} 1k")
        logic.append(f"rl{2 * k + 1} {line}_vb {'0' if high else 'vh'} 1k")

    kinds = {name: kind for name, kind, *_ in loop.DEVICES}
    kinds.update({name: "p" for name in loop.STEERING})
    kinds.update(loop.MIRRORS)
    shows = [f"  show {loop.mos_name(name, kind)} : {PARAMETERS}" for name, kind in kinds.items()]
    shows.append("  show " + " ".join(f"c.{name}.c1" for name, *_ in loop.CAPACITORS) + " : capacitance")
    shows.append("  show " + " ".join(f"n.{name}.nr1" for name in loop.RESISTORS) + " : r_ac a1 p1")
    prints = "\n".join("  " + line for line in spice.device_prints(devices, top=None).splitlines())

    includes = "\n".join(f".include {spice.ROOT / 'cells' / name}" for name in CELL_FILES)
    deck = DECK.format(header=HEADER.format(models=spice.models_folder()), includes=includes, logic="\n".join(logic), circuit=CIRCUIT,
                       loads=" ".join(LOADS), shows="\n".join(shows), prints=prints,
                       **{k: f"{v:.6g}" for k, v in currents.items()})
    (folder / "op.sp").write_text(deck)


def parse_log(text, expected=LOADS):
    """Operating points by load: (shown device values, node voltages, printed values)."""
    points = {}
    for chunk in re.split(r"^load ", text, flags=re.M)[1:]:
        points[chunk.split()[0]] = (*spice.shown(chunk), spice.printed(chunk))
    if sorted(points) != sorted(expected):
        raise ModelError(f"operating points found for {sorted(points)}, expected {expected}")
    return points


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


def sensitivity(points):
    print("margins without the feedforward sink's transconductance (0 pF):")
    for load in LOADS:
        values = loop.changed(points[load][0], [(loop.mos_name("xpass.xmf1", "n"), "gm")], 0.0)
        network = loop.full_network(values, 0.0)
        for name, branch, driver, side, _ in loop.BREAKS:
            pm, where = loop.margin(loop.tian(network, branch, driver, side))
            print(f"  {name}_{load}_0p: {pm:.1f} deg at {where / 1e6:.3f} MHz")

    print("roots (MHz) at 1 mA and 0 pF that move by more than 3% when an element is raised by 20%:")
    values = points["1m"][0]
    for name, branch, driver, side, replica in loop.BREAKS:
        base = [loop.pick(r) for r in loop.roots(loop.full_network(values, 0.0), branch, side, driver, replica)[:2]]
        for label, entries in loop.SENSITIVITY.items():
            network = loop.full_network(loop.changed(values, entries, 1.2), 0.0)
            moved = [loop.pick(r) for r in loop.roots(network, branch, side, driver, replica)[:2]]
            words = []
            for kind, before, after in (("pole", base[0], moved[0]), ("zero", base[1], moved[1])):
                for root in before:
                    nearest = min(after, key=lambda other: abs(other - root))
                    if abs(abs(nearest) / abs(root) - 1) > 0.03:
                        words.append(f"{kind} {abs(root) / 1e6:.3g} {abs(nearest) / abs(root) - 1:+.0%}")
            if words:
                print(f"  {name}, {label}: " + ", ".join(words))


def print_table(rows, benches):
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


def add_arguments(parser):
    parser.add_argument("--out", required=True, help="folder for the hand decks and their logs")
    parser.add_argument("--bench", action="append", default=[], metavar="NAME=FOLDER",
                        help="a loop run's folder, whose case lines go beside the model's (repeatable)")
    parser.add_argument("--reuse", action="store_true", help="read the log already in --out")
    parser.add_argument("--sensitivity", action="store_true", help="also print which roots each element moves")


def report(args):
    folder = pathlib.Path(args.out)
    devices = leaves()
    if args.reuse:
        if not (folder / "op.log").is_file():
            raise ModelError(f"{folder / 'op.log'}: no such file to reuse")
        text = (folder / "op.log").read_text()
    else:
        spice.write_init(folder)
        currents = bias_currents(folder)
        print("bias sinks: " + ", ".join(f"{line} {value * 1e6:.4f} uA" for line, value in currents.items()))
        write_deck(folder, currents, devices)
        text = spice.run(folder, "op", apart=True)
    points = parse_log(text)
    benches = []
    for entry in args.bench:
        name, _, path = entry.partition("=")
        if not name or not path:
            raise ModelError(f"--bench {entry}: expected NAME=FOLDER")
        benches.append((name, read_bench(path)))

    rows = []
    worst_nine = None
    for load in LOADS:
        values, voltages, printed = points[load]

        # the state meant: output in regulation and the boost gate settled onto its reference
        if abs(voltages["vout"] - 1.2) > 0.01 or abs(voltages["xcore.gfv"] - voltages["xcore.vbn1"]) > 0.03:
            raise ModelError(f"{load}A: vout {voltages['vout']:.4f} V, gfv {voltages['xcore.gfv']:.3f} V against "
                             f"vbn1 {voltages['xcore.vbn1']:.3f} V is not the regulating state")
        print(f"{load}A: vout {voltages['vout']:.4f} V, o1 {voltages['da']:.3f} V, pg {voltages['pg']:.3f} V, "
              f"gfv {voltages['xcore.gfv']:.3f} V (vbn1 {voltages['xcore.vbn1']:.3f} V)")
        parameters = loop.loop_parameters(spice.OperatingPoint(devices, printed, top=None))

        for cload in CAPACITANCES:
            a = loop.approximations(values, cload)
            label = f"{load}_{cload * 1e12:.0f}p"
            print(f"  {label} estimates (MHz): outer crossover {a['ugf_outer'] / 1e6:.3f}, inner crossover "
                  f"{a['inner_ugf'] / 1e6:.3f}, Ca zero {a['z_ca'] / 1e6:.2f}, enhancer zero {a['enhancer_zero'] / 1e6:.3f}, "
                  f"feedforward zero {a['feedforward_zero'] / 1e6:.3g}, "
                  f"boost corner {a['boost_corner'] / 1e6:.3f}, output pole {a['output_pole'] / 1e6:.2f}, "
                  f"mirror pole {a['mirror_pole'] / 1e6:.1f}, z_f {a['z_f'] / 1e6:.1f}, p_f {a['p_f'] / 1e6:.1f}, "
                  f"d2 pole {a['d2_pole'] / 1e6:.0f}, rhp zero {a['rhp_zero'] / 1e6:.0f}")
            print(f"  {label} values: Gm {a['gm_input'] * 1e6:.1f} uS, gm_p {a['gm_p'] * 1e3:.2f} mS, "
                  f"gm_f1 {a['gm_f1'] * 1e6:.0f} uS, G2h {a['g2h'] * 1e6:.1f} uS, C_o1 {a['c_o1'] * 1e12:.2f} pF")

            network = loop.full_network(values, cload)
            nine = loop.equations(dict(parameters, C_o=parameters["C_o"] + cload), broken=True)
            fb_crossover = None
            for name, branch, driver, side, replica in loop.BREAKS:
                gain = loop.tian(network, branch, driver, side)
                pm, where = loop.margin(gain)
                fb_crossover = fb_crossover or where
                poles, zeros, transfer = loop.roots(network, branch, side, driver, replica)
                copy_pm, copy_where = loop.margin(np.array([transfer(f) for f in loop.FREQUENCY]))
                crossings = loop.count_crossings(gain)
                print(f"  {name}_{label}: phase margin {pm:.1f} deg at {where / 1e6:.3f} MHz, {crossings} unity crossing(s); "
                      f"with the load copy {copy_pm:.1f} deg at {copy_where / 1e6:.3f} MHz")
                if name == "out":
                    at = np.abs(gain[np.argmin(np.abs(np.log(loop.FREQUENCY / fb_crossover)))])
                    print(f"    |T| {at:.2f} at the fb crossover")
                print(f"    poles (MHz) {loop.describe(loop.pick(poles))}")
                print(f"    zeros (MHz) {loop.describe(loop.pick(zeros))}")
                nine_gain = loop.tian(nine, branch, driver, side)
                nine_pm, nine_where = loop.margin(nine_gain)
                print(f"    nine equations: phase margin {nine_pm:.1f} deg at {nine_where / 1e6:.3f} MHz, "
                      f"{loop.count_crossings(nine_gain)} unity crossing(s)")
                worst_nine = nine_pm if worst_nine is None else min(worst_nine, nine_pm)
                rows.append(((name, load, f"{cload * 1e12:.0f}p"), pm, where))
    print(f"worst model margin {min(r[1] for r in rows):.1f} deg")
    print(f"worst margin of the nine equations {worst_nine:.1f} deg")
    if args.sensitivity:
        sensitivity(points)
    print_table(rows, benches)
