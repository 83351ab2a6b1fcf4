"""Time from the enable edge until the output stays inside its window.

Reads a wrdata table written by the enable deck: time, then re of v(vout) and v(en)
(wr_singlescale with vector names). The enable edge is the first rise of v(en)
through half its final value; the output has settled at the start of the last
stretch that stays within the window around the target up to the end of the run.
"""

import argparse

import numpy as np

from shared import MeasureError, read_table, run


def read_waveform(path):
    table = read_table(path, names=["time", "v(vout)", "v(en)"], strictly_rising=False)
    time, vout, enable = table[:, 0], table[:, 1], table[:, 2]
    return time, vout, enable


def enable_edge(time, enable):
    level = enable[-1] / 2
    if enable[-1] <= 0 or enable[0] >= level:
        raise MeasureError("the enable never rises")
    k = int(np.argmax(enable >= level))
    # linear interpolation between the samples around the edge
    share = (level - enable[k - 1]) / (enable[k] - enable[k - 1])
    return time[k - 1] + share * (time[k] - time[k - 1])


def settle_time(time, vout, enable, target=1.2, window=0.008):
    start = enable_edge(time, enable)
    outside = np.abs(vout - target) > window
    if outside[-1]:
        raise MeasureError(f"the output ends {1000 * (vout[-1] - target):+.2f} mV from {target} V, outside its window")
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    # where the output re-enters the window between the last sample outside and the next one
    edge = target + np.sign(vout[last] - target) * window
    share = (vout[last] - edge) / (vout[last] - vout[last + 1])
    return max(0.0, time[last] + share * (time[last + 1] - time[last]) - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveform", help="wrdata file with time, v(vout) and v(en)")
    parser.add_argument("--target", type=float, default=1.2, help="output target in V")
    parser.add_argument("--window", type=float, default=0.008, help="half width of the window in V")
    args = parser.parse_args(argv)
    time, vout, enable = read_waveform(args.waveform)
    print(f"settle_us = {settle_time(time, vout, enable, args.target, args.window) * 1e6:.4f}")


if __name__ == "__main__":
    run(main)
