# ----------------------------------------------------------------------------
# headroom.py  input pair and tail headroom over temperature
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bench import trim  # noqa: E402
from lbg.measure import read_wrdata  # noqa: E402
from lbg.spice import corner_environment, run_deck, report_transient  # noqa: E402

CIRCUIT = trim.CIRCUIT
CODE = trim.MIDDLE_CODE
TEMPS = trim.TEMPS
VREF_RANGE = trim.VREF_RANGE

# nodes of the top instance xdut
TOP = trim.TOP
VDD = "v(vdd)"
VREF = "v(vref)"
TAIL = f"v({TOP}.tail)"
D1 = f"v({TOP}.xcore.d1)"
X = f"v({TOP}.x)"
TAP_END = trim.TAP_END
TAP_END_RANGE = trim.TAP_END_RANGE
VECTORS = [VDD, VREF, TAIL, D1, X, TAP_END]
SWEEP = f"code{CODE:02d}.dat"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, circuit, vdd):
    """The trim search's own sweep of code 8, with the pair's and the tail's
    nodes saved."""
    text = trim.deck(CODE, header, netlist, circuit, vdd, [name for name in VECTORS if name != VREF])
    title, _, body = text.partition("\n")
    return f"lectern_bandgap headroom, code {CODE}\n{body}"


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_sweep(path):
    data = read_wrdata(path, ["op_temp", *VECTORS])
    temps = data.pop("op_temp")
    if len(temps) != len(TEMPS) or np.any(np.abs(temps - TEMPS) > 1e-6):
        raise ValueError(f"{path}: sweep has {len(temps)} of {len(TEMPS)} temperatures, -40 to 125 C")
    return temps, data


def least(temps, volts):
    index = int(np.argmin(volts))
    return index, float(volts[index]), float(temps[index])


def figures(temps, data):
    temps = np.asarray(temps, dtype=float)
    columns = {}
    for name in VECTORS:
        if name not in data:
            raise ValueError(f"no vector {name}")
        column = np.asarray(data[name], dtype=float)
        if column.shape != temps.shape or not np.all(np.isfinite(column)):
            raise ValueError(f"{name}: {column.size} finite values expected for {temps.size} temperatures")
        columns[name] = column

    # A false operating point would give headroom that the circuit lacks.
    low, high = VREF_RANGE
    odd = [f"{temp:g} C" for temp, volts in zip(temps, columns[VREF]) if not low <= volts <= high]
    if odd:
        raise ValueError(f"VREF outside {low} to {high} V at {', '.join(odd)}")
    low, high = TAP_END_RANGE
    odd = [f"{temp:g} C" for temp, volts in zip(temps, columns[TAP_END]) if not low <= volts <= high]
    if odd:
        raise ValueError(f"tap0 outside {low} to {high} V at {', '.join(odd)}, a false operating point")

    # M1 drains into d1, M2 into x, M5 from vdd into tail
    tail = columns[TAIL]
    m1_index, m1_least, m1_temp = least(temps, tail - columns[D1])
    m2_index, m2_least, m2_temp = least(temps, tail - columns[X])
    m5_index, m5_least, m5_temp = least(temps, columns[VDD] - tail)

    return {
        "pair_least_v": min(m1_least, m2_least),
        "m1_least_v": m1_least,
        "m1_least_c": m1_temp,
        "d1_at_m1_least_v": columns[D1][m1_index],
        "m2_least_v": m2_least,
        "m2_least_c": m2_temp,
        "x_at_m2_least_v": columns[X][m2_index],
        "tail_at_pair_least_v": tail[m1_index if m1_least <= m2_least else m2_index],
        "tail_least_v": m5_least,
        "tail_least_c": m5_temp,
        "vref_cold_v": columns[VREF][0],
        "vref_hot_v": columns[VREF][-1],
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder, header, netlist, vdd, _ = corner_environment("headroom")
    circuit = CIRCUIT.resolve()
    if not circuit.exists():
        sys.exit(f"headroom: {circuit} is missing")

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        (folder / SWEEP).unlink(missing_ok=True)
        transient = run_deck(folder, "headroom", deck(header, netlist, circuit, vdd), searches=len(TEMPS))
        results = figures(*read_sweep(folder / SWEEP)) if not transient else {}
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"headroom at corner {corner}: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    report_transient("headroom", corner, transient)


if __name__ == "__main__":
    main()
