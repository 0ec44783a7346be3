# ----------------------------------------------------------------------------
# test_integration_deck.py  the datasheet's plain deck prints VREF
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "doc" / "integration_tt.sp"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
TIMEOUT_S = 300
VREF_RANGE = (1.17, 1.23)


def vref_of(log):
    found = re.findall(r"^v\(vref\) = (\S+)\s*$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the run printed VREF {len(found)} times, not once")
    return float(found[0])


def test_vref_is_read_once():
    assert vref_of("Doing analysis\nv(vref) = 1.227954e+00\n") == pytest.approx(1.227954)
    for log in ("", "v(vref) = \n", "v(vref) = 1.2\nv(vref) = 1.3\n"):
        with pytest.raises(ValueError):
            vref_of(log)


def test_deck_prints_vref_at_tt(tmp_path):
    program = shutil.which("ngspice")
    if program is None:
        raise RuntimeError("ngspice is not on PATH")
    text = DECK.read_text().replace("/opt/pdk", PDK_ROOT)
    deck = tmp_path / DECK.name
    deck.write_text(text)
    # the deck's own paths are from the project's root
    result = subprocess.run([program, "-b", str(deck)], cwd=ROOT, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    assert result.returncode == 0, result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, flags=re.IGNORECASE | re.MULTILINE)
    low, high = VREF_RANGE
    assert low < vref_of(result.stdout) < high
