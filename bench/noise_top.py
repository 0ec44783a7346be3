# ----------------------------------------------------------------------------
# noise_top.py  largest output noise contributors at 1 kHz
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())
from lbg.noise import corrections_of, grouped_contributors, read_densities  # noqa: E402


def main():
    folder = os.environ["SIGNOFF_DIR"]
    densities = read_densities(os.path.join(folder, "noise_1k.txt"))
    with open(os.path.join(folder, "noise.cir")) as handle:
        corrections = corrections_of(handle.read())
    if not corrections:
        raise ValueError("noise.cir holds no res_xhigh_po correction")
    total = densities["onoise_spectrum"]
    for rank, (element, value) in enumerate(grouped_contributors(densities, corrections), start=1):
        print(f"contributor {rank}: {element} {value * 1e9:.1f} nV/rtHz, {100 * (value / total) ** 2:.0f} % of the power")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"noise_top: {error}")
