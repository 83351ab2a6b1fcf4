import pathlib
import subprocess
import sys

import pytest

MEASURE = pathlib.Path(__file__).resolve().parent.parent / "measure"
LOGIC = pathlib.Path(__file__).resolve().parent.parent / "cells" / "ldo_logic.sp"


def linear(null, step=1.8, offset=0.3, divider=0.7, codes=range(64)):
    """Output error of an ideal trim whose zero lies offset mV above the null code, with the
    divider's share of it."""
    return {code: ((code - null) * step - offset, divider) for code in codes}


def sweep_text(errors, gap=0.6):
    return "\n".join(f"sweep {code} {error:.6f} {gap} {divider:.6f}" for code, (error, divider) in errors.items()) + "\n"


# known answers

@pytest.mark.parametrize("null", [0, 17, 31, 63])
def test_null_code_is_the_least_error(sweep, null):
    assert sweep.null_code(linear(null)) == null


def test_figures_compare_found_and_null_codes(sweep):
    errors = linear(29)
    values = sweep.figures(31, errors[31][0] + 0.2, errors)
    assert values["null_code"] == 29
    assert values["code_error"] == 2
    assert values["trimmed_dc_error_mv"] == pytest.approx(abs(errors[31][0]))
    assert values["trimmed_error_mv"] == pytest.approx(abs(errors[31][0] + 0.2))
    assert values["trimmed_offset_mv"] == pytest.approx(errors[31][0] + 0.2)
    assert values["null_error_mv"] == pytest.approx(0.3)
    assert values["search_shift_mv"] == pytest.approx(0.2)
    assert values["divider_mv"] == pytest.approx(0.7)
    assert values["amplifier_mv"] == pytest.approx(errors[31][0] - 0.7)
    assert values["step_mv"] == pytest.approx(1.8)


def test_window_grows_until_the_amplifier_share_changes_sign(sweep):
    # a divider share of 5 mV puts the amplifier's zero three codes from the null
    errors = {code: ((30 - code) * 1.6 + 0.2, 5.0) for code in range(64)}
    swept = {}
    wanted = sweep.window(31, swept)
    for _ in range(20):
        swept.update({code: errors[code] for code in wanted})
        wanted = sweep.window(31, swept)
        if not wanted:
            break
    share = {code: error - divider for code, (error, divider) in swept.items()}
    assert sweep.crossing(share) is not None
    assert sweep.null_code(swept) == 30
    assert min(swept) == 27


def test_window_grows_until_the_null_has_swept_codes_on_both_sides(sweep):
    errors = linear(40)
    swept = {}
    wanted = sweep.window(30, swept)
    assert wanted == [28, 29, 30, 31, 32]
    for _ in range(20):
        swept.update({code: errors[code] for code in wanted})
        wanted = sweep.window(30, swept)
        if not wanted:
            break
    assert sweep.null_code(swept) == 40


def test_sweep_lines_are_read(sweep):
    errors = linear(12, codes=range(10, 15))
    read = sweep.parse_sweep("noise\n" + sweep_text(errors))
    assert read.keys() == errors.keys()
    for code, (error, divider) in errors.items():
        assert read[code] == pytest.approx((error, divider))


def test_search_line_is_read(sweep):
    assert sweep.parse_search("x\nsearch 37 -1.25 1\n") == (37, -1.25)


def test_same_draw_tells_equal_from_different(sweep):
    assert sweep.same_draw([-1180.67, 2659.25, -23534], [-1180.67, 2659.25, -23534])
    assert not sweep.same_draw([-1180.67, 2659.25, -23534], [98.5693, -1610.36, 21687.3])


def test_logic_copy_keeps_the_cells_and_drops_xspice(sweep):
    text = LOGIC.read_text()
    copy = sweep.logic_draw_copy(text)
    cells = [line.split()[0] for line in text.replace("\n+", " ").split("\n") if line.startswith("x")]
    kept = [line.split()[0] for line in copy.split("\n") if line.startswith("x")]
    assert kept == cells
    assert ".subckt ldo_logic_draw " in copy and ".ends ldo_logic_draw" in copy
    assert "d_cosim" not in copy and not any(line.startswith("a") for line in copy.split("\n"))
    assert "rdraw_arun arun VSS 10meg" in copy


# inputs that must fail

def test_null_on_the_edge_of_a_partial_sweep_fails(sweep):
    with pytest.raises(sweep.MeasureError, match="edge"):
        sweep.null_code(linear(40, codes=range(28, 33)))


