# ----------------------------------------------------------------------------
# lbg_model.py  model of VREF, spread, noise and trim yield
# ----------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lbg.measure import box_tc_ppm  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# The 13 temperatures of the trim bench, 27 C among them
BOX_TEMPS = np.array([-40.0, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125])
NOMINAL_TEMP = 27.0
CODES = np.arange(16)
MIDDLE_CODE = 8
TC_LIMIT_PPM = 50.0

# trim yield population
YIELD_SAMPLES = 1000
YIELD_SEED = 1

# Range searched for the unconstrained best trim. R2a stays positive over it
# because a segment is about a quarter of a unit.
TRIM_SEARCH = (-30.0, 45.0)
TRIM_TOLERANCE = 1e-3

LOW_BAND_HZ = (0.1, 10.0)
POINTS_A_DECADE = 200


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

class ParameterError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


REQUIRED = {
    "temp_c": None,
    "pnp": ["q1", "q8", "beta", "white_per_amp", "flicker_coefficient", "flicker_current_exponent",
            "flicker_frequency_exponent", "sigma_is", "sigma_bf"],
    "resistors": ["tnom_c", "kinds", "r1", "r2b", "r2a", "degeneration", "sigma"],
    "switch": ["r0", "tc1", "tc2", "tnom_c"],
    "pair": ["current", "sides", "sigma_vth"],
    "mirror": ["current", "sides", "sigma_vth"],
    "amplifier": ["reference_temp_c", "offset"],
}
GROUP_KEYS = ["devices", "reference_temp_c", "reference_current", "vbe_reference", "bandgap", "eta", "curvature",
              "ideality", "ideality_slope", "ideality_curvature"]
KIND_KEYS = ["r0", "tc1", "tc2", "width", "length"]
SIDE_KEYS = ["gm", "gms", "white", "flicker", "flicker_exponent"]
SIGMA_KEYS = ["r1", "r2a", "r2b", "degeneration"]


def _need(table, keys, where):
    if not isinstance(table, dict):
        raise ParameterError(f"{where} is not a table")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ParameterError(f"{where} lacks {', '.join(missing)}")


def _numbers(value, where):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        array = None
    if array is None or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{where} is not a finite number")


def check_parameters(parameters):
    _need(parameters, REQUIRED, "the parameter file")
    _numbers(parameters["temp_c"], "temp_c")
    for group, keys in REQUIRED.items():
        if keys is None:
            continue
        _need(parameters[group], keys, group)
    for group in ("q1", "q8"):
        _need(parameters["pnp"][group], GROUP_KEYS, f"pnp.{group}")
        for key in GROUP_KEYS:
            _numbers(parameters["pnp"][group][key], f"pnp.{group}.{key}")
    for name in ("pnp", "switch", "amplifier"):
        for key in REQUIRED[name]:
            if key not in ("q1", "q8"):
                _numbers(parameters[name][key], f"{name}.{key}")

    resistors = parameters["resistors"]
    kinds = resistors["kinds"]
    if not isinstance(kinds, dict) or not kinds:
        raise ParameterError("resistors.kinds is empty")
    for name, kind in kinds.items():
        _need(kind, KIND_KEYS, f"resistor kind {name}")
        for key in KIND_KEYS:
            _numbers(kind[key], f"{name}.{key}")
    codes = resistors["r2a"]
    if not isinstance(codes, list) or len(codes) != len(CODES):
        raise ParameterError(f"resistors.r2a holds no list of {len(CODES)} codes")
    sides = resistors["degeneration"]
    if not isinstance(sides, list) or len(sides) != 2:
        raise ParameterError("resistors.degeneration holds no two sides")
    for where, counts in [("r1", resistors["r1"]), ("r2b", resistors["r2b"]),
                          *[(f"r2a code {code}", counts) for code, counts in enumerate(codes)],
                          *[(f"degeneration side {side}", counts) for side, counts in enumerate(sides)]]:
        if not isinstance(counts, dict) or not counts:
            raise ParameterError(f"resistors.{where} names no element")
        for name, count in counts.items():
            if name not in kinds:
                raise ParameterError(f"resistors.{where} names unknown kind {name}")
            _numbers(count, f"resistors.{where}.{name}")
    _need(resistors["sigma"], SIGMA_KEYS, "resistors.sigma")
    for key in SIGMA_KEYS:
        _numbers(resistors["sigma"][key], f"resistors.sigma.{key}")

    for name in ("pair", "mirror"):
        block = parameters[name]
        _numbers(block["current"], f"{name}.current")
        if not isinstance(block["sides"], list) or len(block["sides"]) != 2:
            raise ParameterError(f"{name}.sides holds no two sides")
        for side in block["sides"]:
            _need(side, SIDE_KEYS, f"{name} side")
            for key in SIDE_KEYS:
                _numbers(side[key], f"{name} side {key}")
        if len(block["sigma_vth"]) != 2:
            raise ParameterError(f"{name}.sigma_vth holds no two sides")
        _numbers(block["sigma_vth"], f"{name}.sigma_vth")
    return parameters


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: garbled parameter file ({error})") from None
    try:
        return check_parameters(parameters)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save_parameters(path, parameters):
    check_parameters(parameters)
    Path(path).write_text(json.dumps(parameters, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c) + KELVIN) / CHARGE


