import importlib
import math
import pathlib
import sys

import numpy as np
import pytest

MODEL = pathlib.Path(__file__).resolve().parent.parent / "model"

# the model's scripts import each other from their own folder, as when run from a bench
sys.path.insert(0, str(MODEL))


@pytest.fixture(scope="module")
def model():
    return importlib.import_module("ldo_model")


@pytest.fixture(scope="module")
def loop():
    return importlib.import_module("loop")


@pytest.fixture(scope="module")
def spice():
    return importlib.import_module("spice")


@pytest.fixture(scope="module")
def report():
    return importlib.import_module("loop_report")


# a loop near the sizes of the design at 1 mA
LOOP = dict(Gm=61e-6, Gcg=103e-6, gds_cg=1e-7, gds_na=1e-7, g1=2e-8, gfs=5.1e-3, Cm=1e-12, Ca=9e-12, Cm2=9e-12,
            Cs=6e-12, CF1=0.1e-12, C_o1=2.5e-12, C_cg=0.5e-12, C_fv=0.2e-12, C_d2=0.2e-12, C_gf=4.1e-12,
            C_pg=3e-12, C_s=0.1e-12, C_o=1e-12, C_fb=0.1e-12, Rfv=2.4e6, gm12=2e-5, gm13=4e-5, gm10=2e-5,
            gmfv=1e-5, gd2=1e-7, gpg=1e-7, Gs=2e-5, gsb=1e-8, ks=1.0, gmp=1.5e-2, gmf1=5.4e-4, go=1e-4,
            RF1=120e3, RF2=60e3)

KIT_MOS = """* mismatch
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
"""

KIT_RESISTORS = """.subckt rppd 1 2 bn
.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]
.ends rppd
"""


def ideal_weights(unit):
    return np.array([unit * (1 << bit) for bit in range(6)] + [unit / 2, unit / 2])


# known answers

def test_pelgrom_falls_with_the_root_of_the_area(model):
    assert model.pelgrom(4.5e-3, 10, 2) == pytest.approx(1.006e-3, rel=1e-3)
    assert model.pelgrom(4.5e-3, 10, 2, count=4) == pytest.approx(0.503e-3, rel=1e-3)


def test_rppd_sigma_adds_sheet_width_and_length_terms(model):
    terms = {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}
    expected = math.sqrt(0.015 ** 2 / (1.5 * 173) + (0.01 / 1.5) ** 2 / 173 + (0.01 / 173) ** 2 / 1.5)
    assert model.rppd_sigma(terms, 1.5, 173) == pytest.approx(expected, rel=1e-9)
    assert model.rppd_sigma(terms, 1.5, 173) == pytest.approx(1.06e-3, rel=0.01)


def test_integral_of_white_and_flicker_densities(model):
    frequency = np.logspace(1, 5, 81)
    assert model.integrate(frequency, np.full(81, 2.0)) == pytest.approx(2.0 * (1e5 - 10), rel=1e-9)
    assert model.integrate(frequency, 3.0 / frequency) == pytest.approx(3.0 * math.log(1e4), rel=1e-9)


def test_dac_current_is_offset_binary_with_the_half_step(model):
    weights = ideal_weights(1.0)
    assert model.dac_current(weights, 0, False) == pytest.approx(-63)
    assert model.dac_current(weights, 63, False) == pytest.approx(63)
    assert model.dac_current(weights, 32, False) == pytest.approx(1)
    assert model.dac_current(weights, 31, True) == pytest.approx(0)


@pytest.mark.parametrize("code", [0, 5, 31, 32, 47, 63])
def test_search_finds_the_code_that_cancels_the_offset(model, code):
    # an offset that the released state cancels exactly at this code, moved by a quarter step
    unit = 1.0
    offset = -(2 * code - 62) * unit - 0.5 * unit
    found, residue = model.residue_volts(np.array([offset]), 2 * unit)
    assert found[0] == code
    assert residue[0] == pytest.approx(-0.5 * unit)


def test_search_residue_within_half_a_step_over_the_span(model):
    lsb = 0.6e-3
    offsets = np.arange(-31, 31, 0.1) * lsb
    codes, residues = model.residue_volts(offsets, lsb)
    assert np.all(np.abs(residues) <= 0.5 * lsb + 1e-12)
    # a larger current into A needs a lower code
    assert np.all(np.diff(codes) <= 0)
    assert codes[0] == 62 and codes[-1] == 0


def test_latch_offset_moves_the_decision(model):
    lsb = 0.6e-3
    offset = np.array([0.25 * lsb])
    plain, _ = model.residue_volts(offset, lsb)
    later, _ = model.residue_volts(offset, lsb, latch_volts=0.8 * lsb)
    earlier, _ = model.residue_volts(offset, lsb, latch_volts=-0.8 * lsb)
    assert plain[0] == 31
    assert later[0] == 32
    assert earlier[0] == 30


