# ----------------------------------------------------------------------------
# loop.py  margins of the error loop from the probe runs
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())
from lbg.loop import margins, read_ac, return_ratio  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    freq, voltage_run = read_ac(os.path.join(folder, "loop_voltage.dat"))
    freq_current, current_run = read_ac(os.path.join(folder, "loop_current.dat"))
    if len(freq) != len(freq_current) or any(freq != freq_current):
        raise ValueError("the two injection runs have different frequencies")

    gain = return_ratio(voltage_run["v(drive)"], voltage_run["v(vref)"], current_run["i(vprobe)"])
    for name, value in margins(freq, gain).items():
        if value == float("inf"):
            print(f"{name}: the phase stays above -180 degrees up to {freq[-1]:.3g} Hz")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"loop: {error}")
