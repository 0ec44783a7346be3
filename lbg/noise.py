# ----------------------------------------------------------------------------
# noise.py  noise contributors from an ngspice noise summary
# ----------------------------------------------------------------------------

import math
import re

from layout.annotate import AnnotationError, logical_lines, parse_instance
from lbg.resistor import MODEL_UNIT, listed_devices

MODEL_ELEMENTS = ("rbody", "rend1", "rend2")
MAGIC_INSTANCE = re.compile(r"^x\d+$")
GENERATED_NET = re.compile(r"^net_[0-9n_]+$|#")
KIT_PREFIX = "sky130_fd_pr__"
SUFFIX = re.compile(r"(_\d+)+$")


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


def check_model_bodies(densities, listing):
    """One body noise of the resistor model for each unit that the run's own
    listing shows built, so every unit's 4kTR is counted and grouped. ngspice
    cuts the listed names, so only their count is compared."""
    units = len(listed_devices(listing))
    suffix = f".{MODEL_UNIT}.rbody"
    bodies = [name for name in densities if name.startswith("onoise_r.") and name.endswith(suffix)]
    if not units:
        raise ValueError(f"{listing} lists no res_xhigh_po unit")
    if len(bodies) != units:
        raise ValueError(f"the noise summary holds {len(bodies)} res_xhigh_po model bodies for the "
                         f"{units} units built")


# ----------------------------------------------------------------------------
# Netlist hierarchy
# ----------------------------------------------------------------------------

def subcircuits(text):
    """{cell: (ports, [(instance, nodes, model)])} of a netlist's X lines, the
    top level under None. A repeated cell keeps its first definition, as
    ngspice does."""
    cells = {None: ([], [])}
    current = None
    skipped = False
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or skipped:
                raise ValueError(f"subcircuit {' '.join(words[1:2])} opens inside another")
            if len(words) < 2:
                raise ValueError("a .subckt line names no cell")
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if name in cells:
                skipped = True
            else:
                current = name
                cells[name] = (ports, [])
        elif head == ".ends":
            if current is None and not skipped:
                raise ValueError(".ends with no .subckt open")
            current, skipped = None, False
        elif head.startswith("x") and not skipped:
            nodes = []
            for word in words[1:]:
                if "=" in word or word.lower() == "params:":
                    break
                nodes.append(word.lower())
            if len(nodes) < 2:
                raise ValueError(f"cannot read the instance: {line}")
            cells[current][1].append((head, nodes[:-1], nodes[-1]))
    if current is not None or skipped:
        raise ValueError("a subcircuit has no .ends")
    return cells


def cell_paths(cells, depth=8):
    """{instance path: cell} of every subcircuit reached from the top level."""
    paths = {}

    def walk(prefix, cell, level):
        if level > depth:
            raise ValueError(f"subcircuits nested more than {depth} deep below {prefix}")
        for instance, _, model in cells[cell][1]:
            if model in cells:
                path = f"{prefix}.{instance}" if prefix else instance
                paths[path] = model
                walk(path, model, level + 1)

    walk("", None, 0)
    return paths


def is_extracted(cell, cells):
    """A project cell whose every instance Magic numbered (X0, X1, ...)."""
    instances = cells[cell][1]
    return (cell is not None and not cell.startswith("sky130_") and bool(instances)
            and all(MAGIC_INSTANCE.match(instance) for instance, _, _ in instances))


# ----------------------------------------------------------------------------
# Grouping by kind and nets
# ----------------------------------------------------------------------------

def kind_of(model):
    """The kit model without its library prefix, resistors without their width."""
    kind = model.lower()
    if kind.startswith(KIT_PREFIX):
        kind = kind[len(KIT_PREFIX):]
    if kind.startswith("res_"):
        kind = re.sub(r"_\d+p\d+$", "", kind)
    return kind


def group_keys(instances, named):
    """{instance: key} with one key a schematic element.

    MOS fingers share model, gate, bulk and the pair of drain and source nets;
    bipolar devices their emitter. Resistor units are joined through nets that
    are not named, that no other device touches and that exactly two unit ends
    meet at, so a series string, and strings in parallel, end on the same
    named nets. Any other device is keyed by its model and nets.
    """
    keys = {}
    resistors = [(instance, nodes, kind_of(model)) for instance, nodes, model in instances
                 if kind_of(model).startswith("res_")]
    for instance, nodes, model in instances:
        kind = kind_of(model)
        if kind.startswith("res_"):
            if len(nodes) < 2:
                raise ValueError(f"{instance} has {len(nodes)} nodes, not two ends")
        elif re.match(r"^[np]fet_", kind):
            if len(nodes) != 4:
                raise ValueError(f"{instance} has {len(nodes)} nodes, not drain, gate, source and bulk")
            drain, gate, source, bulk = nodes
            keys[instance] = (kind, gate, bulk, *sorted((drain, source)))
        elif kind.startswith(("pnp_", "npn_")):
            if len(nodes) < 3:
                raise ValueError(f"{instance} has {len(nodes)} nodes, not collector, base and emitter")
            keys[instance] = (kind, nodes[2])
        else:
            keys[instance] = (kind, *sorted(nodes))

    for kind in sorted({kind for _, _, kind in resistors}):
        units = [(instance, nodes[0], nodes[1]) for instance, nodes, other in resistors if other == kind]
        elsewhere = {net for instance, nodes, model in instances for net in nodes
                     if kind_of(model) != kind}
        meeting = {}
        for instance, first, second in units:
            for net in (first, second):
                meeting.setdefault(net, []).append(instance)
        inner = {net for net, ends in meeting.items()
                 if net not in named and net not in elsewhere and len(ends) == 2}

        root = {instance: instance for instance, _, _ in units}

        def find(instance):
            while root[instance] != instance:
                root[instance] = root[root[instance]]
                instance = root[instance]
            return instance

        for net in inner:
            first, second = meeting[net]
            root[find(first)] = find(second)
        chains = {}
        for instance, first, second in units:
            chains.setdefault(find(instance), []).append((instance, first, second))
        for members in chains.values():
            nets = {net for _, first, second in members for net in (first, second)}
            ends = sorted(nets - inner) or sorted(nets)
            for instance, _, _ in members:
                keys[instance] = (kind, *ends)
    return keys


