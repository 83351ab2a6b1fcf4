import pathlib

import numpy as np
import pytest

MEASURE = pathlib.Path(__file__).resolve().parent.parent / "measure"
PERIOD = 1e-6
STEP = 10e-9
LEVEL = 1.8


def ramp_table(offset, hysteresis, cycles=100, span=0.025, inverted=False):
    """A comparator that decides da > db + offset, with the threshold moved by half the
    hysteresis against the direction of the ramp."""
    time = np.arange(0, (2 * cycles + 2) * PERIOD, STEP)
    turn = (cycles + 1) * PERIOD
    difference = np.where(time < turn, -span + 2 * span * time / turn, span - 2 * span * (time - turn) / turn)
    phase = np.mod(time, PERIOD)
    strobe = np.where((phase >= 0.5 * PERIOD) & (time > 0.6 * PERIOD), LEVEL, 0.0)
    decision = np.zeros_like(time)
    state = 0.0
    for k in range(1, len(time)):
        if strobe[k] > 0 and strobe[k - 1] == 0:
            rising = time[k] < turn
            threshold = offset + (hysteresis / 2 if rising else -hysteresis / 2)
            state = LEVEL if (difference[k] > threshold) != inverted else 0.0
        decision[k] = state
    db = np.full_like(time, 0.66)
    return np.column_stack([time, db + difference, db, decision, strobe])


def write(path, table, names=("time", "v(da)", "v(db)", "v(dec)", "v(strobe)")):
    np.savetxt(path, table, fmt="% .10e", header=" ".join(f"{name:<17}" for name in names), comments=" ")
    return path


def measure(latch, path):
    return latch.offset(*latch.decisions(*latch.read_table(path)))


# known answers

@pytest.mark.parametrize("offset", [-0.0123, 0.0, 0.0041])
def test_offset_is_found_within_one_step(latch, tmp_path, offset):
    middle, hysteresis = measure(latch, write(tmp_path / "ramp.txt", ramp_table(offset, 0.0)))
    assert middle == pytest.approx(offset, abs=0.5e-3)
    assert abs(hysteresis) < 0.6e-3


def test_hysteresis_is_the_gap_between_the_two_directions(latch, tmp_path):
    middle, hysteresis = measure(latch, write(tmp_path / "ramp.txt", ramp_table(0.002, 0.003)))
    assert middle == pytest.approx(0.002, abs=0.5e-3)
    assert hysteresis == pytest.approx(0.003, abs=0.6e-3)


def test_inverted_decision_gives_the_same_offset(latch, tmp_path):
    middle, _ = measure(latch, write(tmp_path / "ramp.txt", ramp_table(-0.006, 0.0, inverted=True)))
    assert middle == pytest.approx(-0.006, abs=0.5e-3)


def test_script_prints_the_figures(latch, tmp_path, capsys):
    latch.main([str(write(tmp_path / "ramp.txt", ramp_table(0.003, 0.0)))])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["offset_mv"]) == pytest.approx(3.0, abs=0.5)
    assert float(printed["offset_abs_mv"]) == pytest.approx(3.0, abs=0.5)
    assert float(printed["resolution_mv"]) == pytest.approx(0.5, abs=0.05)


# inputs that must fail

def test_missing_file_fails(latch, tmp_path):
    with pytest.raises(latch.MeasureError, match="no such file"):
        latch.read_table(tmp_path / "absent.txt")


def test_wrong_columns_fail(latch, tmp_path):
    path = write(tmp_path / "ramp.txt", ramp_table(0.0, 0.0), names=("time", "v(vout)", "v(db)", "v(dec)", "v(strobe)"))
    with pytest.raises(latch.MeasureError, match="first line"):
        latch.read_table(path)


def test_garbled_numbers_fail(latch, tmp_path):
    path = write(tmp_path / "ramp.txt", ramp_table(0.0, 0.0))
    path.write_text(path.read_text().replace("e-0", "x-0", 5))
    with pytest.raises(latch.MeasureError, match="not a table"):
        latch.read_table(path)


def test_offset_outside_the_ramp_fails(latch, tmp_path):
    path = write(tmp_path / "ramp.txt", ramp_table(0.04, 0.0))
    with pytest.raises(latch.MeasureError, match="changes 0 times"):
        measure(latch, path)


def test_a_decision_that_chatters_fails(latch, tmp_path):
    table = ramp_table(0.0, 0.0)
    late = (table[:, 0] > 20e-6) & (table[:, 0] < 21e-6)
    table[late, 3] = LEVEL - table[late, 3]
    with pytest.raises(latch.MeasureError, match="changes 3 times"):
        measure(latch, write(tmp_path / "ramp.txt", table))


def test_a_strobe_that_never_switches_fails(latch, tmp_path):
    table = ramp_table(0.0, 0.0)
    table[:, 4] = 0.0
    with pytest.raises(latch.MeasureError, match="never switches"):
        measure(latch, write(tmp_path / "ramp.txt", table))