def ideality(temp_c, group):
    """n(T) = n0 + n1 dT + n2 dT^2 about T0. The card's NF drifts with
    temperature, and the small devices near their knee current add more."""
    delta = np.asarray(temp_c) - group["reference_temp_c"]
    return group["ideality"] + group["ideality_slope"] * delta + group["ideality_curvature"] * delta ** 2


def vbe(current, temp_c, group, is_shift=0.0):
    """VBE of a pnp group carrying current in all.

    VBE(I, T) = VG0 - (T/T0)(VG0 - VBE(I0, T0)) - eta VT ln(T/T0) + c (T - T0)^2
                + n(T) VT ln(I/I0),
    with I0 a device's reference current; is_shift is ln(Is/Is nominal).
    """
    temp = np.asarray(temp_c) + KELVIN
    ratio = temp / (group["reference_temp_c"] + KELVIN)
    delta = np.asarray(temp_c) - group["reference_temp_c"]
    vt = thermal_voltage(temp_c)
    per_device = np.asarray(current) / (group["devices"] * group["reference_current"])
    return (group["bandgap"] - ratio * (group["bandgap"] - group["vbe_reference"])
            - group["eta"] * vt * np.log(ratio) + group["curvature"] * delta ** 2
            + ideality(temp_c, group) * vt * (np.log(per_device) - is_shift))


def resistance(element, temp_c, tnom_c):
    """R0 (1 + tc1 dT + tc2 dT^2) about the card's tnom."""
    delta = np.asarray(temp_c) - tnom_c
    return element["r0"] * (1 + element["tc1"] * delta + element["tc2"] * delta ** 2)


def network(counts, temp_c, resistors):
    """A series-parallel string, as equivalent counts of each element kind."""
    kinds = resistors["kinds"]
    return sum(count * resistance(kinds[name], temp_c, resistors["tnom_c"]) for name, count in counts.items())


def r2a_counts(code, resistors):
    """Equivalent element counts of R2a at a code, continued linearly beyond
    codes 0 and 15 for the unconstrained trim."""
    code = np.asarray(code, dtype=float)
    index = np.clip(np.floor(code), 0, len(CODES) - 2).astype(int)
    share = code - index
    counts = {}
    for name in resistors["kinds"]:
        table = np.array([entry.get(name, 0.0) for entry in resistors["r2a"]])
        counts[name] = table[index] + share * (table[index + 1] - table[index])
    return counts


def systematic_offset(temp_c, parameters):
    """The error amplifier's own input offset, node a above node b, as a
    polynomial in temperature about T0."""
    amplifier = parameters["amplifier"]
    delta = np.asarray(temp_c) - amplifier["reference_temp_c"]
    return sum(coefficient * delta ** power for power, coefficient in enumerate(amplifier["offset"]))


