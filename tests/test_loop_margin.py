import math
import pathlib

import numpy as np
import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
GRID = 10 * 10 ** (np.arange(141) / 20)
MARGIN_TOLERANCE = 0.5
CROSSING_TOLERANCE = 0.02


def response(frequency, gain, zeros=(), poles=()):
    s = 1j * np.asarray(frequency, dtype=float)
    value = gain * np.ones_like(s)
    for zero in zeros:
        value = value * (1 + s / zero)
    for pole in poles:
        value = value / (1 + s / pole)
    return value


def phase_margin(where, zeros=(), poles=()):
    lead = sum(math.degrees(math.atan(where / zero)) for zero in zeros)
    lag = sum(math.degrees(math.atan(where / pole)) for pole in poles)
    return 180 + lead - lag


def two_pole_crossing(gain, first, second):
    # |T|^2 = 1 is a quadratic in f^2
    total = first**2 + second**2
    square = (-total + math.sqrt(total**2 + 4 * first**2 * second**2 * (gain**2 - 1))) / 2
    where = math.sqrt(square)
    return phase_margin(where, poles=(first, second)), where


def exact_crossings(gain, zeros=(), poles=()):
    def level(frequency):
        return np.log(np.abs(response(frequency, gain, zeros, poles)))

    scan = np.logspace(0, 9, 9001)
    sign = np.sign(level(scan))
    found = []
    for k in np.nonzero(sign[:-1] != sign[1:])[0]:
        low, high = scan[k], scan[k + 1]
        for _ in range(80):
            middle = math.sqrt(low * high)
            if np.sign(level(middle)) == sign[k]:
                low = middle
            else:
                high = middle
        where = math.sqrt(low * high)
        found.append((phase_margin(where, zeros, poles), where))
    return found


def injection_runs(loop, frequency):
    # The driver is an ideal source -A*v(loop) behind Zo and the loop side is a load Zi,
    # so T = A*Zi/(Zo+Zi). Series run: v(loop) - v(driver) = 1 V. Shunt run: 1 A into the
    # driver node, and the source's branch current runs from the loop side back to it.
    s = 1j * frequency
    driver_impedance = 2e3 * (1 + s / 5e5)
    load_impedance = 5e3 / (1 + s / 2e5)
    share = (driver_impedance + load_impedance) * (1 + loop)
    v_loop = load_impedance / share
    return v_loop - 1, v_loop, -driver_impedance / share


def write_table(path, names, frequency, signals):
    columns, header = [frequency], ["frequency"]
    for name, signal in zip(names, signals):
        columns += [signal.real, signal.imag]
        header += [name, name]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e",
               header=" ".join(f"{name:<15}" for name in header), comments=" ")


def write_case(folder, case, loop, frequency=GRID, divider=None):
    v_driver, v_loop, i_branch = injection_runs(loop, frequency)
    if divider is None:
        write_table(folder / f"v_{case}.txt", ["v(fb)", "v(fb_loop)"], frequency, [v_driver, v_loop])
    else:
        write_table(folder / f"v_{case}.txt", ["v(vout)", "v(vout_loop)", "v(fb)"], frequency,
                    [v_driver, v_loop, v_loop * divider])
    write_table(folder / f"i_{case}.txt", ["vfb#branch"], frequency, [i_branch])


def assert_matches(measured, expected):
    (margin, where), (expected_margin, expected_where) = measured, expected
    assert margin == pytest.approx(expected_margin, abs=MARGIN_TOLERANCE)
    assert where == pytest.approx(expected_where, rel=CROSSING_TOLERANCE)


def measure_case(loop_margin, folder, case):
    best, _, _ = loop_margin.case_margin(folder / f"v_{case}.txt", folder / f"i_{case}.txt")
    return best


# known answers

@pytest.mark.parametrize("gain", [1e3, 2e3, 4e3])
def test_two_pole_margin_and_crossing_match_closed_form(loop_margin, tmp_path, gain):
    write_case(tmp_path, "fb", response(GRID, gain, poles=(1e3, 1e6)))
    assert_matches(measure_case(loop_margin, tmp_path, "fb"), two_pole_crossing(gain, 1e3, 1e6))


@pytest.mark.parametrize("zeros, poles, gain", [
    ((), (1e3, 1e6, 3.2e6), 500),
    ((5e3, 8e3), (100, 1e3, 2e3, 3e6), 300),
    ((2e6,), (10, 1e5, 1e6), 2e4),
])
def test_margin_and_crossing_match_exact_loop(loop_margin, tmp_path, zeros, poles, gain):
    write_case(tmp_path, "fb", response(GRID, gain, zeros, poles))
    (expected,) = exact_crossings(gain, zeros, poles)
    assert_matches(measure_case(loop_margin, tmp_path, "fb"), expected)


