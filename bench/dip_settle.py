# ----------------------------------------------------------------------------
# dip_settle.py  vref extremes and settling after a supply dip
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import NotSettled, kick_pulses, read_wrdata, settle_time

KICK = "v(xdut.xstartup.kick)"

# A sample more than this share below the final supply is inside the dip.
DIP_TOLERANCE = 1e-3
# A dip shallower than this share of the supply is no dip.
DIP_DEPTH_LEAST = 0.1


def dip_figures(t, vdd, vref):
    """(lowest and highest vref from the dip's start on, settling time in s
    after vdd is back, None or why vref did not settle). A record in which
    vref never settles gives the record's length after the supply is back,
    a lower bound. Raises ValueError on a record without a whole dip."""
    t, vdd, vref = (np.asarray(column, dtype=float) for column in (t, vdd, vref))
    if not len(t) == len(vdd) == len(vref) or len(t) < 2:
        raise ValueError("record of unequal or too few columns")

    vdd_final = vdd[-1]
    inside = np.flatnonzero(vdd < vdd_final * (1 - DIP_TOLERANCE))
    if len(inside) == 0 or vdd.min() > vdd_final * (1 - DIP_DEPTH_LEAST):
        raise ValueError(f"no supply dip in the record (lowest vdd {vdd.min():.4g} V)")
    first, last = inside[0], inside[-1]
    if first == 0:
        raise ValueError("the record starts inside the dip")

    lowest, highest = float(vref[first:].min()), float(vref[first:].max())

    # From the last sample inside the dip, so that settle_time counts from
    # the instant the supply is back.
    try:
        return lowest, highest, settle_time(t[last:], vdd[last:], vref[last:]), None
    except NotSettled as error:
        return lowest, highest, error.lower_bound, str(error)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dip_settle: SIGNOFF_DIR is not set")
    path = Path(folder) / "dip.dat"

    try:
        data = read_wrdata(path, ["time", "v(vdd)", "v(vref)", KICK])
        pulses = kick_pulses(data["time"], data["v(vdd)"], data[KICK])
        lowest, highest, settle, unsettled = dip_figures(data["time"], data["v(vdd)"], data["v(vref)"])
    except (OSError, ValueError) as error:
        sys.exit(f"dip_settle: {error}")

    if unsettled:
        print(f"dip_settle: {unsettled}; the record after the supply is back, {settle * 1e6:.6g} us, "
              "is printed as a lower bound")
    print(f"vref_dip_min_v = {lowest:.6g}")
    print(f"vref_dip_max_v = {highest:.6g}")
    print(f"dip_settle_us = {settle * 1e6:.6g}")
    print(f"dip_kick_pulses = {pulses}")


if __name__ == "__main__":
    main()