def branch_resistances(temp_c, code, parameters):
    """R1, R2a with the closed switch, and R2b."""
    resistors = parameters["resistors"]
    switch = parameters["switch"]
    r1 = network(resistors["r1"], temp_c, resistors)
    r2b = network(resistors["r2b"], temp_c, resistors)
    r2a = network(r2a_counts(code, resistors), temp_c, resistors) + resistance(switch, temp_c, switch["tnom_c"])
    return r1, r2a, r2b


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

OFFSET_KEYS = ("vos", "is_a", "is_c", "r1", "r2a", "r2b")
NEWTON_STEPS = 50
NEWTON_TOLERANCE = 1e-13


def _offsets(offset):
    offset = {} if offset is None else offset
    unknown = set(offset) - set(OFFSET_KEYS)
    if unknown:
        raise ValueError(f"unknown offset {', '.join(sorted(unknown))}")
    return {key: np.asarray(offset.get(key, 0.0), dtype=float) for key in OFFSET_KEYS}


def solve_loop(temp_c, code, parameters, offset=None):
    """Branch currents and VREF with the amplifier holding node a at node b
    plus its systematic offset and vos. Arrays broadcast against each other.

    Both branches hang from VREF, so I1 R2a = I2 R2b - vos, and the loop
    closes on VBE1(I1) = VBE8(I2) + I2 R1 + vos, solved for I2 by Newton.
    """
    q1, q8 = parameters["pnp"]["q1"], parameters["pnp"]["q8"]
    offset = _offsets(offset)
    r1, r2a, r2b = branch_resistances(temp_c, code, parameters)
    r1 = r1 * (1 + offset["r1"])
    r2a = r2a * (1 + offset["r2a"])
    r2b = r2b * (1 + offset["r2b"])
    vos = offset["vos"] + (systematic_offset(temp_c, parameters) if "amplifier" in parameters else 0.0)
    is_a, is_c = offset["is_a"], offset["is_c"]
    vt = thermal_voltage(temp_c)
    r1, r2a, r2b, vos, is_a, is_c, vt, temp_c = np.broadcast_arrays(r1, r2a, r2b, vos, is_a, is_c, vt, temp_c)

    def balance(i2):
        i1 = (i2 * r2b - vos) / r2a
        return vbe(i1, temp_c, q1, is_a) - vbe(i2, temp_c, q8, is_c) - i2 * r1 - vos

    def slope(i2):
        i1 = (i2 * r2b - vos) / r2a
        return ideality(temp_c, q1) * vt * r2b / (r2a * i1) - ideality(temp_c, q8) * vt / i2 - r1

    # start from the PTAT current that the drop across R1 would carry at 5 uA
    guess = np.full(np.shape(r1), 5e-6)
    i2 = np.maximum(guess + balance(guess) / r1, 1e-8)
    for _ in range(NEWTON_STEPS):
        step = balance(i2) / slope(i2)
        i2 = np.maximum(i2 - step, 0.5 * i2)
        if np.all(np.abs(step) <= NEWTON_TOLERANCE * i2):
            break
    else:
        raise ValueError(f"the loop equation did not converge in {NEWTON_STEPS} steps")
    if np.any(i2 * r2b <= vos) or np.any(i2 <= 0):
        raise ValueError("the loop equation has no working point")
    i1 = (i2 * r2b - vos) / r2a
    vb = vbe(i2, temp_c, q8, is_c) + i2 * r1
    return {"vref": vb + i2 * r2b, "i1": i1, "i2": i2, "va": vb + vos, "vb": vb,
            "r1": r1, "r2a": r2a, "r2b": r2b}


def vref(temp_c, code, parameters, offset=None):
    return solve_loop(temp_c, code, parameters, offset)["vref"]


