# ----------------------------------------------------------------------------
# noise.py  noise contributors from an ngspice noise summary
# ----------------------------------------------------------------------------

import math
import re

CORRECTION = re.compile(r"^(rcorr\d+)\s+(\S+)\.t1\s+(\S+)\.t2\s", flags=re.MULTILINE)


def read_densities(path):
    """The name = value lines that ngspice's print writes for one frequency."""
    densities = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise ValueError(f"{path}: unparsed line {line.strip()!r}")
            densities[name.strip()] = float(value)
    if "onoise_spectrum" not in densities:
        raise ValueError(f"{path}: no onoise_spectrum")
    return densities


def largest_contributors(densities, count=5):
    """Devices ranked by output noise density, largest first.

    ngspice names a device's total onoise_NAME or onoise.NAME, and each of its
    mechanisms NAME_thermal, NAME.id and the like; mechanisms are dropped in
    favour of the device's own total.
    """
    devices = {name[len("onoise_"):]: value for name, value in densities.items()
               if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    def is_mechanism(name):
        return any(base != name and base in devices
                   for base in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]))

    totals = {name: value for name, value in devices.items() if not is_mechanism(name)}
    if not totals:
        raise ValueError("the summary names no noise source")
    ranked = sorted(totals.items(), key=lambda item: item[1], reverse=True)
    return ranked if count is None else ranked[:count]


def corrections_of(deck_text):
    """The res_xhigh_po body that each correction resistor of a deck sits beside."""
    return {name: path for name, path, other in CORRECTION.findall(deck_text) if path == other}


def element_of(device, corrections):
    """The schematic element a simulator device belongs to.

    Kit devices sit one level below the project's own instance (the heads
    r.PATH.rend1, the MOS m.PATH.msky130...), and the fixed-width resistors
    one more (PATH.x0). Repeated units, fingers and strings share a name up
    to their numeric suffixes (xr1_2_8, xm1_13), so those are dropped.
    """
    if device in corrections:
        path = corrections[device]
    else:
        path = device.split(".", 1)[1] if re.match(r"^[a-z]\.", device) else device
    parts = path.split(".")
    kept = []
    for part in parts:
        if not part.startswith("x") or part == "x0":
            break
        kept.append(part)
    if not kept:
        return device
    kept[-1] = re.sub(r"(_\d+)+$", "", kept[-1])
    return ".".join(kept)


def grouped_contributors(densities, corrections, count=5):
    """Schematic elements ranked by output noise density, each the root sum of
    squares of its devices, so a string of units ranks as one."""
    power = {}
    for device, value in largest_contributors(densities, count=None):
        element = element_of(device, corrections)
        power[element] = power.get(element, 0.0) + value ** 2
    ranked = sorted(((element, math.sqrt(total)) for element, total in power.items()),
                    key=lambda item: item[1], reverse=True)
    return ranked[:count]
