# ----------------------------------------------------------------------------
# loop.py  loop gain by Tian's two injections, and margins
# ----------------------------------------------------------------------------

import numpy as np


def return_ratio(v_driver, v_load, i_source):
    """Loop gain T from the two injection runs at one cut.

    v_driver, v_load: node voltages on either side of the probe with the
    series voltage injected (run 1). i_source: ngspice's current through the
    probe's voltage source, from the load side to the driver side, with a
    unit current injected into the driver side (run 2).
    """
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_source = np.asarray(i_source, dtype=complex)
    if not (v_driver.size and v_driver.shape == v_load.shape == i_source.shape):
        raise ValueError("injection runs are empty or of unequal length")
    if not np.all(np.isfinite(v_driver) & np.isfinite(v_load) & np.isfinite(i_source)):
        raise ValueError("injection runs hold a NaN or infinity")

    # Middlebrook's combination of voltage and current injection
    t_voltage = -v_driver / v_load
    i_load = -i_source
    t_current = (1.0 - i_load) / i_load
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def margins(freq, gain):
    """Phase margin, gain margin, unity-gain frequency and gain at 1 kHz.

    gain is the complex loop gain, positive at low frequency for negative
    feedback. Raises where the loop never crosses unity gain.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 3 or freq.shape != gain.shape:
        raise ValueError("need at least three frequencies, one gain each")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(gain)):
        raise ValueError("frequencies must rise and gains be finite")
    if gain[0].real <= 0:
        raise ValueError("loop gain is not positive at the lowest frequency: the feedback is not negative")

    mag_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(freq)

    below = np.nonzero((mag_db[:-1] >= 0) & (mag_db[1:] < 0))[0]
    if below.size == 0:
        raise ValueError("loop gain never crosses 0 dB in the sweep")
    k = below[0]
    share = mag_db[k] / (mag_db[k] - mag_db[k + 1])
    ugf = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
    phase_at_ugf = phase[k] + share * (phase[k + 1] - phase[k])

    # gain margin at the first -180 degree crossing, if the sweep reaches it
    gain_margin = np.inf
    past = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if past.size:
        j = past[0]
        share = (phase[j] + 180) / (phase[j] - phase[j + 1])
        gain_margin = -(mag_db[j] + share * (mag_db[j + 1] - mag_db[j]))

    if not freq[0] <= 1e3 <= freq[-1]:
        raise ValueError("the sweep does not reach 1 kHz")
    gain_1k = np.interp(3.0, logf, mag_db)

    return {
        "phase_margin_deg": 180.0 + phase_at_ugf,
        "gain_margin_db": gain_margin,
        "ugf_hz": ugf,
        "loop_gain_1k_db": gain_1k,
    }


def read_ac(path):
    """Frequency and complex vectors of an ngspice wrdata file of an AC run.

    The file is written with wr_singlescale and wr_vecnames, so each complex
    vector takes two columns (real, imaginary) under the same name.
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 3 or header[0] != "frequency" or len(header) % 2 == 0:
        raise ValueError(f"{path}: header is not that of a complex AC wrdata file")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ValueError(f"{path}: rows do not match the header")

    vectors = {}
    for column in range(1, len(header), 2):
        name = header[column]
        if header[column + 1] != name:
            raise ValueError(f"{path}: column {name} has no imaginary part")
        vectors[name] = table[:, column] + 1j * table[:, column + 1]
    return table[:, 0], vectors
