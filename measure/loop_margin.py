"""Loop gain by Tian's double injection, and its worst phase margin.

Each case is a pair of wrdata files written by the loop deck: v_CASE.txt from the
voltage-injection run (frequency, then re and im of the driver-side node, the
loop-side node and, for a break at the output, the divider tap) and i_CASE.txt from the current-injection run
(frequency, re and im of the injection source's branch current).
"""

import argparse
import pathlib

import numpy as np

from shared import MeasureError, read_table as read_numbers, run


def read_table(path, columns):
    table = read_numbers(path, columns=1 + 2 * columns)
    frequency = table[:, 0]
    signals = [table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k in range(columns)]
    return frequency, signals


def loop_gain(v_driver, v_loop, i_branch):
    # voltage run: tv = -v(driver)/v(loop); current run (1 A into the driver node):
    # ib is the part that flows on into the loop side
    tv = -v_driver / v_loop
    ib = -i_branch
    ti = (1 - ib) / ib
    return (tv * ti - 1) / (tv + ti + 2)


def crossings(frequency, gain):
    """Phase margins (deg) and frequencies at every unity crossing of |gain|."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if np.cos(phase[0]) <= 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency, so the feedback is not negative there")
    phase = np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    found = []
    above = magnitude >= 1
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        # log-log interpolation of the crossing
        x0, x1 = np.log10(frequency[k]), np.log10(frequency[k + 1])
        y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
        share = -y0 / (y1 - y0)
        where = 10 ** (x0 + share * (x1 - x0))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        found.append((180.0 + angle, where))
    return found


def case_margin(v_path, i_path):
    frequency, (v_driver, v_loop, *_) = read_table(v_path, 2)
    frequency_i, (i_branch,) = read_table(i_path, 1)
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i, rtol=1e-6):
        raise MeasureError(f"{v_path} and {i_path} are not on the same frequencies")
    gain = loop_gain(v_driver, v_loop, i_branch)
    found = crossings(frequency, gain)
    if not found:
        raise MeasureError(f"{v_path}: the loop gain never crosses unity between {frequency[0]:g} and {frequency[-1]:g} Hz")
    return min(found), gain, frequency


def divider_phase(v_path, low=1e6, high=5e6):
    """Least phase (deg) of v(fb)/v(vout) between low and high, from the voltage run broken at the output."""
    frequency, (_, v_top, v_tap) = read_table(v_path, 3)
    band = (frequency >= low) & (frequency <= high)
    if not band.any():
        raise MeasureError(f"{v_path}: no point between {low:g} and {high:g} Hz")
    return float(np.min(np.degrees(np.angle(v_tap[band] / v_top[band]))))


def divider_fit(v_path, low=1e5, high=3e7):
    """Zero and pole (Hz) of v(fb)/v(vout) fitted as k (1 + s/zero)/(1 + s/pole) between low and high.

    The fit is linear in k, k/zero and 1/pole: h (1 + s/pole) = k + s k/zero, each point weighted by 1/|h|.
    Above about 40 MHz the input switch starts to hide the amplifier's gate from fb, a second pair that
    one zero and one pole cannot follow, so the band ends at 30 MHz.
    """
    frequency, (_, v_top, v_tap) = read_table(v_path, 3)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise MeasureError(f"{v_path}: fewer than 4 points between {low:g} and {high:g} Hz")
    ratio = v_tap[band] / v_top[band]
    s = 2j * np.pi * frequency[band]
    columns = np.column_stack([np.ones_like(s), s, -s * ratio]) / np.abs(ratio)[:, None]
    target = ratio / np.abs(ratio)
    matrix = np.vstack([columns.real, columns.imag])
    (gain, lead, lag), *_ = np.linalg.lstsq(matrix, np.concatenate([target.real, target.imag]), rcond=None)
    if gain <= 0 or lead <= 0 or lag <= 0:
        raise MeasureError(f"{v_path}: the divider does not fit one zero and one pole in the left half-plane "
                           f"(gain {gain:g}, lead {lead:g} s, lag {lag:g} s)")
    zero, pole = gain / lead / (2 * np.pi), 1 / lag / (2 * np.pi)
    if pole > 10 * high:
        raise MeasureError(f"{v_path}: the divider does not fit one zero and one pole, its pole lies above "
                           f"{10 * high:g} Hz (zero {zero:g} Hz, pole {pole:g} Hz)")
    return zero, pole


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder holding v_CASE.txt and i_CASE.txt pairs")
    parser.add_argument("--divider", action="store_true",
                        help="also print the divider's phase from 1 to 5 MHz and the ratio of its pole to its zero")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    cases = sorted(path.name[2:-4] for path in folder.glob("v_*.txt"))
    if not cases:
        raise MeasureError(f"{folder}: no v_*.txt files")
    worst = None
    for case in cases:
        (margin, where), _, _ = case_margin(folder / f"v_{case}.txt", folder / f"i_{case}.txt")
        print(f"* {case}: phase margin {margin:.2f} deg at {where / 1e6:.4g} MHz")
        if worst is None or margin < worst[0]:
            worst = (margin, where, case)
    print(f"pm_deg = {worst[0]:.4f}")
    print(f"pm_ugf_mhz = {worst[1] / 1e6:.5g}")
    if args.divider:
        phases = [divider_phase(folder / f"v_{case}.txt") for case in cases if case.startswith("out_")]
        if not phases:
            raise MeasureError(f"{folder}: no case broken at the output, so no divider phase")
        print(f"divider_phase_deg = {min(phases):.4f}")
        worst = None
        for case in cases:
            if case.startswith("out_"):
                zero, pole = divider_fit(folder / f"v_{case}.txt")
                print(f"* {case}: divider zero {zero / 1e6:.4g} MHz, pole {pole / 1e6:.4g} MHz")
                if worst is None or pole / zero < worst[0]:
                    worst = (pole / zero, zero, pole)
        print(f"divider_zero_mhz = {worst[1] / 1e6:.5g}")
        print(f"divider_pole_mhz = {worst[2] / 1e6:.5g}")
        print(f"divider_ratio = {worst[0]:.5g}")


if __name__ == "__main__":
    run(main)