def key_label(key):
    return f"{key[0]}({','.join(key[1:])})"


def element_names(extracted, schematic=None):
    """{instance: element} of an extracted cell's devices.

    Devices are grouped by kind and nets, and a group takes the names of the
    schematic elements that the same grouping of the schematic puts under its
    key (joined by '+' where a chain spans several), or else its kind and nets.
    The schematic is grouped on the nets that the extraction names, so an
    element end that the layout leaves unlabelled becomes an inner net there
    too.
    """
    ports, instances = extracted
    named = {net for _, nodes, _ in instances for net in nodes if not GENERATED_NET.search(net)} | set(ports)
    keys = group_keys(instances, named)
    names = {}
    if schematic is not None:
        schematic_ports, schematic_instances = schematic
        for instance, key in group_keys(schematic_instances, named | set(schematic_ports)).items():
            names.setdefault(key, set()).add(SUFFIX.sub("", instance))
    return {instance: "+".join(sorted(names[key])) if key in names else key_label(key)
            for instance, key in keys.items()}


def extracted_elements(deck_text, cells_text, schematic_of):
    """{instance path of an extracted cell: {instance: element}} for a deck and
    the cells it includes; schematic_of(cell) gives the cell's schematic text."""
    cells = subcircuits(deck_text + "\n" + cells_text)
    found = {}
    for path, cell in cell_paths(cells).items():
        if not is_extracted(cell, cells):
            continue
        schematic = subcircuits(schematic_of(cell))
        if cell not in schematic:
            raise ValueError(f"the schematic of {cell} holds no subcircuit {cell}")
        found[path] = element_names((cells[cell][0], strict_instances(cells_text, cell)), schematic[cell])
    return found


def strict_instances(text, cell):
    """The X lines of one cell read as layout/annotate.py reads them, so a
    garbled line of the extraction fails rather than losing a device."""
    instances = []
    inside = False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif head == ".ends" and inside:
            return instances
        elif inside and head.startswith("x"):
            try:
                name, nodes, model, _ = parse_instance(line)
            except AnnotationError as error:
                raise ValueError(f"{cell}: {error}") from None
            instances.append((name.lower(), [node.lower() for node in nodes], model.lower()))
    raise ValueError(f"no subcircuit {cell} ... .ends in the cells")


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

def element_of(device, extracted=None):
    """The schematic element a simulator device belongs to.

    Kit devices sit one level below the project's own instance (the MOS
    m.PATH.msky130...), the resistor model's body and heads two levels
    (r.PATH.xunit.rbody), and the fixed-width resistors one more (PATH.x0).
    In an extracted cell the instance's group names the element, and an
    instance the netlist does not hold stands alone. In a schematic,
    repeated units, fingers and strings share a name up to their numeric
    suffixes (xr1_2_8, xm1_13), so those are dropped.
    """
    path = device.split(".", 1)[1] if re.match(r"^[a-z]\.", device) else device
    parts = path.split(".")
    if len(parts) > 2 and parts[-2] == MODEL_UNIT and parts[-1] in MODEL_ELEMENTS:
        parts = parts[:-2]
    for cut in range(len(parts) - 1, 0, -1):
        prefix = ".".join(parts[:cut])
        if extracted and prefix in extracted:
            element = extracted[prefix].get(parts[cut])
            return f"{prefix}.{element}" if element else f"{prefix}.{parts[cut]}"
    kept = []
    for part in parts:
        if not part.startswith("x") or part == "x0":
            break
        kept.append(part)
    if not kept:
        return device
    kept[-1] = SUFFIX.sub("", kept[-1])
    return ".".join(kept)


def grouped_contributors(densities, count=5, extracted=None):
    """Schematic elements ranked by output noise density, each the root sum of
    squares of its devices, so a string of units ranks as one."""
    power = {}
    for device, value in largest_contributors(densities, count=None):
        element = element_of(device, extracted)
        power[element] = power.get(element, 0.0) + value ** 2
    ranked = sorted(((element, math.sqrt(total)) for element, total in power.items()),
                    key=lambda item: item[1], reverse=True)
    return ranked if count is None else ranked[:count]