def operating_point(temp_c, code, parameters):
    """The loop as drawn, one temperature and code, by brentq:
        I1 = (VREF - VBE1(I1)) / R2a
        I2 = (VREF - Vb) / R2b,  Vb = VBE8(I2) + I2 R1
    and VREF where node a sits at node b plus the amplifier's offset."""
    q1, q8 = parameters["pnp"]["q1"], parameters["pnp"]["q8"]
    r1, r2a, r2b = (float(value) for value in branch_resistances(temp_c, code, parameters))
    vos = float(systematic_offset(temp_c, parameters)) if "amplifier" in parameters else 0.0

    def node_a(volts):
        i1 = optimize.brentq(lambda i: i * r2a + vbe(i, temp_c, q1) - volts, 1e-15, volts / r2a, xtol=1e-18)
        return i1, volts - i1 * r2a

    def node_b(volts):
        i2 = optimize.brentq(lambda i: i * (r1 + r2b) + vbe(i, temp_c, q8) - volts, 1e-15, volts / (r1 + r2b),
                             xtol=1e-18)
        return i2, volts - i2 * r2b

    # Below the working point node b sits above node a: the ln term outgrows
    # the drop across R1 only at low current.
    volts = optimize.brentq(lambda v: node_a(v)[1] - node_b(v)[1] - vos, 1.0, 1.6, xtol=1e-12)
    (i1, va), (i2, vb) = node_a(volts), node_b(volts)
    return {"vref": volts, "i1": i1, "i2": i2, "va": va, "vb": vb}


def loop_gains(temp_c, code, parameters):
    """Small-signal gains to VREF of a voltage in series with each element.

    Each pnp group is its emitter resistance re = n VT / I. With node a at
    alpha_a VREF and node b at alpha_b VREF,
        alpha_a = re1 / (R2a + re1),  alpha_b = (R1 + re8) / (R2b + R1 + re8)
    and the amplifier's input offset reaches VREF times 1 / (alpha_b - alpha_a).
    """
    point = solve_loop(temp_c, code, parameters)
    vt = thermal_voltage(temp_c)
    re_a = ideality(temp_c, parameters["pnp"]["q1"]) * vt / point["i1"]
    re_c = ideality(temp_c, parameters["pnp"]["q8"]) * vt / point["i2"]
    r1, r2a, r2b = point["r1"], point["r2a"], point["r2b"]
    alpha_a = re_a / (r2a + re_a)
    alpha_b = (r1 + re_c) / (r2b + r1 + re_c)
    gain = 1 / (alpha_b - alpha_a)
    return {
        "amplifier": gain,
        "q1": (1 - alpha_a) * gain,
        "q8": (1 - alpha_b) * gain,
        "r1": (1 - alpha_b) * gain,
        "r2a": alpha_a * gain,
        "r2b": alpha_b * gain,
        "re_a": re_a, "re_c": re_c, "point": point,
    }


# ----------------------------------------------------------------------------
# Temperature coefficient and trim
# ----------------------------------------------------------------------------

def box_tc_rows(temps, volts):
    """box_tc_ppm of every row of volts (last axis over temps)."""
    volts = np.asarray(volts, dtype=float)
    temps = np.asarray(temps, dtype=float)
    if volts.shape[-1] != len(temps):
        raise ValueError("voltage rows do not match the temperatures")
    if np.any(np.diff(temps) <= 0) or not temps[0] <= NOMINAL_TEMP <= temps[-1]:
        raise ValueError("temperatures are unsorted or miss 27 C")
    upper = int(np.searchsorted(temps, NOMINAL_TEMP))
    if temps[upper] == NOMINAL_TEMP:
        nominal = volts[..., upper]
    else:
        share = (NOMINAL_TEMP - temps[upper - 1]) / (temps[upper] - temps[upper - 1])
        nominal = volts[..., upper - 1] + share * (volts[..., upper] - volts[..., upper - 1])
    if np.any(nominal <= 0) or np.isnan(volts).any():
        raise ValueError("voltage at 27 C is not positive")
    spread = volts.max(axis=-1) - volts.min(axis=-1)
    return spread / (nominal * (temps[-1] - temps[0])) * 1e6