def test_script_prints_margin_and_crossing(run_script, read_figures, tmp_path):
    write_case(tmp_path, "fb", response(GRID, 500, poles=(1e3, 1e6, 3.2e6)))
    result = run_script("loop_margin", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    (expected,) = exact_crossings(500, poles=(1e3, 1e6, 3.2e6))
    assert_matches((figures["pm_deg"], figures["pm_ugf_mhz"] * 1e6), expected)


def test_ngspice_tables_give_margin_of_their_circuit(run_script, read_figures):
    # component values of the deck beside the tables
    first = 1 / (2 * math.pi * 1e3 * 159.155e-9)
    second = 1 / (2 * math.pi * 1e3 * 159.155e-12)
    load = 1 / (2 * math.pi * 5e3 * 10e-12)
    (expected,) = exact_crossings(1000 * 0.5, poles=(first, second, load))
    result = run_script("loop_margin", CASES / "three_pole_loop")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert_matches((figures["pm_deg"], figures["pm_ugf_mhz"] * 1e6), expected)


# worst of several crossings and cases

CONDITIONAL = {
    "worst_first": (1e3, (30e3, 40e3, 50e3), (100, 1e3, 2e6, 3e6, 5e6)),
    "worst_last": (1e3, (10e3, 20e3, 30e3), (100, 1e3, 3e5, 5e5, 1e6)),
}


@pytest.mark.parametrize("name", sorted(CONDITIONAL))
def test_worst_of_three_unity_crossings_is_reported(loop_margin, tmp_path, name):
    gain, zeros, poles = CONDITIONAL[name]
    write_case(tmp_path, "fb", response(GRID, gain, zeros, poles))
    found = sorted(exact_crossings(gain, zeros, poles))
    assert len(found) == 3
    assert found[1][0] - found[0][0] > 5
    assert_matches(measure_case(loop_margin, tmp_path, "fb"), found[0])


@pytest.mark.parametrize("worse, better", [("fb_a", "fb_b"), ("fb_b", "fb_a")])
def test_worst_case_is_picked_whichever_name_sorts_first(run_script, read_figures, tmp_path, worse, better):
    write_case(tmp_path, worse, response(GRID, 4e3, poles=(1e3, 1e6)))
    write_case(tmp_path, better, response(GRID, 1e3, poles=(1e3, 1e6)))
    result = run_script("loop_margin", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    expected = two_pole_crossing(4e3, 1e3, 1e6)
    assert expected[0] < two_pole_crossing(1e3, 1e3, 1e6)[0] - 5
    assert_matches((figures["pm_deg"], figures["pm_ugf_mhz"] * 1e6), expected)


# divider phase

def test_divider_phase_is_least_phase_between_1_and_5_mhz(run_script, read_figures, tmp_path):
    loop = response(GRID, 500, poles=(1e3, 1e6, 3.2e6))
    write_case(tmp_path, "fb", loop)
    write_case(tmp_path, "out_1m", loop, divider=response(GRID, 1 / 3, poles=(20e6,)))
    result = run_script("loop_margin", tmp_path, "--divider")
    assert result.returncode == 0, result.stderr
    # the lag grows with frequency, so the least phase sits on the last grid point below 5 MHz
    highest = GRID[GRID <= 5e6][-1]
    expected = -math.degrees(math.atan(highest / 20e6))
    assert read_figures(result.stdout)["divider_phase_deg"] == pytest.approx(expected, abs=0.01)


def test_divider_phase_without_output_break_is_an_error(loop_margin, run_script, tmp_path):
    write_case(tmp_path, "fb", response(GRID, 500, poles=(1e3, 1e6, 3.2e6)))
    result = run_script("loop_margin", tmp_path, "--divider")
    assert result.returncode == 1
    assert "no case broken at the output" in result.stderr


# ratio of the divider's pole to its zero

def divider_case(folder, case, zero, pole):
    loop = response(GRID, 500, poles=(1e3, 1e6, 3.2e6))
    write_case(folder, case, loop, divider=response(GRID, 1 / 3, zeros=(zero,), poles=(pole,)))


@pytest.mark.parametrize("zero, pole", [(13.3e6, 8.6e6), (13.3e6, 39.8e6), (2e6, 50e6)])
def test_divider_zero_pole_and_ratio_match_their_response(run_script, read_figures, tmp_path, zero, pole):
    divider_case(tmp_path, "out_1m", zero, pole)
    result = run_script("loop_margin", tmp_path, "--divider")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["divider_zero_mhz"] == pytest.approx(zero / 1e6, rel=0.01)
    assert figures["divider_pole_mhz"] == pytest.approx(pole / 1e6, rel=0.01)
    assert figures["divider_ratio"] == pytest.approx(pole / zero, rel=0.01)


def test_divider_fit_of_a_loaded_rc_divider(loop_margin, tmp_path):
    # rf1 = 120 kohm with 0.1 pF across it, rf2 = 60 kohm with 0.36 pF at the tap
    rf1, rf2, cf1, cfb = 120e3, 60e3, 0.1e-12, 0.36e-12
    s = 2j * np.pi * GRID
    tap = (1 / rf1 + s * cf1) / (1 / rf1 + 1 / rf2 + s * (cf1 + cfb))
    write_case(tmp_path, "out_1m", response(GRID, 500, poles=(1e3, 1e6)), divider=tap)
    zero, pole = loop_margin.divider_fit(tmp_path / "v_out_1m.txt")
    assert zero == pytest.approx(1 / (2 * math.pi * rf1 * cf1), rel=0.01)
    assert pole / zero == pytest.approx(3 * cf1 / (cf1 + cfb), rel=0.01)


@pytest.mark.parametrize("lower, higher", [("out_a", "out_b"), ("out_b", "out_a")])
def test_least_divider_ratio_is_picked_whichever_name_sorts_first(run_script, read_figures, tmp_path, lower, higher):
    divider_case(tmp_path, lower, 15e6, 9e6)
    divider_case(tmp_path, higher, 13e6, 26e6)
    result = run_script("loop_margin", tmp_path, "--divider")
    assert result.returncode == 0, result.stderr
    figures = read_figures(result.stdout)
    assert figures["divider_ratio"] == pytest.approx(0.6, rel=0.01)
    assert figures["divider_zero_mhz"] == pytest.approx(15, rel=0.01)


def test_flat_divider_is_an_error(run_script, tmp_path):
    write_case(tmp_path, "out_1m", response(GRID, 500, poles=(1e3, 1e6, 3.2e6)),
               divider=response(GRID, 1 / 3))
    result = run_script("loop_margin", tmp_path, "--divider")
    assert result.returncode == 1
    assert "does not fit one zero and one pole" in result.stderr
    assert "divider_ratio" not in result.stdout


def test_divider_fit_needs_points_in_its_band(loop_margin, tmp_path):
    low = GRID[GRID <= 1e4]
    loop = response(low, 500, poles=(1e3, 1e6))
    write_case(tmp_path, "out_1m", loop, frequency=low, divider=response(low, 1 / 3, zeros=(13e6,), poles=(9e6,)))
    with pytest.raises(loop_margin.MeasureError, match="fewer than 4 points"):
        loop_margin.divider_fit(tmp_path / "v_out_1m.txt")


# rejected inputs

def positive_feedback(folder):
    write_case(folder, "fb", -response(GRID, 1e3, poles=(1e3, 1e6)))


def missing_current_run(folder):
    write_case(folder, "fb", response(GRID, 1e3, poles=(1e3, 1e6)))
    (folder / "i_fb.txt").unlink()


def text_in_number_column(folder):
    write_case(folder, "fb", response(GRID, 1e3, poles=(1e3, 1e6)))
    path = folder / "v_fb.txt"
    lines = path.read_text().splitlines()
    fields = lines[40].split()
    fields[3] = "overflow"
    lines[40] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def too_few_columns(folder):
    v_driver, _, i_branch = injection_runs(response(GRID, 1e3, poles=(1e3, 1e6)), GRID)
    write_table(folder / "v_fb.txt", ["v(fb)"], GRID, [v_driver])
    write_table(folder / "i_fb.txt", ["vfb#branch"], GRID, [i_branch])


def mismatched_grids(folder):
    write_case(folder, "fb", response(GRID, 1e3, poles=(1e3, 1e6)))
    shifted = GRID * 10 ** (1 / 40)
    _, _, i_branch = injection_runs(response(shifted, 1e3, poles=(1e3, 1e6)), shifted)
    write_table(folder / "i_fb.txt", ["vfb#branch"], shifted, [i_branch])


def never_crosses_unity(folder):
    write_case(folder, "fb", response(GRID, 0.8, poles=(1e3, 1e6)))


FAULTS = {
    "positive_feedback": (positive_feedback, "not positive at the lowest frequency"),
    "missing_current_run": (missing_current_run, "no such file"),
    "text_in_number_column": (text_in_number_column, "not a table of numbers"),
    "too_few_columns": (too_few_columns, "expected at least 3 rows of 5 columns"),
    "mismatched_grids": (mismatched_grids, "not on the same frequencies"),
    "never_crosses_unity": (never_crosses_unity, "never crosses unity"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_script_rejects_bad_input_with_status_1(rejected, tmp_path, fault):
    build, message = FAULTS[fault]
    build(tmp_path)
    rejected("loop_margin", message, "pm_deg", tmp_path)


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_functions_raise_measure_error_on_bad_input(loop_margin, tmp_path, fault):
    build, message = FAULTS[fault]
    build(tmp_path)
    with pytest.raises(loop_margin.MeasureError, match=message):
        loop_margin.main([str(tmp_path)])
