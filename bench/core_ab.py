# ----------------------------------------------------------------------------
# core_ab.py  extracted capacitance of the loop inputs a and b
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.annotate import logical_lines  # noqa: E402
from layout.lde import split_subckt  # noqa: E402

CELL = "lbg_core"
NETS = ("a", "b")

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class NetlistError(ValueError):
    pass


def farads(text, line):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"'{text}' is no capacitance in: {line}")
    value = float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    if value < 0:
        raise NetlistError(f"negative capacitance in: {line}")
    return value


def subcircuit(text, cell=CELL):
    """Lines of the one .subckt cell, '+' continuations joined."""
    try:
        _, body, _ = split_subckt(text, cell)
    except ValueError as error:
        raise NetlistError(str(error)) from None
    return [line.strip() for line in logical_lines(body)][1:-1]


def net_capacitance(text, nets=NETS, cell=CELL):
    """{net: fF}, every capacitor with the net on either end, coupling ones included."""
    totals = {net: 0.0 for net in nets}
    touched = {net: 0 for net in nets}
    for line in subcircuit(text, cell):
        if not line or line[0] not in "Cc":
            continue
        words = line.split()
        if len(words) < 4 or "=" in words[3]:
            raise NetlistError(f"cannot read the capacitor line: {line}")
        ends = {words[1].lower(), words[2].lower()}
        value = farads(words[3], line)
        for net in nets:
            if net in ends and len(ends) == 2:
                totals[net] += value * 1e15
                touched[net] += 1
    missing = [net for net in nets if not touched[net]]
    if missing:
        raise NetlistError(f"no capacitor of {cell} touches net {', '.join(missing)}")
    return totals


def mismatch_pct(first, second):
    """|first - second| over their mean, percent."""
    if first <= 0 or second <= 0:
        raise NetlistError(f"capacitances must be positive, not {first} and {second}")
    return abs(first - second) / ((first + second) / 2) * 100


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    if not path:
        sys.exit("core_ab: no netlist given and SIGNOFF_NETLIST not set")
    try:
        totals = net_capacitance(Path(path).read_text())
        difference = mismatch_pct(totals["a"], totals["b"])
    except OSError as error:
        sys.exit(f"core_ab: {error}")
    except NetlistError as error:
        sys.exit(f"core_ab: {path}: {error}")
    print(f"a_ff = {totals['a']:.2f}")
    print(f"b_ff = {totals['b']:.2f}")
    print(f"ab_mismatch_pct = {difference:.3f}")


if __name__ == "__main__":
    main()
