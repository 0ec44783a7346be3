# ----------------------------------------------------------------------------
# settle.py  settling, kick pulses and node peak of a start-up run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import NotSettled, kick_pulses, node_peak, read_wrdata, read_wrdata_all, settle_time

KICK = "v(xdut.xstartup.kick)"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settle: SIGNOFF_DIR is not set")
    folder = Path(folder)

    try:
        data = read_wrdata(folder / "settle.dat", ["time", "v(vdd)", "v(vref)", KICK])
        pulses = kick_pulses(data["time"], data["v(vdd)"], data[KICK])

        # first microsecond, every circuit node
        # Names with # are branch currents and the devices' own inner nodes.
        vectors = read_wrdata_all(folder / "nodes_1us.dat")
        if "vdd" not in vectors:
            raise ValueError(f"{folder / 'nodes_1us.dat'}: no vector vdd")
        nodes = {name: column for name, column in vectors.items() if name != "time" and "#" not in name}
        highest, peak, excess = node_peak(vectors["time"], vectors["vdd"], nodes)

        try:
            settle = settle_time(data["time"], data["v(vdd)"], data["v(vref)"])
        except NotSettled as error:
            settle = error.lower_bound
            print(f"settle: {error}; the record after the supply is up, {settle * 1e6:.6g} us, is printed as a lower bound")
    except (OSError, ValueError) as error:
        sys.exit(f"settle: {error}")

    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"vref_final_v = {data['v(vref)'][-1]:.6g}")
    print(f"kick_pulses = {pulses}")
    print(f"node_max_1us_v = {peak:.4f}")
    print(f"node_over_vdd_1us_mv = {excess * 1e3:.3f}")
    print(f"settle: {highest} rises furthest above vdd in the first microsecond")


if __name__ == "__main__":
    main()
