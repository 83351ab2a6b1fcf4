"""Input-referred offset of a clocked comparator from a slow ramp in both directions.

Reads a wrdata table (wr_singlescale with vector names) with the columns time, v(da),
v(db), v(dec) and v(strobe). Each strobe samples the input difference v(da) - v(db) as the
strobe rises, and the decision v(dec) just before the strobe falls. The ramp runs up and
then down; in each direction the decision must change exactly once, and the flip point
lies halfway between the two strobes around the change. The offset is the mean of the two
flip points and the hysteresis their difference.
"""

import argparse

import numpy as np

from shared import MeasureError, read_table as read_numbers, run

COLUMNS = ["time", "v(da)", "v(db)", "v(dec)", "v(strobe)"]


def read_table(path):
    table = read_numbers(path, names=COLUMNS, rows=10)
    return table[:, :5].T


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def decisions(time, da, db, dec, strobe):
    """Input difference at each strobe and the decision it gave, 1 or 0."""
    high = strobe.max()
    if high - strobe.min() < 0.5:
        raise MeasureError("the strobe never switches")
    level = (high + strobe.min()) / 2
    rises = crossings(time, strobe, level, True)
    falls = crossings(time, strobe, level, False)
    falls = np.array([next((fall for fall in falls if fall > rise), np.nan) for rise in rises])
    keep = np.isfinite(falls)
    rises, falls = rises[keep], falls[keep]
    if len(rises) < 4:
        raise MeasureError(f"only {len(rises)} whole strobes")
    difference = np.interp(rises, time, da - db)
    # the decision as it stands just before the strobe falls
    late = falls - 0.05 * (falls - rises)
    taken = np.interp(late, time, dec)
    return difference, (taken > high / 2).astype(int)


def flip_point(difference, decision):
    changes = np.nonzero(np.diff(decision))[0]
    if len(changes) != 1:
        raise MeasureError(f"the decision changes {len(changes)} times in one direction of the ramp, not once")
    k = changes[0]
    return (difference[k] + difference[k + 1]) / 2


def offset(difference, decision):
    turn = int(np.argmax(difference))
    if turn == 0 or turn == len(difference) - 1:
        raise MeasureError("the input does not ramp up and then down")
    up = flip_point(difference[:turn + 1], decision[:turn + 1])
    down = flip_point(difference[turn:], decision[turn:])
    return (up + down) / 2, up - down


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="wrdata file with time, v(da), v(db), v(dec) and v(strobe)")
    args = parser.parse_args(argv)
    difference, decision = decisions(*read_table(args.table))
    middle, hysteresis = offset(difference, decision)
    step = np.median(np.abs(np.diff(difference)))
    print(f"offset_mv = {1000 * middle:.4f}")
    print(f"offset_abs_mv = {1000 * abs(middle):.4f}")
    print(f"hysteresis_mv = {1000 * hysteresis:.4f}")
    print(f"resolution_mv = {1000 * step:.4f}")


if __name__ == "__main__":
    run(main)
