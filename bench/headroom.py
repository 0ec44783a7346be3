# ----------------------------------------------------------------------------
# headroom.py  input pair and tail headroom over temperature
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import read_wrdata
from lbg.spice import NODESET, corner_environment, op_search_commands, run_deck, transient_failure

CIRCUIT = Path("circuit/lectern_bandgap.spice")
CODE = 8
# the trim search's 13 temperatures, 27 C among them
TEMPS = np.array([-40.0, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125])
VREF_RANGE = (1.1, 1.3)
ITERATIONS = ".options itl1=200 itl2=100"

# nodes of the top instance xdut
TOP = "xdut"
VDD = "v(vdd)"
VREF = "v(vref)"
TAIL = f"v({TOP}.tail)"
D1 = f"v({TOP}.xcore.d1)"
X = f"v({TOP}.x)"
TAP_END = f"v({TOP}.tap0)"
TAP_END_RANGE = (0.5, 1.5)
VECTORS = [VDD, VREF, TAIL, D1, X, TAP_END]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(header, netlist, circuit, vdd):
    pins = []
    for bit in (3, 2, 1, 0):
        level = vdd if (CODE >> bit) & 1 else 0
        pins.append(f"vtrim{bit} level{bit} 0     {level}")
        pins.append(f"rtrim{bit} level{bit} trim{bit} 1k")

    return "\n".join([
        f"lectern_bandgap headroom, code {CODE}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{circuit}"',
        f'.include "{NODESET}"',
        "",
        "* supply and load",
        f"vsupply supply 0    {vdd}",
        "rsupply supply vdd  1",
        "cload   vref   0    5p",
        "",
        "* trim pins",
        *pins,
        "",
        f"{TOP} vdd 0 vref trim3 trim2 trim1 trim0 lectern_bandgap",
        "",
        ITERATIONS,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(VECTORS)}",
        "set appendwrite",
        "",
        "* one operating point a temperature",
        f"foreach temperature {' '.join(f'{temp:g}' for temp in TEMPS)}",
        "  option temp=$temperature",
        *[f"  {line}" for line in op_search_commands()],
        "  let op_temp = $temperature",
        f"  wrdata headroom.dat op_temp {' '.join(VECTORS)}",
        "  unset wr_vecnames",
        "end",
        ".endc",
        ".end",
        "",
    ])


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
        (folder / "headroom.dat").unlink(missing_ok=True)
        transient = run_deck(folder, "headroom", deck(header, netlist, circuit, vdd), searches=len(TEMPS))
        results = figures(*read_sweep(folder / "headroom.dat")) if not transient else {}
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"headroom at corner {corner}: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"op_transient = {transient}")
    if transient:
        sys.exit(transient_failure("headroom", corner, transient))


if __name__ == "__main__":
    main()
