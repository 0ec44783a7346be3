# ----------------------------------------------------------------------------
# trim.py  trim search over 16 codes and temperature
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import box_tc_ppm, read_wrdata, trim_steps

CIRCUIT = Path("circuit/lectern_bandgap.spice")
TEMPS = np.arange(-40.0, 126.0, 5.0)
VREF_RANGE = (1.1, 1.3)
MIDDLE_CODE = 8
PARALLEL_RUNS = 2

# The sweep is bounded by its 34 points and the iteration counts below. The
# time-out only guards against a hung process.
ITERATIONS = ".options itl1=200 itl2=100"
CRASH_GUARD_S = 600

# The switch resistance is read through these names. TAP_NET and SWITCH must
# match the nets and instances of circuit/lectern_bandgap.spice and lbg_trim.
TOP = "xdut"
TAP_NET = "tap{code}"
SWITCH = "xtrim.xsw{code}"
KIT_PFET = "msky130_fd_pr__pfet_01v8_lvt"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def switch_probes(code):
    tap = f"v({TOP}.{TAP_NET.format(code=code)})"
    current = f"@m.{TOP}.{SWITCH.format(code=code)}.{KIT_PFET}[id]"
    return [tap, current]


def deck(code, header, netlist, circuit, vdd, probes=()):
    vectors = " ".join(["v(vref)", *probes])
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
        f"save {vectors}",
        f"dc temp {TEMPS[0]:g} {TEMPS[-1]:g} {TEMPS[1] - TEMPS[0]:g}",
        f"wrdata code{code:02d}.dat {vectors}",
        ".endc",
        ".end",
        "",
    ])


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def read_code(path, probes=()):
    data = read_wrdata(path, ["temp-sweep", "v(vref)", *probes])
    temps = data.pop("temp-sweep")
    if len(temps) != len(TEMPS) or np.any(np.abs(temps - TEMPS) > 1e-6):
        raise ValueError(f"{path}: sweep has {len(temps)} of {len(TEMPS)} temperatures, -40 to 125 C")
    return data


def run_code(code, folder, header, netlist, circuit, vdd):
    probes = switch_probes(code) if code == MIDDLE_CODE else []
    name = f"code{code:02d}"
    (folder / f"{name}.cir").write_text(deck(code, header, netlist, circuit, vdd, probes))
    (folder / f"{name}.dat").unlink(missing_ok=True)

    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    with open(log, "w") as stdout, open(messages, "w") as stderr:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=stdout,
                                    stderr=stderr, timeout=CRASH_GUARD_S)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice of code {code} hung, stopped after {CRASH_GUARD_S} s") from None
    if result.returncode != 0:
        raise RuntimeError(f"ngspice of code {code} failed (exit {result.returncode}), see {messages}")

    # A sweep point that fails to converge can leave exit 0 behind, so any
    # error message fails the run.
    errors = [line for line in messages.read_text().splitlines() if "error" in line.lower()]
    if errors:
        raise RuntimeError(f"ngspice of code {code}: {errors[0].strip()}")

    return read_code(folder / f"{name}.dat", probes)


def simulate(folder, header, netlist, circuit, vdd):
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(run_code, code, folder, header, netlist, circuit, vdd) for code in range(16)]
        try:
            return [future.result() for future in futures]
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(runs, corner_temp):
    vref = np.array([run["v(vref)"] for run in runs])
    if vref.shape != (16, len(TEMPS)):
        raise ValueError(f"expected 16 codes of {len(TEMPS)} temperatures, got {vref.shape}")

    # check the operating point
    corner = int(np.argmin(np.abs(TEMPS - corner_temp)))
    at_corner = vref[:, corner]
    low, high = VREF_RANGE
    wrong = [f"code {code} {volts:.4g} V" for code, volts in enumerate(at_corner) if not low <= volts <= high]
    if wrong:
        raise ValueError(f"VREF at {TEMPS[corner]:g} C outside {low} to {high} V: {', '.join(wrong)}")

    tc = [box_tc_ppm(TEMPS, row) for row in vref]
    mean, _, least, most = trim_steps(at_corner)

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
        "vref_code0_v": at_corner[0],
        "vref_code8_v": at_corner[MIDDLE_CODE],
        "vref_code15_v": at_corner[15],
        "ron_cold_ohm": ron[0],
        "ron_hot_ohm": ron[-1],
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"trim: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        sys.exit(f"trim: {error}")

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    circuit = CIRCUIT.resolve()
    for path in (folder, header, netlist, circuit):
        if not path.exists():
            sys.exit(f"trim: {path} is missing")
    if shutil.which("ngspice") is None:
        sys.exit("trim: ngspice is not on PATH")

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        runs = simulate(folder, header, netlist, circuit, vdd)
        results = figures(runs, corner_temp)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"trim at corner {corner}: {error}")

    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
