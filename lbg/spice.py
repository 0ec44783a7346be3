# ----------------------------------------------------------------------------
# spice.py  ngspice runs for the command benches
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lbg.resistor import ALL_BODIES_FILE, NAMED_BODIES_FILE, corrected_deck, verify

# A run is bounded by its analysis and iteration counts. The time-out only
# guards against a hung process.
CRASH_GUARD_S = 600

# Operating points are searched as bench/op_search.spice writes out: Newton
# from the nodeset guesses, then source stepping, then a transient from zero.
OP_SEARCH = Path(__file__).resolve().parents[1] / "bench" / "op_search.spice"
NODESET = Path(__file__).resolve().parents[1] / "bench" / "nodeset.spice"


def op_search_deck():
    """bench/op_search.spice for a deck run outside the project's root."""
    return OP_SEARCH.read_text().replace("bench/nodeset.spice", str(NODESET))


def op_search_commands():
    """The search's control lines, for a loop that repeats it."""
    control = OP_SEARCH.read_text().split(".control\n", 1)[1].split(".endc", 1)[0]
    commands = [line for line in control.splitlines() if line and line != "set num_threads=1"]
    if not any(line.startswith("optran") for line in commands):
        raise ValueError(f"{OP_SEARCH} holds no operating-point search")
    return commands


def corner_environment(bench):
    """Folder, header, netlist, supply and temperature that sign-off hands over."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: {', '.join(missing)} not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        sys.exit(f"{bench}: {error}")

    paths = [Path(os.environ[name]).resolve() for name in names[:3]]
    for path in paths:
        if not path.exists():
            sys.exit(f"{bench}: {path} is missing")
    if shutil.which("ngspice") is None:
        sys.exit(f"{bench}: ngspice is not on PATH")
    return (*paths, vdd, temp)


def run_deck(folder, name, text):
    """Write NAME.cir into folder, with the res_xhigh_po correction, and run
    it; raises unless ngspice exits 0 and built one body a correction."""
    for listing in (ALL_BODIES_FILE, NAMED_BODIES_FILE):
        (folder / listing.format(stem=name)).unlink(missing_ok=True)
    text, bodies = corrected_deck(text, folder, name)
    (folder / f"{name}.cir").write_text(text)
    with open(folder / f"{name}.log", "w") as stdout, open(folder / f"{name}.err", "w") as stderr:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=stdout,
                                    stderr=stderr, timeout=CRASH_GUARD_S)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice of {name} hung, stopped after {CRASH_GUARD_S} s") from None
    if result.returncode != 0:
        raise RuntimeError(f"ngspice of {name} failed (exit {result.returncode}), see {folder / (name + '.err')}")
    verify(folder, bodies, name)


def edit_once(text, edits):
    """Apply (pattern, replacement) pairs to a netlist, each matching exactly once."""
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{pattern!r} matched {count} times in the netlist, not once")
    return text
