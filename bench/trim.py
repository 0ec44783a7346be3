# ----------------------------------------------------------------------------
# trim.py  trim search over 16 codes and temperature
# ----------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import box_tc_ppm, read_wrdata, trim_steps
from lbg.spice import NODESET, corner_environment, op_search_commands, run_deck, report_transient

CIRCUIT = Path("circuit/lectern_bandgap.spice")
# 15 C steps, with the typical corner's 27 C among them
TEMPS = np.array([-40.0, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125])
VREF_RANGE = (1.1, 1.3)
BANDGAP = (1.0, 1.4)
MIDDLE_CODE = 8
TRIM_TEMP = 27.0
PARALLEL_RUNS = 2

# A run is bounded by its 13 temperatures and these iteration counts.
ITERATIONS = ".options itl1=200 itl2=100"

# The switch resistance is read through these names. TAP_NET and SWITCH must
# match the nets and instances of circuit/lectern_bandgap.spice and lbg_trim.
TOP = "xdut"
TAP_NET = "tap{code}"
SWITCH = "xtrim.xsw{code}"
KIT_PFET = "msky130_fd_pr__pfet_01v8_lvt"

# The dead end of the tap string, which a false operating point throws far
# outside the supply (design note 1.5).
TAP_END = f"v({TOP}.tap0)"
TAP_END_RANGE = (0.5, 1.5)

# last check of bench/op_search.spice, and the end of its transient
TAP_OUTSIDE = "tap_op < 0.5 | tap_op > 1.5"
LAST_RESORT_END = "  delete all"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def switch_probes(code):
    tap = f"v({TOP}.{TAP_NET.format(code=code)})"
    current = f"@m.{TOP}.{SWITCH.format(code=code)}.{KIT_PFET}[id]"
    return [tap, current]


