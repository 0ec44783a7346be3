# ----------------------------------------------------------------------------
# placement.py  VREF with the placement netlist of lbg_core
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import lde  # noqa: E402
from layout.stack import StackError  # noqa: E402
from lbg.resistor import CorrectionError  # noqa: E402
from lbg.spice import corner_environment, op_search_deck, run_deck, report_transient  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit" / "lectern_bandgap.spice"
CORE_SCHEMATIC = ROOT / "circuit" / "lbg_core.spice"
STRESS = re.compile(r"\s+s[ab]=\S+", re.IGNORECASE)
FIXTURE = ROOT / "bench" / "fixture.spice"
VREF_RANGE = (1.1, 1.3)
FOUND = re.compile(r"^vref_op = (\S+)\s*$", re.MULTILINE)


def with_core(cells, core):
    """The cells with their own lbg_core, schematic or extracted, swapped for core."""
    before, _, after = lde.split_subckt(cells, "lbg_core")
    return "\n".join([before.rstrip("\n"), after.strip("\n"), "", core])


def stress_free(core):
    """The schematic core with sa and sb taken off every finger, so BSIM4
    applies no stress term to it."""
    lines = [STRESS.sub("", line) if re.match(r"^XM[1-4]_", line) else line for line in core.splitlines()]
    return "\n".join(lines) + "\n"


def deck(header, cells):
    low, high = VREF_RANGE
    return "\n".join([
        "lectern_bandgap placement: VREF at code 8",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{CIRCUIT}"',
        FIXTURE.read_text(),
        "",
        "* supply",
        "vsup  sup  0    {vdd}",
        "rsup  sup  vdd  1",
        "",
        op_search_deck(),
        ".control",
        "set numdgt=9",
        f"if vref_op > {low} & vref_op < {high}",
        "  print vref_op",
        "else",
        '  echo "vref is $&vref_op V, not near 1.2 V"',
        "end",
        ".endc",
        ".end",
        "",
    ])


def vref_of(log_text, name):
    found = FOUND.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} operating points near 1.2 V, not one")
    return float(found[0])


def main():
    folder, header, netlist, _, _ = corner_environment("placement")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        core_figures = lde.core()
        _, schematic, _ = lde.split_subckt(CORE_SCHEMATIC.read_text(), "lbg_core")
        cores = {
            "placement": "* lbg_core of the placement\n" + lde.placement_core(schematic, core_figures),
            "stress_free": "* lbg_core without stress terms\n" + stress_free(schematic),
        }
        runs = {"netlist": netlist}
        for name, core in cores.items():
            runs[name] = folder / f"cells_{name}.spice"
            runs[name].write_text(with_core(netlist.read_text(), core))

        results, transient = {}, 0
        for name, cells in runs.items():
            (folder / f"{name}.log").unlink(missing_ok=True)
            count = run_deck(folder, name, deck(header, cells))
            transient += count
            if not count:
                results[name] = vref_of((folder / f"{name}.log").read_text(), name)
    except (OSError, ValueError, RuntimeError, StackError, CorrectionError) as error:
        sys.exit(f"placement at corner {corner}: {error}")
    if transient:
        report_transient("placement", corner, transient)

    print(f"vref_v = {results['placement']:.6g}")
    print(f"vref_stress_free_v = {results['stress_free']:.6g}")
    print(f"vref_shift_mv = {(results['placement'] - results['stress_free']) * 1e3:.4f}")
    print(f"vref_netlist_v = {results['netlist']:.6g}")
    print(f"vref_netlist_shift_mv = {(results['netlist'] - results['placement']) * 1e3:.4f}")
    print("op_transient = 0")


if __name__ == "__main__":
    main()
