# ----------------------------------------------------------------------------
# logic.py  Icarus testbench of the trim decoder
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "lbg_trim_decoder.sv"
TESTBENCH = ROOT / "tb" / "lbg_trim_decoder_tb.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

COUNTS = ("failures", "unknown_outputs")
COUNT = re.compile(r"^(\w+) = (\d+)$")

# The kit's cell models run without timing checks and with one unit of delay
# a gate, which the testbench's settling time covers.
GATE_DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")


class LogicError(Exception):
    pass


def counts(log_text):
    """The testbench's counts, each printed exactly once as a whole number."""
    found = {}
    for line in log_text.splitlines():
        stripped = line.strip()
        name = stripped.split(" ", 1)[0]
        if name not in COUNTS:
            continue
        match = COUNT.match(stripped)
        if not match:
            raise LogicError(f"unparsed count line: {stripped!r}")
        if name in found:
            raise LogicError(f"{name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the testbench's output")
    return found


def simulate(folder, name, sources, defines=()):
    """Compile and run the testbench around SOURCES; returns its counts."""
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"{source} is missing")
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    command = ["iverilog", "-g2012", "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog of {name} failed (exit {compiled.returncode}), see {name}_compile.log")

    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"vvp of {name} failed (exit {ran.returncode}), see {name}.log")
    return counts(ran.stdout)


def rtl(folder):
    return simulate(folder, "rtl", [RTL, TESTBENCH])


def netlist(folder, path):
    """The testbench around a gate-level netlist of the kit's cells."""
    sources = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v", Path(path), TESTBENCH]
    return simulate(folder, "netlist", sources, GATE_DEFINES)


def main():
    parser = argparse.ArgumentParser(description="Run the trim decoder's testbench in Icarus.")
    parser.add_argument("--netlist", help="also judge this gate-level netlist of lbg_trim_decoder")
    arguments = parser.parse_args()

    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("logic: SIGNOFF_DIR not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()

    try:
        results = dict(rtl(folder))
        if arguments.netlist:
            results.update({f"netlist_{name}": value for name, value in netlist(folder, arguments.netlist).items()})
    except (OSError, LogicError) as error:
        sys.exit(f"logic: {error}")

    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