def box_tc(code, parameters, offset=None, temps=BOX_TEMPS):
    return box_tc_ppm(temps, vref(temps, code, parameters, offset))


def best_code(parameters, offset=None):
    tcs = [box_tc(code, parameters, offset) for code in CODES]
    return int(np.argmin(tcs)), float(min(tcs))


def _trim_search(parameters, offset, samples):
    """Continuous code of least box TC for each sample: a scan of whole codes
    over the search range, then golden sections around the best of them."""
    temps = BOX_TEMPS[:, None]
    offset = {key: np.asarray(value, dtype=float)[None, :] for key, value in _offsets(offset).items()}

    def tc(code):
        return box_tc_rows(BOX_TEMPS, vref(temps, code[None, :], parameters, offset).T)

    grid = np.arange(TRIM_SEARCH[0], TRIM_SEARCH[1] + 1)
    scan = np.array([tc(np.full(samples, code)) for code in grid])
    best = grid[np.argmin(scan, axis=0)]
    low, high = best - 1.0, best + 1.0
    golden = (math.sqrt(5) - 1) / 2
    while np.max(high - low) > TRIM_TOLERANCE:
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        lower = tc(left) <= tc(right)
        high = np.where(lower, right, high)
        low = np.where(lower, low, left)
    return (low + high) / 2


def best_trim(parameters, offset=None):
    """The unconstrained best trim: the continuous code of least TC, which
    may lie outside 0 to 15."""
    single = {key: np.atleast_1d(value) for key, value in _offsets(offset).items()}
    return float(_trim_search(parameters, single, 1)[0])


# ----------------------------------------------------------------------------
# Spread before trim
# ----------------------------------------------------------------------------

def rss(values):
    return math.sqrt(sum(value ** 2 for value in values))


def degeneration_factor(side, rs):
    """Share of a mirror side's gate drive left by its source resistor,
    1 / (1 + (gm + gmb + gds) Rs)."""
    return 1 / (1 + side["gms"] * rs)


def mirror_input_sigma(parameters, temp_c):
    """Mirror mismatch at the pair's input: each side's threshold and
    degeneration resistor through its degenerated gm, over the pair's gm."""
    pair, mirror = parameters["pair"], parameters["mirror"]
    resistors = parameters["resistors"]
    gm_pair = np.mean([side["gm"] for side in pair["sides"]])
    terms = []
    for side, sigma_vth, counts in zip(mirror["sides"], mirror["sigma_vth"], resistors["degeneration"]):
        rs = network(counts, temp_c, resistors)
        share = degeneration_factor(side, rs)
        terms.append(share * side["gm"] * sigma_vth / gm_pair)
        terms.append(share * side["gms"] * mirror["current"] * rs * resistors["sigma"]["degeneration"] / gm_pair)
    return rss(terms)


def pnp_sigma(parameters, devices):
    """Spread of ln Ic at a fixed emitter current, for a group of devices:
    Is, and BF through Ic = Ie BF / (BF + 1)."""
    pnp = parameters["pnp"]
    per_device = math.hypot(pnp["sigma_is"], pnp["sigma_bf"] / (pnp["beta"] + 1))
    return per_device / math.sqrt(devices)


def source_sigmas(parameters, temp_c=None):
    """1-sigma of each mismatch source in its own unit: the amplifier's input
    offset in V, ln Is of each group, and each resistor's relative error."""
    temp_c = parameters["temp_c"] if temp_c is None else temp_c
    pnp = parameters["pnp"]
    return {
        "vos_pair": math.hypot(*parameters["pair"]["sigma_vth"]),
        "vos_mirror": mirror_input_sigma(parameters, temp_c),
        "is_a": pnp_sigma(parameters, pnp["q1"]["devices"]),
        "is_c": pnp_sigma(parameters, pnp["q8"]["devices"]),
        "r1": parameters["resistors"]["sigma"]["r1"],
        "r2a": parameters["resistors"]["sigma"]["r2a"],
        "r2b": parameters["resistors"]["sigma"]["r2b"],
    }


