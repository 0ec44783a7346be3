# ----------------------------------------------------------------------------
# lde.py  alpha matching of the pair and mirror strips
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import lde  # noqa: E402
from layout.stack import StackError  # noqa: E402


def figures(core):
    """Figures of the kept orders; a group with none kept gives its best.

    The moments are those of the first device minus the second (M1 - M2,
    M3 - M4): first moments in um, second moments in um2.
    """
    results = {"alpha_mismatch_pct": core.alpha_mismatch_pct()}
    for group, kept, best in (("pair", core.pair_kept, core.pair_best), ("mirror", core.mirror_kept, core.mirror_best)):
        chosen = kept or best
        for name in chosen.devices:
            results[f"{group}_alpha_{name.lower()}_um"] = chosen.alpha[name]
            results[f"{group}_sa_{name.lower()}_um"] = chosen.sa[name]
            results[f"{group}_sb_{name.lower()}_um"] = chosen.sb[name]
        results[f"{group}_alpha_mismatch_pct"] = chosen.difference_pct
        for axis, value, unit in zip(("dx", "dy", "dxx", "dyy"), chosen.moments, ("um", "um", "um2", "um2")):
            results[f"{group}_moment_{axis}_{unit}"] = round(value, 6) + 0.0
        results[f"{group}_best_mismatch_pct"] = best.difference_pct
        results[f"{group}_kept_orders"] = 1 if kept else 0
    return results


def main():
    try:
        core = lde.core()
    except (OSError, SyntaxError, ValueError, StackError) as error:
        sys.exit(f"lde: {error}")

    for line in lde.report(core):
        print(line)
    for name, value in figures(core).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
