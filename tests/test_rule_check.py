import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "rule_check.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (67, 0), (134, 0)


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, (x0, y0, x1, y1) in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def check(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    worst = {name: float(value) for name, value in re.findall(r"^(\S+): worst ([\d.]+) um", result.stdout, re.M)}
    return result, worst


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


# latch-up tie distance

def test_tie_within_reach(tmp_path):
    gds = draw(tmp_path / "near.gds", [(ACTIV, (0, 0, 2, 2))] + tie(17, 0))
    result, worst = check(gds)
    assert result.returncode == 0, result.stdout
    # the far corner (0, 2) of the n+ area lies 17 um across and 1 um up from the tie
    assert worst["LU.b"] == pytest.approx((17 ** 2 + 1) ** 0.5, rel=0.003)


def test_tie_out_of_reach(tmp_path):
    gds = draw(tmp_path / "far.gds", [(ACTIV, (0, 0, 2, 2))] + tie(26, 0))
    result, worst = check(gds)
    assert result.returncode == 1
    assert worst["LU.b"] == pytest.approx((26 ** 2 + 1) ** 0.5, rel=0.003)
    assert "LU.b" in result.stdout and "VIOLATED" in result.stdout


def test_n_plus_in_well_needs_no_tie(tmp_path):
    gds = draw(tmp_path / "well.gds", [(ACTIV, (0, 0, 2, 2)), (NWELL, (-1, -1, 3, 3))])
    result, _ = check(gds)
    assert result.returncode == 0
    assert "no N+ area outside a well" in result.stdout


def test_diagonal_distance_is_euclidean(tmp_path):
    # 16 um across and 16 um up: 22.6 um, over the limit, though each side alone is within it
    gds = draw(tmp_path / "diagonal.gds", [(ACTIV, (0, 0, 1, 1))] + tie(16, 16))
    result, worst = check(gds)
    assert result.returncode == 1
    assert worst["LU.b"] == pytest.approx(16 * 2 ** 0.5, rel=0.003)


# wide-line spacing

def pair(layer, width, space, run, narrow=0.2):
    return [(layer, (0, 0, width, run)), (layer, (width + space, 0, width + space + narrow, run))]


@pytest.mark.parametrize("rule, layer, width, space, run, fails", [
    ("M1.e", METAL1, 0.5, 0.25, 5, False),
    ("M1.e", METAL1, 0.5, 0.20, 5, True),
    ("M2.e", METAL2, 0.5, 0.25, 5, False),
    ("M2.e", METAL2, 0.5, 0.22, 5, True),
    ("M5.e", METAL5, 0.5, 0.25, 5, False),
    ("M5.e", METAL5, 0.5, 0.22, 5, True),
    ("M1.f", METAL1, 12, 0.65, 12, False),
    ("M1.f", METAL1, 12, 0.50, 12, True),
    ("M3.f", METAL3, 12, 0.65, 12, False),
    ("M3.f", METAL3, 12, 0.50, 12, True),
    ("TM2.bR", TOPMETAL2, 6, 5.5, 60, False),
    ("TM2.bR", TOPMETAL2, 6, 4.0, 60, True),
])
def test_wide_space(tmp_path, rule, layer, width, space, run, fails):
    narrow = 2.0 if layer == TOPMETAL2 else 0.2
    gds = draw(tmp_path / "pair.gds", pair(layer, width, space, run, narrow))
    result, worst = check(gds)
    assert worst[rule] == pytest.approx(space, abs=0.002)
    assert result.returncode == (1 if fails else 0), result.stdout


def test_short_run_is_not_judged(tmp_path):
    # 0.20 um beside a wide Metal1 line, but the lines face each other over only 0.8 um
    gds = draw(tmp_path / "short.gds", pair(METAL1, 0.5, 0.20, 0.8))
    result, _ = check(gds)
    assert result.returncode == 0
    assert "M1.e: no line beside" in result.stdout


def test_narrow_lines_are_not_judged(tmp_path):
    # two 0.3 um lines (not wider than 0.3) at 0.2 um
    gds = draw(tmp_path / "narrow.gds", pair(METAL1, 0.3, 0.20, 5, narrow=0.3))
    result, _ = check(gds)
    assert result.returncode == 0
    assert "M1.e: no Metal1 line wider than 0.3 um" in result.stdout


@pytest.mark.parametrize("first, second", [(0.22, 0.23), (0.23, 0.22)])
def test_worst_of_two_in_either_order(tmp_path, first, second):
    boxes = [(METAL2, (0, 0, 0.5, 5)), (METAL2, (0.5 + first, 0, 0.7 + first, 5)),
             (METAL2, (-second - 0.2, 0, -second, 5))]
    result, worst = check(draw(tmp_path / "two.gds", boxes))
    assert worst["M2.e"] == pytest.approx(0.22, abs=0.002)
    assert result.returncode == 1
    assert "2 below" in result.stdout


# inputs that cannot be judged

def test_missing_file_fails(tmp_path):
    result, _ = check(tmp_path / "absent.gds")
    assert result.returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file at all")
    result, _ = check(path)
    assert result.returncode == 2


def test_empty_cell_fails(tmp_path):
    result, _ = check(draw(tmp_path / "empty.gds", []))
    assert result.returncode == 2
