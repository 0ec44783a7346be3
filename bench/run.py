# ----------------------------------------------------------------------------
# run.py  plain bench deck with the resistor correction
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lbg.resistor import CorrectionError  # noqa: E402
from lbg.spice import SEARCH_COUNT, corner_environment, run_deck, report_transient  # noqa: E402

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", flags=re.IGNORECASE)


def inline(text, depth=0):
    """The deck with the project's includes read in, paths from the root."""
    if depth > 8:
        raise ValueError("includes nested more than 8 deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line.strip())
        if not match or Path(match.group(1)).is_absolute():
            lines.append(line)
            continue
        path = ROOT / match.group(1)
        if not path.exists():
            raise ValueError(f"included file {match.group(1)} is missing")
        lines.append(f"* {match.group(1)}")
        lines.append(inline(path.read_text(), depth + 1))
    return "\n".join(lines)


def assemble(deck_text, header, netlist):
    """Title, the corner's header and cells, then the deck's own lines."""
    title, _, body = deck_text.partition("\n")
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', inline(body), ""])


def figures(log_text):
    """The deck's printed figures and its own error lines."""
    found, errors = [], []
    for line in log_text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith("error"):
            errors.append(stripped)
        elif FIGURE.match(stripped) and not SEARCH_COUNT.match(stripped):
            found.append(stripped)
    return found, errors


def main():
    parser = argparse.ArgumentParser(description="Run a plain bench deck at the corner signoff gives.")
    parser.add_argument("deck")
    parser.add_argument("--post", help="script that reads the run's files and prints more figures")
    arguments = parser.parse_args()

    deck = ROOT / arguments.deck
    name = deck.stem
    folder, header, netlist, _, _ = corner_environment(name)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        text = assemble(deck.read_text(), header, netlist)
        transient = run_deck(folder, name, text)
        found, errors = figures((folder / f"{name}.log").read_text())
    except (OSError, ValueError, RuntimeError, CorrectionError) as error:
        sys.exit(f"{name} at corner {corner}: {error}")

    for line in found:
        print(line)
    report_transient(name, corner, transient)
    if errors:
        sys.exit(f"{name} at corner {corner}: " + "; ".join(errors))

    posted = []
    if arguments.post:
        result = subprocess.run([sys.executable, str(ROOT / arguments.post)], cwd=ROOT,
                                capture_output=True, text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        if result.returncode != 0:
            sys.exit(f"{name} at corner {corner}: {arguments.post} failed (exit {result.returncode})")
        posted = [line for line in result.stdout.splitlines() if FIGURE.match(line.strip())]

    if not found and not posted:
        sys.exit(f"{name} at corner {corner}: the run printed no figure")


if __name__ == "__main__":
    main()