def offset_terms(parameters, code=MIDDLE_CODE, temp_c=None):
    """1-sigma VREF shift of each source, V."""
    temp_c = parameters["temp_c"] if temp_c is None else temp_c
    sigmas = source_sigmas(parameters, temp_c)
    gains = loop_gains(temp_c, code, parameters)
    point = gains["point"]
    vt = thermal_voltage(temp_c)
    pnp = parameters["pnp"]
    return {
        "pair": gains["amplifier"] * sigmas["vos_pair"],
        "mirror": gains["amplifier"] * sigmas["vos_mirror"],
        "q1": gains["q1"] * ideality(temp_c, pnp["q1"]) * vt * sigmas["is_a"],
        "q8": gains["q8"] * ideality(temp_c, pnp["q8"]) * vt * sigmas["is_c"],
        "r1": gains["r1"] * point["i2"] * point["r1"] * sigmas["r1"],
        "r2a": gains["r2a"] * point["i1"] * point["r2a"] * sigmas["r2a"],
        "r2b": gains["r2b"] * point["i2"] * point["r2b"] * sigmas["r2b"],
    }


def offset_sigma(parameters, code=MIDDLE_CODE, temp_c=None):
    return rss(float(value) for value in offset_terms(parameters, code, temp_c).values())


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def flicker_white(freq, white, flicker, exponent):
    """Power density white + flicker / f^exponent."""
    return white + flicker / np.asarray(freq, dtype=float) ** exponent


def noise_sum(sources):
    """Output density of (gain, density) pairs, each density in unit/rtHz."""
    return np.sqrt(sum((gain * np.asarray(density)) ** 2 for gain, density in sources))


def pnp_current_noise(freq, current, devices, pnp):
    """Current noise density of a group, A^2/Hz: shot noise and the base
    current's flicker, each device at its share of the current."""
    share = current / devices
    white = pnp["white_per_amp"] * share
    flicker = pnp["flicker_coefficient"] * share ** pnp["flicker_current_exponent"]
    return devices * flicker_white(freq, white, flicker, pnp["flicker_frequency_exponent"])


def noise_sources(freq, parameters, temp_c=None, code=MIDDLE_CODE):
    """(group, name, gain, density in V/rtHz at the source) of every source."""
    temp_c = parameters["temp_c"] if temp_c is None else temp_c
    pnp, pair, mirror = parameters["pnp"], parameters["pair"], parameters["mirror"]
    resistors = parameters["resistors"]
    gains = loop_gains(temp_c, code, parameters)
    point = gains["point"]
    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)
    gm_pair = np.mean([side["gm"] for side in pair["sides"]])
    sources = []

    # pair, each side's drain current noise at its own gate
    for number, side in enumerate(pair["sides"], start=1):
        density = np.sqrt(flicker_white(freq, side["white"], side["flicker"], side["flicker_exponent"])) / side["gm"]
        sources.append(("pair", f"m{number}", gains["amplifier"], density))

    # mirror and its degeneration, through the degenerated gm to the pair's input
    for number, (side, counts) in enumerate(zip(mirror["sides"], resistors["degeneration"]), start=3):
        rs = network(counts, temp_c, resistors)
        share = degeneration_factor(side, rs)
        drain = np.sqrt(flicker_white(freq, side["white"], side["flicker"], side["flicker_exponent"]))
        sources.append(("mirror", f"m{number}", gains["amplifier"], share * drain / gm_pair))
        resistor = share * side["gms"] * math.sqrt(four_kt * rs) / gm_pair
        sources.append(("resistors", f"rs{number}", gains["amplifier"], np.full(np.shape(freq), resistor)))

    # pnp groups, current noise across their emitter resistance
    for name, current, devices, re in [("q1", point["i1"], pnp["q1"]["devices"], gains["re_a"]),
                                       ("q8", point["i2"], pnp["q8"]["devices"], gains["re_c"])]:
        density = re * np.sqrt(pnp_current_noise(freq, current, devices, pnp))
        sources.append(("pnp", name, gains[name], density))

    # ratio resistors, the closed switch counted in R2a
    for name in ("r1", "r2a", "r2b"):
        density = np.full(np.shape(freq), math.sqrt(four_kt * float(point[name])))
        sources.append(("resistors", name, gains[name], density))
    return sources


