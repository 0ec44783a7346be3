# ----------------------------------------------------------------------------
# loop.py  error loop gain by Tian's injections at vref
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.loop import margins, read_ac, return_ratio
from lbg.spice import corner_environment, edit_once, op_search_deck, run_deck, report_transient

CIRCUIT = Path(__file__).resolve().parents[1] / "circuit" / "lectern_bandgap.spice"
FIXTURE = Path(__file__).resolve().parent / "fixture.spice"


def broken_top(text):
    """The top with the amplifier's output on a port of its own, drive.

    Every path around the loop passes the amplifier's output, so the probe
    there breaks the error loop and the bias loop through lbg_bias together.
    """
    return edit_once(text, [
        (r"^\.subckt\s+lectern_bandgap\s+(.*)$", r".subckt lectern_bandgap \1 drive"),
        (r"^(X\w+\s+vdd\s+vss\s+pbias\s+tail\s+x\s+)vref(\s+lbg_amp\s*)$", r"\1drive\2"),
    ])


def deck(header, netlist, loop_top):
    fixture = FIXTURE.read_text().replace(
        "XDUT    vdd 0 vref trim3 trim2 trim1 trim0  lectern_bandgap",
        "XDUT    vdd 0 vref trim3 trim2 trim1 trim0 drive  lectern_bandgap")
    if "drive" not in fixture:
        raise ValueError(f"{FIXTURE} has no lectern_bandgap instance to extend")
    return "\n".join([
        "lectern_bandgap loop: Tian's injections at vref",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{loop_top}"',
        fixture,
        "",
        "* supply",
        "vsup  sup  0    {vdd}",
        "rsup  sup  vdd  1",
        "",
        "* probe between the amplifier's output and the rest of vref",
        "vprobe vref  drive dc 0 ac 0",
        "iprobe 0     drive dc 0 ac 0",
        "",
        op_search_deck(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "if vref_op > 1.1 & vref_op < 1.3",
        "  alter vprobe acmag=1",
        "  ac dec 20 10 100meg",
        "  wrdata loop_voltage.dat v(drive) v(vref)",
        "  alter vprobe acmag=0",
        "  alter iprobe acmag=1",
        "  ac dec 20 10 100meg",
        "  wrdata loop_current.dat i(vprobe)",
        "else",
        "  echo \"error: vref is $&vref_op V, not near 1.2 V\"",
        "end",
        ".endc",
        ".end",
        "",
    ])


def main():
    folder, header, netlist, vdd, temp = corner_environment("loop")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        loop_top = folder / "lectern_bandgap_loop.spice"
        loop_top.write_text(broken_top(CIRCUIT.read_text()))
        for name in ("loop_voltage.dat", "loop_current.dat"):
            (folder / name).unlink(missing_ok=True)
        transient = run_deck(folder, "loop", deck(header, netlist, loop_top))
        if transient:
            report_transient("loop", corner, transient)

        freq, voltage_run = read_ac(folder / "loop_voltage.dat")
        freq_current, current_run = read_ac(folder / "loop_current.dat")
        if len(freq) != len(freq_current) or any(freq != freq_current):
            raise ValueError("the two injection runs have different frequencies")
        gain = return_ratio(voltage_run["v(drive)"], voltage_run["v(vref)"], current_run["i(vprobe)"])
        results = margins(freq, gain)
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        sys.exit(f"loop at corner {corner}: {error}")

    for name, value in results.items():
        if value == float("inf"):
            print(f"{name}: the phase stays above -180 degrees up to {freq[-1]:.3g} Hz")
        else:
            print(f"{name} = {value:.6g}")
    print("op_transient = 0")


if __name__ == "__main__":
    main()
