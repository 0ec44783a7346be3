# ----------------------------------------------------------------------------
# noise_top.py  largest output noise contributors at 1 kHz
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
from lbg.noise import check_model_bodies, extracted_elements, grouped_contributors, read_densities  # noqa: E402
from lbg.resistor import NAMED_BODIES_FILE, CorrectionError  # noqa: E402


def report(folder, netlist, circuits, count=5):
    """Lines naming the largest elements, their density and share of the power."""
    folder = Path(folder)
    densities = read_densities(folder / "noise_1k.txt")
    deck = (folder / "noise.cir").read_text()
    check_model_bodies(densities, folder / NAMED_BODIES_FILE.format(stem="noise"))
    extracted = extracted_elements(deck, Path(netlist).read_text(),
                                   lambda cell: (Path(circuits) / f"{cell}.spice").read_text())
    total = densities["onoise_spectrum"]
    if not total > 0:
        raise ValueError(f"onoise_spectrum is {total}")

    lines = []
    shares = 0.0
    ranked = grouped_contributors(densities, count, extracted)
    for rank, (element, value) in enumerate(ranked, start=1):
        share = 100 * (value / total) ** 2
        shares += share
        lines.append(f"contributor {rank}: {element} {value * 1e9:.1f} nV/rtHz, {share:.1f} % of the power")
    grouping = (f"extracted {', '.join(sorted(extracted))} grouped by kind and nets" if extracted
                else "grouped by instance name")
    lines.append(f"contributors: the {len(ranked)} largest carry {shares:.1f} % of the power; {grouping}")
    return lines


def main():
    for line in report(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_NETLIST"], "circuit"):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, CorrectionError) as error:
        sys.exit(f"noise_top: {error}")