def noise_density(freq, parameters, temp_c=None, code=MIDDLE_CODE, group=None):
    """Output noise density at VREF, V/rtHz, of every source or of one group."""
    sources = [(gain, density) for name, _, gain, density in noise_sources(freq, parameters, temp_c, code)
               if group is None or name == group]
    if not sources:
        raise ValueError(f"no noise source in group {group}")
    return noise_sum(sources)


def integrated_rms(density, low, high, points_a_decade=POINTS_A_DECADE):
    """rms over low to high of a density function of frequency, unit/rtHz."""
    if not 0 < low < high:
        raise ValueError("band edges must be positive and rising")
    count = max(int(points_a_decade * math.log10(high / low)) + 1, 2)
    freq = np.logspace(math.log10(low), math.log10(high), count)
    return math.sqrt(np.trapezoid(np.asarray(density(freq)) ** 2, freq))


def noise_rms(parameters, low=LOW_BAND_HZ[0], high=LOW_BAND_HZ[1], temp_c=None, code=MIDDLE_CODE):
    return integrated_rms(lambda freq: noise_density(freq, parameters, temp_c, code), low, high)


# ----------------------------------------------------------------------------
# Trim yield
# ----------------------------------------------------------------------------

def draw_offsets(parameters, samples=YIELD_SAMPLES, seed=YIELD_SEED):
    """Mismatch of each sample, drawn from the block sigmas."""
    sigmas = source_sigmas(parameters)
    rng = np.random.default_rng(seed)
    vos = math.hypot(sigmas["vos_pair"], sigmas["vos_mirror"])
    return {
        "vos": vos * rng.standard_normal(samples),
        "is_a": sigmas["is_a"] * rng.standard_normal(samples),
        "is_c": sigmas["is_c"] * rng.standard_normal(samples),
        "r1": sigmas["r1"] * rng.standard_normal(samples),
        "r2a": sigmas["r2a"] * rng.standard_normal(samples),
        "r2b": sigmas["r2b"] * rng.standard_normal(samples),
    }


def trim_population(parameters, offsets):
    """Least TC over codes 0 to 15 and the unconstrained best trim of each sample."""
    samples = len(offsets["vos"])
    shaped = {key: np.asarray(value)[:, None, None] for key, value in offsets.items()}
    volts = vref(BOX_TEMPS[None, :, None], CODES[None, None, :], parameters, shaped)
    tcs = box_tc_rows(BOX_TEMPS, np.moveaxis(volts, 1, 2))
    trims = _trim_search(parameters, offsets, samples)
    return tcs.min(axis=1), trims


def trim_yield_share(best_tc_ppm, best_trims, limit_ppm=TC_LIMIT_PPM, low=CODES[0], high=CODES[-1]):
    """Percent of samples whose best code meets the TC limit and whose
    unconstrained best trim lies within the code range."""
    best_tc_ppm = np.asarray(best_tc_ppm, dtype=float)
    best_trims = np.asarray(best_trims, dtype=float)
    if best_tc_ppm.shape != best_trims.shape or best_tc_ppm.size == 0:
        raise ValueError("TC and trim populations differ in size or are empty")
    if np.isnan(best_tc_ppm).any() or np.isnan(best_trims).any():
        raise ValueError("population holds a NaN")
    good = (best_tc_ppm <= limit_ppm) & (best_trims >= low) & (best_trims <= high)
    return float(100.0 * np.mean(good))


def trim_yield(parameters, samples=YIELD_SAMPLES, seed=YIELD_SEED):
    tcs, trims = trim_population(parameters, draw_offsets(parameters, samples, seed))
    return trim_yield_share(tcs, trims)