def test_search_follows_the_order_of_the_logic(model):
    seen = []

    def current(code):
        seen.append(int(code[0]))
        return code - 20.5

    code = model.search(current, np.zeros(1))
    assert seen == [32, 16, 24, 20, 22, 21]
    assert code[0] == 20


def test_loop_gains_at_low_frequency(loop):
    h = loop.transfers(LOOP, np.array([10.0, 1e5]))
    beta = LOOP["RF2"] / (LOOP["RF1"] + LOOP["RF2"])
    assert h["input"][0] == pytest.approx(-1 / beta, rel=1e-3)
    assert h["fb"][0] == pytest.approx(-LOOP["RF1"], rel=1e-3)
    assert h["o1"][0] == pytest.approx(-1 / (beta * LOOP["Gm"]), rel=1e-3)
    # second stage and pass device are held down by the loop
    assert abs(h["pg"][0]) < 1e-2 * abs(h["o1"][0])
    assert abs(h["vo"][0]) < 1e-2


def test_loop_is_stable_and_a_swapped_sign_is_not(loop):
    assert np.all(loop.poles(LOOP).real < 0)
    swapped = dict(LOOP, Gm=-LOOP["Gm"])
    assert np.any(loop.poles(swapped).real > 0)


def test_breaks_at_zero_volts_leave_the_loop_as_closed(loop):
    closed = loop.equations(LOOP)
    broken = loop.equations(LOOP, broken=True)
    s = 2j * np.pi * 1e5
    answers = []
    for network in (closed, broken):
        drive = np.zeros(network.size, dtype=complex)
        drive[network.index["pg"]] = 1.0
        answers.append(np.linalg.solve(network.g + s * network.c, drive)[network.index["vo"]])
    assert answers[1] == pytest.approx(answers[0], rel=1e-9)


def test_double_injection_of_a_one_stage_loop(loop):
    # a transconductor from b into a, broken between them: the driver a sees its own and b's load
    gm, ga, gb = 1e-3, 1e-5, 3e-5
    network = loop.Network(["a", "b", "j"])
    network.admittance("a", "0", g=ga)
    network.admittance("b", "0", g=gb)
    network.current("a", {"b": gm})
    network.open_break("j", "b", "a")
    gain = loop.tian(network, "j", "a", "b")
    assert gain == pytest.approx(np.full(len(loop.FREQUENCY), gm / (ga + gb)), rel=1e-9)


def test_margin_of_an_integrator_with_one_pole(loop):
    s = 2j * np.pi * loop.FREQUENCY
    pole = 2 * np.pi * 1e6
    crossover = 2 * np.pi * 0.5e6
    gain = crossover * math.hypot(1, crossover / pole) / (s * (1 + s / pole))
    margin, where = loop.margin(gain)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=0.3)
    assert where == pytest.approx(0.5e6, rel=0.01)
    assert loop.count_crossings(gain) == 1


def test_show_tables_read_with_cut_device_names(spice):
    text = """v(vout) = 1.199077e+00
     device n.xcore.xm1.nsg13_hv_
      model xcore.xm1:sg13g2_hv_p
        ids           5.03869e-06
         gm            6.0519e-05
"""
    values, voltages = spice.shown(text)
    assert voltages == {"vout": pytest.approx(1.199077)}
    assert spice.lookup(values, "n.xcore.xm1.nsg13_hv_pmos")["gm"] == pytest.approx(6.0519e-05)


def test_bench_case_lines_read_from_every_post_log(report, tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "post.log").write_text("* fb_1m_0p: phase margin 61.3 deg at 0.285 MHz\n"
                                              "* out_10m_100p: phase margin 55.2 deg at 0.586 MHz\n")
    cases = report.read_bench(tmp_path)
    assert cases == {("fb", "1m", "0p"): (61.3, 0.285), ("out", "10m", "100p"): (55.2, 0.586)}


def test_kit_mismatch_read_from_the_model_files(model, tmp_path):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(KIT_MOS)
    (tmp_path / "resistors_mod_mismatch.lib").write_text(KIT_RESISTORS)
    kit = model.kit_mismatch(tmp_path)
    assert kit["sg13_hv_pmos"] == {"delvto_mm": 0.0045, "factuo_mm": 0.004}
    assert kit["sg13_hv_nmos"]["delvto_mm"] == 0.007
    assert kit["rppd"] == {"smm_rsh": 1.5, "smm_w": 0.01, "smm_l": 0.01}