def test_found_code_outside_the_sweep_fails(sweep):
    with pytest.raises(sweep.MeasureError, match="not swept"):
        sweep.figures(5, 0.0, linear(30, codes=range(28, 33)))


def test_a_point_where_the_pass_is_off_fails(sweep):
    with pytest.raises(sweep.MeasureError, match="not regulating"):
        sweep.parse_sweep(sweep_text(linear(3, codes=range(3)), gap=0.01))


def test_missing_lines_fail(sweep):
    with pytest.raises(sweep.MeasureError, match="no line 'sweep'"):
        sweep.parse_sweep("Error: no such vector\n")
    with pytest.raises(sweep.MeasureError, match="one line 'search'"):
        sweep.parse_search("")
    with pytest.raises(sweep.MeasureError, match="one line 'draw'"):
        sweep.parse_draw("draw 1 2\n")


def test_garbled_lines_fail(sweep):
    with pytest.raises(sweep.MeasureError, match="not a number"):
        sweep.parse_sweep("sweep 3 1.2e-x 0.5 0.1\n")
    with pytest.raises(sweep.MeasureError, match="READY"):
        sweep.parse_search("search 31 0.5 0\n")
    with pytest.raises(sweep.MeasureError, match="not a code"):
        sweep.parse_search("search 64 0.5 1\n")


def test_logic_without_its_subcircuit_fails(sweep):
    with pytest.raises(sweep.MeasureError, match="no subcircuit"):
        sweep.logic_draw_copy("* empty\n")


def test_script_outside_the_sign_off_tool_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(MEASURE / "null_sweep.py")], capture_output=True, text=True,
                          cwd=tmp_path, env=environment, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_DIR" in done.stderr


# search state

def test_crossing_interpolates_between_codes(sweep):
    assert sweep.crossing({30: -28.7, 31: -11.2, 32: 10.9, 33: 28.4}) == pytest.approx(31 + 11.2 / 22.1)
    assert sweep.crossing({30: 1.0, 31: 2.0}) is None


def test_search_threshold_and_regulation_null_are_compared(sweep):
    errors = linear(29, offset=0.0)
    held = {code: (code - 30.25) * 18.0 for code in range(27, 34)}
    values = sweep.figures(30, errors[30][0], errors, held)
    assert values["search_threshold"] == pytest.approx(30.25)
    assert values["latch_codes"] == 0
    # the amplifier's share is the error less the divider's 0.7 mV, so its zero lies 0.7/1.8 code above 29
    assert values["regulation_null"] == pytest.approx(29 + 0.7 / 1.8)
    assert values["search_regulation_codes"] == pytest.approx(29 + 0.7 / 1.8 - 30.25)


def test_cal_lines_are_read_and_checked(sweep):
    assert sweep.parse_cal("cal 31 -11.2 0.002\ncal 32 10.9 0.002\n") == {31: -11.2, 32: 10.9}
    with pytest.raises(sweep.MeasureError, match="below VIN"):
        sweep.parse_cal("cal 31 -11.2 0.6\n")
    with pytest.raises(sweep.MeasureError, match="no line 'cal'"):
        sweep.parse_cal("")
    with pytest.raises(sweep.MeasureError, match="not a number"):
        sweep.parse_cal("cal 31 nan? 0.002\n")


def test_search_current_without_a_zero_fails(sweep):
    errors = linear(29)
    with pytest.raises(sweep.MeasureError, match="no zero"):
        sweep.figures(30, 0.0, errors, {code: 5.0 + code for code in range(27, 34)})


def test_the_header_sets_the_corner_values_over_the_deck_defaults(sweep):
    names = sweep.header_names("* ss_cold\n.temp -20\n.param vdd=1.5\n.param dvdd=1.08\n")
    assert names == {"vdd", "dvdd"}
    body = "vin vin 0 {vdd}\n.param vdd=1.8 dvdd=1.2 iload=1m code=0\n.param ns_a=0\n"
    assert sweep.defer_to_header(body, names) == "vin vin 0 {vdd}\n.param iload=1m code=0\n.param ns_a=0\n"


def test_a_deck_default_line_of_header_names_alone_goes(sweep):
    assert sweep.defer_to_header(".param vdd=1.8 dvdd=1.2\nr1 a b 1k", {"vdd", "dvdd"}) == "r1 a b 1k"


def test_an_expression_beside_a_header_name_fails(sweep):
    with pytest.raises(sweep.MeasureError):
        sweep.defer_to_header(".param vdd=1.8 half={vdd / 2}", {"vdd"})
