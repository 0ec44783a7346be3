# ----------------------------------------------------------------------------
# offset_start.py  start-up with the pair's offset of either sign
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import NotSettled, read_wrdata, settle_time
from lbg.spice import corner_environment, run_deck, report_transient

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit" / "lectern_bandgap.spice"
CORE_SCHEMATIC = ROOT / "circuit" / "lbg_core.spice"
FIXTURE = Path(__file__).resolve().parent / "fixture.spice"

# Above 3 sigma of the amplifier's input offset: 0.24 mV for the pair and
# about 0.15 mV for the degenerated load mirror, in squares.
OFFSET_V = 1.0e-3

# Supply ramps. The loop settles in microseconds, so at 10 ms every node
# follows the supply as it would at any slower ramp, and the kick fires and
# releases while vdd is still near 1 V.
RAMPS_S = {"ramp": 1e-3, "slow_ramp": 10e-3}


def offset_netlist(text, offset, fingers):
    """The cells with a source in series with the gates of M2's fingers,
    raising node a's side. The fingers are found by their nets (drain and
    source x and tail either way round, gate a, well tail), which holds for
    the schematic and for the extraction alike."""
    lines, count, inside, placed = [], 0, False, False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "lbg_core"
        elif inside and words and words[0].lower() == ".ends":
            lines.append(f"Voffset a_offset a dc {offset:.6g}")
            inside, placed = False, True
        elif (inside and len(words) > 5 and words[0][0] in "xX" and words[2] == "a" and words[4] == "tail"
                and {words[1], words[3]} == {"x", "tail"} and "pfet_01v8_lvt" in words[5]):
            words[2] = "a_offset"
            line = " ".join(words)
            count += 1
        lines.append(line)
    if not placed:
        raise ValueError("the cells hold no lbg_core")
    if count != fingers:
        raise ValueError(f"{count} fingers with gate a between x and tail, where M2 has {fingers}")
    return "\n".join(lines) + "\n"


def schematic_fingers():
    """M2's fingers in the schematic, which the extraction must match."""
    return len(re.findall(r"^XM2_\d+\s", CORE_SCHEMATIC.read_text(), flags=re.MULTILINE))


def deck(header, netlist, start):
    """start is 'ramp' or 'slow_ramp' (supply ramped over 1 or 10 ms) or
    'restart' (supply up, vref at 0.3 V, x high so M6 conducts)."""
    if start in RAMPS_S:
        ramp = RAMPS_S[start]
        supply = f"vsup  sup  0  pwl(0 0 {ramp:g} {{vdd}})"
        analysis = f".tran 50n {ramp + 400e-6:g} 0 {min(ramp / 50, 20e-6):g}"
        initial = ""
    else:
        supply = "vsup  sup  0  {vdd}"
        # Without uic every node not held starts from the operating point
        # with these held, so the tap segments' inner nodes start where the
        # taps are. With uic they started at zero and the transient's first
        # point put the string near -90 V, a false root (design note 3.11).
        analysis = ".tran 20n 400u 0 0.5u"
        # With no current in the core, nodes a and b and the tap string sit
        # at VREF too.
        taps = " ".join(f"v(xdut.tap{k})=0.3" for k in range(16))
        initial = (".ic v(vref)=0.3 v(xdut.xcore.a)=0.3 v(xdut.xcore.b)=0.3 v(xdut.x)=1.0"
                   f" v(xdut.tail)=0 v(xdut.pbias)={{vdd}}\n.ic {taps}")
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
    results, transient = [], 0
    try:
        for sign, label in ((1, "plus"), (-1, "minus")):
            cells = folder / f"cells_{label}.spice"
            cells.write_text(offset_netlist(netlist.read_text(), sign * OFFSET_V, schematic_fingers()))
            for start in (*RAMPS_S, "restart"):
                name = f"{start}_{label}"
                (folder / f"{start}.dat").unlink(missing_ok=True)
                transient += run_deck(folder, name, deck(header, cells, start))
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
    report_transient("offset_start", corner, transient)


if __name__ == "__main__":
    main()