def test_device_groups_of_the_amplifier(model):
    assert model.core_group(["da", "inp", "xcore.tail"]) == "pair"
    assert model.core_group(["xcore.cg", "db", "0"]) == "mirror"
    assert model.core_group(["da", "xcore.vcg", "xcore.cg"]) == "mirror"
    assert model.core_group(["vin", "ibc", "xcore.s5"]) == "tail_dac"
    assert model.core_group(["pg", "xcore.vbn1", "0"]) == "second_stage"
    assert model.core_group(["xcore.tail", "xcore.tail", "xcore.tail"]) == "dummy"


def test_netlist_flattened_with_inner_nets_named(spice):
    cells = spice.read_subcircuits(""".subckt top a b
xu a n1 blk
.ends top
.subckt blk p q
xm1 q p q2 VSS sg13_hv_nmos w=1u
+ l=2u
c1 q2 VSS 10f
.ends blk
""")
    leaves = spice.flatten(cells, "top", {"xu"})
    assert leaves[0][:3] == ("xu.xm1", ["n1", "a", "xu.q2", "0"], "sg13_hv_nmos")
    assert leaves[0][3]["l"] == "2u"
    assert spice.spice_number(leaves[1][3]["value"]) == pytest.approx(10e-15)


def test_generator_listed_twice_adds_in_power(spice):
    text = "onoise_total_n.x.nsg13_hv_pmos_flicker = 3.0e-06\nonoise_total_n.x.nsg13_hv_pmos_flicker = 4.0e-06\n"
    assert spice.printed(text)["onoise_total_n.x.nsg13_hv_pmos_flicker"] == pytest.approx(5e-6)


# missing or garbled inputs

def test_unknown_device_group_fails(model):
    with pytest.raises(model.ModelError):
        model.core_group(["da", "nowhere", "elsewhere"])


def test_missing_kit_parameter_fails(model, tmp_path):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(KIT_MOS.replace("pmos_delvto_mm", "pmos_other"))
    (tmp_path / "resistors_mod_mismatch.lib").write_text(KIT_RESISTORS)
    with pytest.raises(model.ModelError, match="delvto_mm"):
        model.kit_mismatch(tmp_path)


def test_missing_kit_file_fails(model, tmp_path):
    with pytest.raises(model.ModelError, match="no such file"):
        model.kit_mismatch(tmp_path)


def test_garbled_rawfile_fails(spice, tmp_path):
    path = tmp_path / "o1.raw"
    path.write_text("Title: x\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1.0\n\tnan\n")
    with pytest.raises(spice.ModelError):
        spice.read_raw(path)
    with pytest.raises(spice.ModelError, match="no such file"):
        spice.read_raw(tmp_path / "none.raw")


def test_noise_without_generators_fails(model):
    with pytest.raises(model.ModelError):
        model.generators({"onoise_spectrum": np.ones(3)}, {"n.xcore.xm1.nsg13_hv_pmos": "pair"})


def test_bench_outside_signoff_fails(spice, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.ModelError, match="command bench"):
        spice.Bench()


def test_bad_spice_number_fails(spice):
    with pytest.raises(spice.ModelError):
        spice.spice_number("ten")


def test_device_missing_from_the_log_fails(spice):
    with pytest.raises(spice.ModelError, match="not in the ngspice log"):
        spice.lookup({"n.xcore.xm1.nsg13_hv_": {}}, "n.xcore.xm2.nsg13_hv_pmos")


def test_loop_gain_without_a_crossing_fails(loop):
    with pytest.raises(loop.ModelError, match="never crosses unity"):
        loop.margin(np.full(len(loop.FREQUENCY), 0.5 + 0j))


def test_log_without_every_load_fails(report):
    with pytest.raises(report.ModelError, match="operating points found"):
        report.parse_log("load 0.1m\nv(vout) = 1.2\nload 1m\nv(vout) = 1.2\n")


def test_bench_without_case_lines_fails(report, tmp_path):
    (tmp_path / "post.log").write_text("* no margin here\n")
    with pytest.raises(report.ModelError, match="no post.log with case lines"):
        report.read_bench(tmp_path)


def test_table_without_a_bench_case_fails(report):
    rows = [(("fb", "1m", "0p"), 61.9, 0.29e6)]
    with pytest.raises(report.ModelError, match="no case fb_1m_0p"):
        report.print_table(rows, [("Schematic", {("out", "1m", "0p"): (58.1, 0.592)})])


def test_same_draw_reads_the_sweep_devices_in_the_sample(model):
    sample = {"@n.a[delvto]": 1e-3, "@n.b[delvto]": -2e-3, "@n.c[delvto]": 5e-4, "@n.a[gm]": 1e-5}
    assert model.same_draw(sample, {"@n.a[delvto]": 1e-3, "@n.b[delvto]": -2e-3})
    assert not model.same_draw(sample, {"@n.a[delvto]": 1.5e-3})
    assert not model.same_draw(sample, {"@n.d[delvto]": 1e-3})
    assert not model.same_draw(sample, {"@n.a[gm]": 1e-5})
