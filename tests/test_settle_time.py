import math

import numpy as np
import pytest

TIME = np.arange(0, 40e-6, 5e-9)
WINDOW = 0.008


def enable_ramp(edge, rise=5e-9, level=1.2):
    return level * np.clip((TIME - edge) / rise + 0.5, 0, 1)


def exponential(start, tau, final=1.2):
    elapsed = np.clip(TIME - start, 0, None)
    return final * (1 - np.exp(-elapsed / tau))


def ring(start, tau, frequency, final=1.2):
    elapsed = np.clip(TIME - start, 0, None)
    return final * (1 - np.exp(-elapsed / tau) * np.cos(2 * math.pi * frequency * elapsed))


def ring_settle(tau, frequency, amplitude=1.2, window=WINDOW):
    omega = 2 * math.pi * frequency
    lag = math.atan(1 / (omega * tau))

    def excess(t):
        return amplitude * math.exp(-t / tau) * abs(math.cos(omega * t)) - window

    # peaks of the deviation sit at omega*t = n*pi - lag, each cos(lag) times the envelope
    n = 1
    while excess((n * math.pi - lag) / omega) > 0:
        n += 1
    low, high = ((n - 1) * math.pi - lag) / omega, ((n - 1) * math.pi + math.pi / 2) / omega
    assert excess(low) > 0 > excess(high)
    for _ in range(80):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def write_waveform(path, vout, enable):
    np.savetxt(path, np.column_stack([TIME, vout, enable]), fmt="% .8e",
               header=f"{'time':<15} {'v(vout)':<15} {'v(en)':<15}", comments=" ")
    return path


def measure(settle, path):
    return settle.settle_time(*settle.read_waveform(path))


# known answers

@pytest.mark.parametrize("tau", [0.5e-6, 2e-6, 4e-6])
def test_exponential_approach_settles_at_tau_log_of_ratio(settle, tmp_path, tau):
    path = write_waveform(tmp_path / "enable_waveform.txt", exponential(1e-6, tau), enable_ramp(1e-6))
    assert measure(settle, path) == pytest.approx(tau * math.log(1.2 / WINDOW), rel=0.01)


@pytest.mark.parametrize("tau, frequency", [(1.5e-6, 0.3e6), (1.5e-6, 0.5e6)])
def test_ring_settles_after_its_last_excursion(settle, tmp_path, tau, frequency):
    path = write_waveform(tmp_path / "enable_waveform.txt", ring(2e-6, tau, frequency), enable_ramp(2e-6))
    expected = ring_settle(tau, frequency)
    envelope = tau * math.log(1.2 / WINDOW)
    assert envelope - expected > 0.02 * envelope
    assert measure(settle, path) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("edge", [0.5e-6, 1.5e-6, 2.5e-6])
def test_settle_time_counts_from_enable_edge(settle, tmp_path, edge):
    vout = ring(3e-6, 1.5e-6, 1e6)
    path = write_waveform(tmp_path / "enable_waveform.txt", vout, enable_ramp(edge, rise=200e-9))
    expected = 3e-6 + ring_settle(1.5e-6, 1e6) - edge
    assert measure(settle, path) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("level, rise", [(1.08, 2e-6), (1.32, 1e-6)])
def test_enable_edge_is_taken_at_half_its_final_level(settle, tmp_path, level, rise):
    vout = exponential(3e-6, 1e-6)
    path = write_waveform(tmp_path / "enable_waveform.txt", vout, enable_ramp(2e-6, rise=rise, level=level))
    expected = 3e-6 + 1e-6 * math.log(1.2 / WINDOW) - 2e-6
    assert measure(settle, path) == pytest.approx(expected, rel=0.01)


def test_script_prints_settle_time_in_microseconds(run_script, read_figures, tmp_path):
    path = write_waveform(tmp_path / "enable_waveform.txt", ring(1e-6, 1.5e-6, 1e6), enable_ramp(1e-6))
    result = run_script("settle_time", path)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["settle_us"] == pytest.approx(ring_settle(1.5e-6, 1e6) * 1e6, rel=0.01)


def test_script_takes_target_and_window(run_script, read_figures, tmp_path):
    path = write_waveform(tmp_path / "enable_waveform.txt", exponential(1e-6, 2e-6, final=1.0), enable_ramp(1e-6))
    result = run_script("settle_time", path, "--target", 1.0, "--window", 0.01)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["settle_us"] == pytest.approx(2 * math.log(100), rel=0.01)


# rejected inputs

def still_ringing(folder):
    return write_waveform(folder / "enable_waveform.txt", ring(1e-6, 20e-6, 1e6), enable_ramp(1e-6))


def settled_off_target(folder):
    return write_waveform(folder / "enable_waveform.txt", exponential(1e-6, 1e-6, final=1.19), enable_ramp(1e-6))


def missing(folder):
    return folder / "enable_waveform.txt"


def text_in_number_column(folder):
    path = write_waveform(folder / "enable_waveform.txt", exponential(1e-6, 2e-6), enable_ramp(1e-6))
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[1] = "v(vout)"
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


FAULTS = {
    "still_ringing": (still_ringing, "outside its window"),
    "settled_off_target": (settled_off_target, "outside its window"),
    "missing": (missing, "no such file"),
    "text_in_number_column": (text_in_number_column, "not a table of numbers"),
}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_script_rejects_bad_waveform_with_status_1(rejected, tmp_path, fault):
    build, message = FAULTS[fault]
    rejected("settle_time", message, "settle_us", build(tmp_path))


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_functions_raise_measure_error_on_bad_waveform(settle, tmp_path, fault):
    build, message = FAULTS[fault]
    with pytest.raises(settle.MeasureError, match=message):
        settle.main([str(build(tmp_path))])


def test_table_without_vector_names_is_rejected(settle, tmp_path):
    path = tmp_path / "enable_waveform.txt"
    vout, enable = exponential(1e-6, 2e-6), enable_ramp(1e-6)
    np.savetxt(path, np.column_stack([TIME, vout, TIME, enable]), fmt="% .8e")
    with pytest.raises(settle.MeasureError):
        measure(settle, path)
