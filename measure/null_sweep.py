"""Trim search against the DC null code, both on one mismatch draw.

Runs as a command bench of the sign-off tool. The search deck runs the enable sequence with
the logic in d_cosim and reports the final code and the output after release; the DC deck
sets each code in the released state and reports the output error. Both decks are built from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST and run in $SIGNOFF_DIR. Mismatch is drawn per device in
the order of the flattened netlist, so the DC deck instantiates a copy of the logic's standard
cells ahead of the analog part, as the enable deck does; both decks print the mismatch of a
few devices, and the run fails unless they agree.
"""

import argparse
import os
import pathlib
import re
import subprocess

import shared
from shared import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|"
                         r"interrupted due to error|Unable to open|^Too (few|many) parameters", re.M)


def number(word, line):
    try:
        return float(word)
    except ValueError:
        raise MeasureError(f"'{word}' in the line '{line}' is not a number") from None


# reading the decks' output

def parse_draw(text):
    found = re.findall(r"^draw (\S+) (\S+) (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one line 'draw', found {len(found)}")
    return [number(value, "draw") for value in found[0]]


def parse_search(text):
    found = re.findall(r"^search (\S+) (\S+) (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"expected one line 'search', found {len(found)}")
    code, error_mv, ready = (number(value, "search") for value in found[0])
    if ready != 1:
        raise MeasureError("READY is not high at the end of the search deck")
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"the final code {code} is not a code")
    return int(code), error_mv


