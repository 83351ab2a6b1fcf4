"""Loop gain by Tian's double injection, and its worst phase margin.

Each case is a pair of wrdata files written by the loop deck: v_CASE.txt from the
voltage-injection run (frequency, then re and im of the driver-side node, the
loop-side node and, for a break at the output, the divider tap) and i_CASE.txt from the current-injection run
(frequency, re and im of the injection source's branch current).
"""

import argparse
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < 3 or table.shape[1] < 1 + 2 * columns:
        raise MeasureError(f"{path}: expected at least 3 rows of {1 + 2 * columns} columns, found {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies do not rise")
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder holding v_CASE.txt and i_CASE.txt pairs")
    parser.add_argument("--divider", action="store_true", help="also print the divider's phase from 1 to 5 MHz")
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


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
