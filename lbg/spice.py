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
# from the nodeset guesses, then source stepping, then a bounded transient.
OP_SEARCH = Path(__file__).resolve().parents[1] / "bench" / "op_search.spice"
NODESET = Path(__file__).resolve().parents[1] / "bench" / "nodeset.spice"

# Operating points from a transient
# The search prints one count each time it runs. ngspice notes each start of
# its own transient operating point, which every run turns off.
SEARCH_COUNT = re.compile(r"^op_transient\s*=(.*)$")
SEARCH_ECHO = 'echo "op_transient = $op_transient"'
OWN_TRANSIENT = "Transient op started"
OWN_TRANSIENT_OFF = ".control\noptran 1 1 1 0 0 0\n.endc"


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


def transient_points(log_text, err_text, searches):
    """Operating points of a run that came from a transient: the counts that
    its searches printed, which must number exactly searches, and every
    transient operating point that ngspice started on its own."""
    counts = []
    for line in log_text.splitlines():
        match = SEARCH_COUNT.match(line.strip())
        if not match:
            continue
        value = match.group(1).strip()
        if not value.isdigit():
            raise ValueError(f"unreadable operating-point count {line.strip()!r}")
        counts.append(int(value))
    if len(counts) != searches:
        raise ValueError(f"{len(counts)} operating-point searches reported a count, {searches} ran")
    own = log_text.count(OWN_TRANSIENT) + err_text.count(OWN_TRANSIENT)
    return sum(counts) + own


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


def run_deck(folder, name, text, searches=None):
    """Write NAME.cir into folder, with the res_xhigh_po model, and run it;
    raises unless ngspice exits 0 and built one model body a unit. Returns
    how many operating points came from a transient. searches is how many
    times the deck runs the operating-point search, by default as often as
    it holds the search's count line."""
    for listing in (ALL_BODIES_FILE, NAMED_BODIES_FILE):
        (folder / listing.format(stem=name)).unlink(missing_ok=True)
    if searches is None:
        searches = text.count(SEARCH_ECHO)

    # ngspice's own transient operating point has no least time step inside
    # an op, so every run turns it off before its own control lines.
    title, _, body = text.partition("\n")
    text = "\n".join([title, OWN_TRANSIENT_OFF, body])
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
    try:
        return transient_points((folder / f"{name}.log").read_text(), (folder / f"{name}.err").read_text(), searches)
    except ValueError as error:
        raise RuntimeError(f"{name}: {error}") from None


def transient_failure(bench, corner, count):
    """The plain message of a bench whose operating points came from a transient."""
    return (f"{bench} at corner {corner}: {count} operating point(s) came from the transient fallback, "
            "so its figures are not taken")


def report_transient(bench, corner, count):
    """Print a bench's count of operating points from the transient fallback,
    and stop the bench with a plain message where there is any."""
    print(f"op_transient = {count}")
    if count:
        sys.exit(transient_failure(bench, corner, count))


def edit_once(text, edits):
    """Apply (pattern, replacement) pairs to a netlist, each matching exactly once."""
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"{pattern!r} matched {count} times in the netlist, not once")
    return text