def parse_sweep(text):
    """Output error and the divider's share of it, both in mV, for each code, from lines
    'sweep CODE ERROR_MV GATE_GAP_V DIVIDER_MV'."""
    sweep = {}
    for words in re.findall(r"^sweep (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        code, error_mv, gap, divider_mv = (number(word, "sweep " + " ".join(words)) for word in words)
        if code != int(code):
            raise MeasureError(f"sweep code {code} is not a whole number")
        code = int(code)
        if code in sweep:
            raise MeasureError(f"code {code} appears twice in the sweep")
        # the pass device must conduct, else the point is not the released state
        if gap < 0.1:
            raise MeasureError(f"at code {code} the pass gate is within {gap:.3f} V of VIN, not regulating")
        sweep[code] = (error_mv, divider_mv)
    if not sweep:
        raise MeasureError("no line 'sweep' in the DC deck's output")
    return sweep


def parse_cal(text):
    """Net current into o1 in nA for each code of the search state, from lines 'cal CODE HOLD_NA GATE_GAP_V'."""
    held = {}
    for words in re.findall(r"^cal (\S+) (\S+) (\S+)\s*$", text, re.M):
        code, current, gap = (number(word, "cal " + " ".join(words)) for word in words)
        if code != int(code) or int(code) in held:
            raise MeasureError(f"cal code {code} is not a new whole number")
        # the pass device must be held off, else the point is not the search state
        if gap > 0.1:
            raise MeasureError(f"at code {int(code)} of the search state the pass gate is {gap:.3f} V below VIN")
        held[int(code)] = current
    if not held:
        raise MeasureError("no line 'cal' in the search-state deck's output")
    return held


def crossing(values):
    """The fractional code where values, given at whole codes, pass through zero; None if they do not."""
    codes = sorted(values)
    for low, high in zip(codes, codes[1:]):
        if high == low + 1 and values[low] == 0:
            return float(low)
        if high == low + 1 and values[low] * values[high] < 0:
            return low + values[low] / (values[low] - values[high])
    return None


def same_draw(first, second, tolerance=1e-6):
    return all(abs(a - b) <= tolerance * max(1.0, abs(a), abs(b)) for a, b in zip(first, second))


# judging

def null_code(sweep):
    """The code with the least output error, which must not sit on the edge of a partial sweep."""
    code = min(sweep, key=lambda key: (abs(sweep[key][0]), key))
    for side in (code - 1, code + 1):
        if 0 <= side <= 63 and side not in sweep:
            raise MeasureError(f"the least error is at code {code}, on the edge of the swept codes")
    return code


def figures(found, search_error_mv, sweep, held=None):
    null = null_code(sweep)
    if found not in sweep:
        raise MeasureError(f"the found code {found} was not swept")
    codes = sorted(sweep)
    if len(codes) < 2:
        raise MeasureError("fewer than two codes swept")
    error, divider = sweep[found]
    values = {
        "found_code": found,
        "null_code": null,
        "code_error": abs(found - null),
        "trimmed_error_mv": abs(search_error_mv),
        "trimmed_offset_mv": search_error_mv,
        "trimmed_dc_error_mv": abs(error),
        "null_error_mv": abs(sweep[null][0]),
        "search_shift_mv": search_error_mv - error,
        "divider_mv": divider,
        "amplifier_mv": error - divider,
        "step_mv": abs(sweep[codes[-1]][0] - sweep[codes[0]][0]) / (codes[-1] - codes[0]),
    }
    if held is not None:
        # where a search with a perfect latch would stop, and where regulation wants the code,
        # the divider's share left out since the search cannot see it
        threshold = crossing(held)
        wanted = crossing({code: error - divider for code, (error, divider) in sweep.items()})
        if threshold is None or wanted is None:
            raise MeasureError("the search current or the amplifier's share of the error has no zero in the swept codes")
        values |= {
            "search_threshold": threshold,
            "regulation_null": wanted,
            "latch_codes": found - int(threshold // 1),
            "search_regulation_codes": wanted - threshold,
        }
    return values


def window(found, sweep, width=2):
    """Codes still to sweep so that the least error has a swept code on each side, and the
    amplifier's share of the error (the divider's left out) changes sign within the sweep."""
    wanted = set(range(max(0, found - width), min(63, found + width) + 1))
    if sweep:
        least = min(sweep, key=lambda key: abs(sweep[key][0]))
        wanted |= {code for code in (least - 1, least + 1) if 0 <= code <= 63}
        share = {code: error - divider for code, (error, divider) in sweep.items()}
        if crossing(share) is None:
            low, high = min(share), max(share)
            side = low - 1 if abs(share[low]) < abs(share[high]) else high + 1
            if 0 <= side <= 63:
                wanted.add(side)
    return sorted(wanted - set(sweep))


# building and running the decks

def logic_draw_copy(text):
    """The logic with its XSPICE devices taken out: the same standard cells in the same order."""
    lines = text.replace("\n+", " ").split("\n")
    analog = set()
    kept = []
    for line in lines:
        if re.match(r"(?i)^\s*a\S*\s", line):
            analog |= set(re.findall(r"[\w.]+", " ".join(re.findall(r"\[([^\]]*)\]", line))))
        elif not re.match(r"(?i)^\s*\.model\s", line):
            kept.append(line)
    body = "\n".join(kept)
    if not re.search(r"(?im)^\.subckt ldo_logic\s", body):
        raise MeasureError("the logic file holds no subcircuit ldo_logic")
    # nodes the removed devices drove, held at VSS so that no gate floats
    tied = [node for node in sorted(analog) if re.search(rf"(?im)^x\S*\s.*\b{re.escape(node)}\b", body)]
    ties = "\n".join(f"rdraw_{node} {node} VSS 10meg" for node in tied)
    body = re.sub(r"(?im)^\.ends ldo_logic\b", ties + "\n.ends ldo_logic_draw", body)
    return re.sub(r"(?im)^\.subckt ldo_logic\s", ".subckt ldo_logic_draw ", body)


def expand(text, base, folder, seen=()):
    """Deck text with the project's own includes read in, $ROOT set, and co-simulation files linked here."""
    lines = []
    for line in text.split("\n"):
        match = re.match(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)", line)
        target = (base / match[1].replace("$ROOT", str(ROOT))).resolve() if match else None
        if target and target.is_file() and ROOT in target.parents and target not in seen:
            lines.append(expand(target.read_text(), target.parent, folder, (*seen, target)))
        else:
            lines.append(line)
    text = "\n".join(lines).replace("$ROOT", str(ROOT))

    # ngspice lowers the case of a path in sim_args, so the file is linked beside the deck
    def link(match):
        place = folder / ("cosim_" + re.sub(r"\W", "_", pathlib.Path(match[2]).stem.lower()))
        place.unlink(missing_ok=True)
        place.symlink_to(match[2])
        return f"{match[1]}./{place.name}"

    return re.sub(r'(?im)^(\.model\s.*sim_args\s*=\s*\[\s*")(/[^"]+)', link, text)


def header_names(header_text):
    """Names that the sign-off header sets with .param (the corner's vdd and dvdd, and any --at value)."""
    names = set()
    for line in re.findall(r"(?im)^\s*\.param\s+(.*)$", header_text):
        names.update(name.lower() for name in re.findall(r"(\w+)\s*=", line))
    return names


def defer_to_header(body, names):
    """The deck's own .param defaults, less those that the header sets.

    ngspice keeps the last definition of a parameter, and the header is included ahead of the
    deck, so a default left in the deck would stand in place of the corner's value.
    """
    lines = []
    for line in body.split("\n"):
        match = re.match(r"(?i)^\s*\.param\s+(.*)$", line)
        if match and names & {name.lower() for name in re.findall(r"(\w+)\s*=", match[1])}:
            pairs = re.findall(r"(\w+)\s*=\s*([^\s={}]+)", match[1])
            if " ".join(f"{name}={value}" for name, value in pairs) != re.sub(r"\s*=\s*", "=", match[1].strip()):
                raise MeasureError(f"the line '{line}' sets a header parameter beside values that are not plain")
            kept = [f"{name}={value}" for name, value in pairs if name.lower() not in names]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        lines.append(line)
    return "\n".join(lines)


def compose(deck, folder, header, netlist, pdk, codes=None):
    title, body = deck.read_text().split("\n", 1)
    body = defer_to_header(expand(body, deck.parent, folder), header_names(pathlib.Path(header).read_text()))
    if codes is not None:
        count = len(re.findall(r"(?m)^foreach code [\d ]+$", body))
        if count != 1:
            raise MeasureError(f"{deck}: expected one line 'foreach code', found {count}")
        body = re.sub(r"(?m)^foreach code [\d ]+$", "foreach code " + " ".join(map(str, codes)), body)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', f'.include "{pdk}/{STDCELLS}"', body])


def run(deck_text, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    judged = text
    if done.returncode != 0 or SPICE_ERROR.search(judged):
        first = SPICE_ERROR.search(judged)
        raise MeasureError(f"{name}: ngspice failed ({first[0] if first else 'exit ' + str(done.returncode)}); see {log}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--full", action="store_true", help="sweep all 64 codes, not only those around the found code")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist, pdk = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["PDK_ROOT"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set; this script runs as a command bench") from None
    (folder / "logic_draw.sp").write_text(logic_draw_copy((ROOT / "cells/ldo_logic.sp").read_text()))

    search = run(compose(ROOT / "benches/null_sweep_search.sp", folder, header, netlist, pdk), "search", folder)
    found, search_error_mv = parse_search(search)
    draw = parse_draw(search)

    sweep = {}
    codes = list(range(64)) if args.full else window(found, sweep)
    round_number = 0
    while codes:
        deck = compose(ROOT / "benches/null_sweep_dc.sp", folder, header, netlist, pdk, codes)
        text = run(deck, f"sweep{round_number}", folder)
        if not same_draw(draw, parse_draw(text)):
            raise MeasureError(f"the DC deck drew {parse_draw(text)} where the search deck drew {draw}, so they are not one sample")
        swept = parse_sweep(text)
        if missing := [code for code in codes if code not in swept]:
            raise MeasureError(f"the DC deck gave no result at codes {missing}; see {folder}/sweep{round_number}.log")
        sweep.update(swept)
        codes = [] if args.full else window(found, sweep)
        round_number += 1
        if round_number > 12:
            raise MeasureError("the null code was not reached in 12 rounds")

    cal_codes = sorted(set(sweep) | set(range(max(0, found - 3), min(63, found + 3) + 1)))
    text = run(compose(ROOT / "benches/null_sweep_cal.sp", folder, header, netlist, pdk, cal_codes), "cal", folder)
    if not same_draw(draw, parse_draw(text)):
        raise MeasureError(f"the search-state deck drew {parse_draw(text)} where the search deck drew {draw}, so they are not one sample")
    held = parse_cal(text)

    (folder / "sweep.csv").write_text("code,error_mv,divider_mv\n" + "".join(f"{code},{sweep[code][0]:.6f},{sweep[code][1]:.6f}\n" for code in sorted(sweep)))
    for name, value in figures(found, search_error_mv, sweep, held).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    shared.run(main)
