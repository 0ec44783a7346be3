# ----------------------------------------------------------------------------
# offset_start.py  start-up with the pair's offset of either sign
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import NotSettled, read_wrdata, settle_time
from lbg.spice import corner_environment, edit_once, run_deck

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit" / "lectern_bandgap.spice"
FIXTURE = Path(__file__).resolve().parent / "fixture.spice"

# Above 3 sigma of the amplifier's input offset: 0.24 mV for the pair and
# about 0.15 mV for the degenerated load mirror, in squares.
OFFSET_V = 1.0e-3
RAMP_S = 1e-3


def offset_netlist(text, offset):
    """The cells with a source in series with the gates of M2's fingers,
    raising node a's side."""
    fingers = len(re.findall(r"^XM2_\d+\s", text, flags=re.MULTILINE))
    text, count = re.subn(r"^(XM2_\d+\s+x\s+)a(\s+tail\s+tail\s)", r"\1a_offset\2", text, flags=re.MULTILINE)
    if count == 0 or count != fingers:
        raise ValueError(f"{count} of {fingers} M2 fingers have their gate on node a")
    return edit_once(text, [(r"^\.ends lbg_core\b", f"Voffset a_offset a dc {offset:.6g}\n.ends lbg_core")])


def deck(header, netlist, start):
    """start is 'ramp' (supply ramped over 1 ms) or 'restart' (supply up,
    vref at 0.3 V, x high so M6 conducts)."""
    if start == "ramp":
        supply = f"vsup  sup  0  pwl(0 0 {RAMP_S:g} {{vdd}})"
        analysis = f".tran 50n {RAMP_S + 400e-6:g} 0 {RAMP_S / 50:g}"
        initial = ""
    else:
        supply = "vsup  sup  0  {vdd}"
        analysis = ".tran 20n 400u 0 0.5u uic"
        # With no current in the core, nodes a and b sit at VREF too.
        initial = (".ic v(vref)=0.3 v(xdut.xcore.a)=0.3 v(xdut.xcore.b)=0.3 v(xdut.x)=1.0"
                   " v(xdut.tail)=0 v(xdut.pbias)={vdd}")
    return "\n".join([
        f"lectern_bandgap start-up with offset, {start}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{CIRCUIT}"',
        FIXTURE.read_text(),
        supply,
        "rsup  sup  vdd  1",
        initial,
        ".save v(vdd) v(vref)",
        analysis,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {start}.dat v(vdd) v(vref)",
        ".endc",
        ".end",
        "",
    ])


def main():
    folder, header, netlist, vdd, temp = corner_environment("offset_start")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    results = []
    try:
        for sign, label in ((1, "plus"), (-1, "minus")):
            cells = folder / f"cells_{label}.spice"
            cells.write_text(offset_netlist(netlist.read_text(), sign * OFFSET_V))
            for start in ("ramp", "restart"):
                name = f"{start}_{label}"
                (folder / f"{start}.dat").unlink(missing_ok=True)
                run_deck(folder, name, deck(header, cells, start))
                data = read_wrdata(folder / f"{start}.dat", ["time", "v(vdd)", "v(vref)"])
                try:
                    settle = settle_time(data["time"], data["v(vdd)"], data["v(vref)"])
                except NotSettled as error:
                    print(f"{name}: {error}; the record after the supply is up is printed as a lower bound")
                    settle = error.lower_bound
                results.append((name, settle))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"offset_start at corner {corner}: {error}")

    for name, settle in results:
        print(f"{name}_us = {settle * 1e6:.6g}")
        print(f"settle_us = {settle * 1e6:.6g}")


if __name__ == "__main__":
    main()
