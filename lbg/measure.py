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


def _record(t, *columns):
    """A transient record: at least two samples, time increasing."""
    t, *columns = _arrays(t, *columns)
    if len(t) < 2:
        raise ValueError("fewer than two samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return (t, *columns)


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
    t, vdd, vref = _record(t, vdd, vref)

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
# Start-up kick pulses
# ----------------------------------------------------------------------------

def kick_pulses(t, vdd, kick, floor=0.5):
    t, vdd, kick = _record(t, vdd, kick)
    powered = vdd > floor
    if not powered.any():
        raise ValueError(f"the supply never rises above {floor:g} V")

    # High above 0.6 vdd and low again only below 0.4 vdd, so a slow edge
    # through the middle counts once. Below the floor no gate switches.
    pulses, high = 0, False
    for level, supply in zip(kick[powered], vdd[powered]):
        if not high and level > 0.6 * supply:
            high, pulses = True, pulses + 1
        elif high and level < 0.4 * supply:
            high = False
    return pulses


# ----------------------------------------------------------------------------
# Node voltages above the supply
# ----------------------------------------------------------------------------

def node_peak(t, vdd, nodes, window=1e-6):
    """(name, peak, excess): the node that rises furthest above vdd within
    the record's first window, the highest node voltage there, and that
    node's largest excess over vdd at the same instant, all in V."""
    if not nodes:
        raise ValueError("no node voltages")
    t, vdd, *columns = _arrays(t, vdd, *nodes.values())
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    if t[-1] - t[0] < window:
        raise ValueError(f"record of {t[-1] - t[0]:.3g} s is shorter than the {window:.3g} s window")

    inside = t <= t[0] + window
    excess = [float(np.max(column[inside] - vdd[inside])) for column in columns]
    worst = int(np.argmax(excess))
    peak = max(float(np.max(column[inside])) for column in columns)
    return list(nodes)[worst], peak, excess[worst]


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

def _read_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0].split()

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
    return header, np.array(rows)


def read_wrdata(path, names):
    header, table = _read_table(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no vector {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in names}


def read_wrdata_all(path):
    """Every vector of a file that 'wrdata FILE all' wrote. ngspice repeats
    the time column before each group of vectors, and the repeats must agree."""
    header, table = _read_table(path)
    if header[0] != "time":
        raise ValueError(f"{path}: the first column is not time")

    data = {}
    for number, name in enumerate(header):
        if name not in data:
            data[name] = table[:, number]
        elif name != "time" or not np.array_equal(data[name], table[:, number]):
            raise ValueError(f"{path}: vector {name} appears twice")
    return data
