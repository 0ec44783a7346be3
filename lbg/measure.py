# ----------------------------------------------------------------------------
# measure.py  settling, box TC, trim steps and wrdata reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _arrays(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    if length == 0:
        raise ValueError("empty record")
    if any(array.ndim != 1 or len(array) != length for array in arrays):
        raise ValueError("arrays of unequal length")
    if any(np.isnan(array).any() for array in arrays):
        raise ValueError("record holds a NaN")
    return arrays


# ----------------------------------------------------------------------------
# Settling after the supply ramp
# ----------------------------------------------------------------------------

class NotSettled(ValueError):
    """A well-formed record in which vref never settles: a measured failure.

    lower_bound is the record's length after the supply is up, which the
    settling time exceeds.
    """

    def __init__(self, message, lower_bound):
        super().__init__(message)
        self.lower_bound = lower_bound

def settle_time(t, vdd, vref, tol=0.01):
    t, vdd, vref = _arrays(t, vdd, vref)
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")

    # supply up
    vdd_final = vdd[-1]
    supply_up = np.flatnonzero(np.abs(vdd - vdd_final) <= 1e-3 * abs(vdd_final))[0]

    vref_final = vref[-1]
    if not 1.0 <= vref_final <= 1.4:
        raise NotSettled(f"final vref {vref_final:.4g} V is no bandgap output, the circuit did not start",
                         float(t[-1] - t[supply_up]))

    # last sample outside the band
    excess = np.abs(vref - vref_final) - tol * vref_final
    outside = np.flatnonzero(excess > 0)
    if len(outside) == 0 or outside[-1] < supply_up:
        return 0.0
    last = outside[-1]
    if t[last] >= t[0] + 0.9 * (t[-1] - t[0]):
        raise NotSettled("vref is still outside the band in the last 10 % of the record",
                         float(t[-1] - t[supply_up]))

    # Interpolate the band edge between the last sample outside and the first
    # one inside, so the figure does not step with the simulator's time grid.
    share = excess[last] / (excess[last] - excess[last + 1])
    entry = t[last] + share * (t[last + 1] - t[last])
    return float(entry - t[supply_up])


# ----------------------------------------------------------------------------
# Box temperature coefficient
# ----------------------------------------------------------------------------

def box_tc_ppm(temps, volts):
    temps, volts = _arrays(temps, volts)
    if len(temps) < 3:
        raise ValueError("fewer than three temperatures")
    if np.any(np.diff(temps) <= 0):
        raise ValueError("temperatures are unsorted or repeated")
    if not temps[0] <= 27 <= temps[-1]:
        raise ValueError("temperature range does not reach 27 C")

    nominal = np.interp(27.0, temps, volts)
    if nominal <= 0:
        raise ValueError("voltage at 27 C is not positive")
    spread = volts.max() - volts.min()
    return float(spread / (nominal * (temps[-1] - temps[0])) * 1e6)


# ----------------------------------------------------------------------------
# Trim steps
# ----------------------------------------------------------------------------

def trim_steps(volts_by_code):
    (volts,) = _arrays(volts_by_code)
    if len(volts) != 16:
        raise ValueError(f"{len(volts)} codes, not 16")

    # VREF rises with the code, so a reversed or swapped tap shows as a
    # negative least step and a large most step.
    steps = np.diff(volts)
    mean = (volts[15] - volts[0]) / 15
    return float(mean), steps, float(steps.min()), float(steps.max())


# ----------------------------------------------------------------------------
# ngspice wrdata reader
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no rows")

    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}