def deck(code, header, netlist, circuit, vdd, probes=()):
    vectors = " ".join(["v(vref)", *probes])
    saved = f"save {vectors} v({TOP}.x)"
    commands = op_search_commands()
    steps = [index for index, line in enumerate(commands) if line.startswith("if ")]
    if len(steps) != 3 or commands[steps[2]] != f"if {TAP_OUTSIDE}" or commands.count(LAST_RESORT_END) != 1:
        raise ValueError("bench/op_search.spice no longer holds two stepping steps, the transient and the tap check")
    stepping, transient = commands[:steps[1]], commands[steps[1]:]
    outside = commands[steps[0]]

    # The transient's point limit goes with every save, so the saves are
    # made again after it.
    end = transient.index(LAST_RESORT_END)
    transient = [*transient[:end + 1], f"  {saved}", *transient[end + 1:]]

    pins = []
    for bit in (3, 2, 1, 0):
        level = vdd if (code >> bit) & 1 else 0
        pins.append(f"vtrim{bit} level{bit} 0     {level}")
        pins.append(f"rtrim{bit} level{bit} trim{bit} 1k")

    return "\n".join([
        f"lectern_bandgap trim search, code {code}",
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
        saved,
        "set appendwrite",
        "",
        "* One operating point a temperature, searched as in bench/op_search.spice.",
        "* A continued sweep fell into false solutions of the behavioural",
        "* res_xhigh_po bodies in ngspice's HSPICE mode. Source stepping runs",
        "* first from the point before, then after a reset from the nodesets, and",
        "* only then the bounded transient (design notes 1.7 and 4.6).",
        f"foreach temperature {' '.join(f'{temp:g}' for temp in TEMPS)}",
        "  option temp=$temperature",
        *[f"  {line}" for line in stepping],
        f"  {outside}",
        "    reset",
        "    option temp=$temperature",
        *[f"    {line}" for line in stepping],
        "  end",
        *[f"  {line}" for line in transient],
        "  let op_temp = $temperature",
        f"  wrdata code{code:02d}.dat op_temp {vectors}",
        "  unset wr_vecnames",
        "end",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_code(path, probes=()):
    data = read_wrdata(path, ["op_temp", "v(vref)", *probes])
    temps = data.pop("op_temp")
    if len(temps) != len(TEMPS) or np.any(np.abs(temps - TEMPS) > 1e-6):
        raise ValueError(f"{path}: sweep has {len(temps)} of {len(TEMPS)} temperatures, -40 to 125 C")
    return data


def run_code(code, folder, header, netlist, circuit, vdd):
    """The code's sweep and how many of its points came from the transient
    fallback."""
    probes = [TAP_END] + (switch_probes(code) if code == MIDDLE_CODE else [])
    name = f"code{code:02d}"
    (folder / f"{name}.dat").unlink(missing_ok=True)
    transient = run_deck(folder, name, deck(code, header, netlist, circuit, vdd, probes), searches=len(TEMPS))
    if transient:
        return None, transient

    # Error messages are not judged here: the res_xhigh_po body raises them
    # during the operating-point search and ngspice recovers. A run that
    # stopped early is caught by its length instead.
    data = read_code(folder / f"{name}.dat", probes)
    low, high = TAP_END_RANGE
    false = [f"{temp:g} C" for temp, volts in zip(TEMPS, data[TAP_END]) if not low <= volts <= high]
    if false:
        raise ValueError(f"code {code}: tap0 outside {low} to {high} V at {', '.join(false)}, a false operating point")
    return data, 0


def simulate(folder, header, netlist, circuit, vdd):
    """Every code's sweep, and the operating points that came from the
    transient fallback in all of them."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_code, code, folder, header, netlist, circuit, vdd) for code in range(16)]
        try:
            results = [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return [data for data, _ in results], sum(count for _, count in results)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(runs, corner_temp):
    vref = np.array([run["v(vref)"] for run in runs])
    if vref.shape != (16, len(TEMPS)):
        raise ValueError(f"expected 16 codes of {len(TEMPS)} temperatures, got {vref.shape}")

    # A false operating point at one sweep point would only spoil that code's
    # TC, so every point must hold a bandgap output, not just the corner's.
    odd = [f"code {code} {TEMPS[index]:g} C {vref[code, index]:.4g} V"
           for code, index in zip(*np.nonzero((vref < BANDGAP[0]) | (vref > BANDGAP[1])))]
    if odd:
        raise ValueError(f"VREF outside {BANDGAP[0]} to {BANDGAP[1]} V: {', '.join(odd[:4])}")
    corner = int(np.argmin(np.abs(TEMPS - corner_temp)))
    at_corner = vref[:, corner]
    low, high = VREF_RANGE
    wrong = [f"code {code} {volts:.4g} V" for code, volts in enumerate(at_corner) if not low <= volts <= high]
    if wrong:
        raise ValueError(f"VREF at {TEMPS[corner]:g} C outside {low} to {high} V: {', '.join(wrong)}")

    tc = [box_tc_ppm(TEMPS, row) for row in vref]

    # Parts are trimmed at 27 C, so the steps are judged there. The step
    # scales with absolute temperature, and is printed at both ends too.
    at_trim = vref[:, list(TEMPS).index(TRIM_TEMP)]
    mean, _, least, most = trim_steps(at_trim)
    mean_cold = trim_steps(vref[:, 0])[0]
    mean_hot = trim_steps(vref[:, -1])[0]

    middle = runs[MIDDLE_CODE]
    tap, current = switch_probes(MIDDLE_CODE)
    if np.any(middle[current] == 0):
        raise ValueError("no current through the selected switch")
    ron = np.abs(middle["v(vref)"] - middle[tap]) / np.abs(middle[current])

    return {
        "tc_ppm": min(tc),
        "best_code": int(np.argmin(tc)),
        "step_mv": mean * 1e3,
        "step_least_mv": least * 1e3,
        "step_most_mv": most * 1e3,
        "step_cold_mv": mean_cold * 1e3,
        "step_hot_mv": mean_hot * 1e3,
        "vref_code0_v": at_trim[0],
        "vref_code8_v": at_trim[MIDDLE_CODE],
        "vref_code15_v": at_trim[15],
        "ron_cold_ohm": ron[0],
        "ron_hot_ohm": ron[-1],
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    folder, header, netlist, vdd, corner_temp = corner_environment("trim")
    circuit = CIRCUIT.resolve()
    if not circuit.exists():
        sys.exit(f"trim: {circuit} is missing")

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        runs, transient = simulate(folder, header, netlist, circuit, vdd)
        results = figures(runs, corner_temp) if not transient else {}
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"trim at corner {corner}: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    report_transient("trim", corner, transient)


if __name__ == "__main__":
    main()
