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
from lbg.spice import corner_environment, op_search_deck, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit" / "lectern_bandgap.spice"
FIXTURE = ROOT / "bench" / "fixture.spice"
VREF_RANGE = (1.1, 1.3)
FOUND = re.compile(r"^vref_op = (\S+)\s*$", re.MULTILINE)


def placement_cells(cells, core_figures):
    """The cells with the schematic's lbg_core dropped and the placement's added."""
    before, subckt, after = lde.split_subckt(cells, "lbg_core")
    return "\n".join([before.rstrip("\n"), after.strip("\n"), "",
                      "* lbg_core of the placement", lde.placement_core(subckt, core_figures)])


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
        placed = folder / "cells_placement.spice"
        placed.write_text(placement_cells(netlist.read_text(), core_figures))

        results = {}
        for name, cells in (("placement", placed), ("schematic", netlist)):
            (folder / f"{name}.log").unlink(missing_ok=True)
            run_deck(folder, name, deck(header, cells))
            results[name] = vref_of((folder / f"{name}.log").read_text(), name)
    except (OSError, ValueError, RuntimeError, StackError, CorrectionError) as error:
        sys.exit(f"placement at corner {corner}: {error}")

    print(f"vref_v = {results['placement']:.6g}")
    print(f"vref_schematic_v = {results['schematic']:.6g}")
    print(f"vref_shift_mv = {(results['placement'] - results['schematic']) * 1e3:.4f}")


if __name__ == "__main__":
    main()
