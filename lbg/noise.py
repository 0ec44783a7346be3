# ----------------------------------------------------------------------------
# noise.py  noise contributors from an ngspice noise summary
# ----------------------------------------------------------------------------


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
    return sorted(totals.items(), key=lambda item: item[1], reverse=True)[:count]
