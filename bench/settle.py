# ----------------------------------------------------------------------------
# settle.py  settling time of a start-up run
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import NotSettled, read_wrdata, settle_time


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("settle: SIGNOFF_DIR is not set")

    try:
        data = read_wrdata(Path(folder) / "settle.dat", ["time", "v(vdd)", "v(vref)"])
        settle = settle_time(data["time"], data["v(vdd)"], data["v(vref)"])
    except NotSettled as error:
        settle = error.lower_bound
        print(f"settle: {error}; the record after the supply is up, {settle * 1e6:.6g} us, is printed as a lower bound")
    except (OSError, ValueError) as error:
        sys.exit(f"settle: {error}")

    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"vref_final_v = {data['v(vref)'][-1]:.6g}")


if __name__ == "__main__":
    main()
