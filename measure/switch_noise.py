"""Each input switch's share of the integrated output noise.

Reads the ascii raw file that the reference_direct deck writes from ngspice's integrated
noise plot (one point, a vector per noise source). A device's total is the vector named
onoise_total_<type>.<path>.<model>, in V rms; its parts carry a further suffix and are left out.
"""

import argparse
import math
import re

from shared import MeasureError, run

DEVICE = re.compile(r"v\(onoise_total_[a-z]\.(?:[\w]+\.)*?xswitch\.(x\w+)\.(nsg13_[a-z]+_[np]mos|nr1|r1)\)")


def read_raw(path):
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if "Variables:" not in lines or "Values:" not in lines:
        raise MeasureError(f"{path}: not an ascii raw file with Variables and Values")
    start, end = lines.index("Variables:"), lines.index("Values:")
    names = []
    for line in lines[start + 1:end]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise MeasureError(f"{path}: the variable line '{line}' has no name")
        names.append(fields[2])
    words = " ".join(lines[end + 1:]).split()
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if not words or len(values) != len(names):
        raise MeasureError(f"{path}: {len(names)} variables but {len(values)} values in one point")
    return dict(zip(names, values))


def switch_shares(noise):
    shares = {}
    for name, value in noise.items():
        match = DEVICE.fullmatch(name)
        if match:
            if not math.isfinite(value) or value < 0:
                raise MeasureError(f"{name} is {value}, not a noise voltage")
            shares[match[1]] = math.hypot(shares.get(match[1], 0.0), value)
    if not shares:
        raise MeasureError("no device of the input switches in the noise list")
    return shares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("raw", help="ascii raw file of the integrated noise plot")
    args = parser.parse_args(argv)
    shares = switch_shares(read_raw(args.raw))
    for name in sorted(shares):
        print(f"{name}_uvrms = {shares[name] * 1e6:.5g}")
    print(f"switches_uvrms = {math.sqrt(sum(value ** 2 for value in shares.values())) * 1e6:.5g}")


if __name__ == "__main__":
    run(main)
