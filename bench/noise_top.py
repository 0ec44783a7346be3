# ----------------------------------------------------------------------------
# noise_top.py  largest output noise contributors at 1 kHz
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())
from lbg.noise import largest_contributors, read_densities  # noqa: E402


def main():
    densities = read_densities(os.path.join(os.environ["SIGNOFF_DIR"], "noise_1k.txt"))
    total = densities["onoise_spectrum"]
    for rank, (device, value) in enumerate(largest_contributors(densities), start=1):
        print(f"contributor {rank}: {device} {value * 1e9:.1f} nV/rtHz, {100 * (value / total) ** 2:.0f} % of the power")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"noise_top: {error}")
