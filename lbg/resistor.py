# ----------------------------------------------------------------------------
# resistor.py  res_xhigh_po simulation model in every run
# ----------------------------------------------------------------------------
"""ngspice runs the body of res_xhigh_po as a behavioural source, which drops
the card's temperature coefficient and its thermal noise, and whose voltage
coefficient gives false operating points far outside the circuit's range.
Every run simulates the unit with lbg/res_xhigh_po.spice instead, placed
ahead of the kit's models so that ngspice keeps its definition.

The units are found in the very netlist that a run simulates, and the run
itself lists the bodies that ngspice built, so a kit body left in the run,
or a unit whose path holds no model body, fails it.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_BODY = "sky130_fd_pr__res_xhigh_po"
KIT_FIXED_WIDTH = re.compile(r"^sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$")
KIT_CARD = "models_resistors.spice"

MODEL_FILE = Path(__file__).resolve().parent / "res_xhigh_po.spice"

# The model's body, as ngspice names what it builds
MODEL_UNIT = "xunit"
MODEL_SOURCE = "bsubstrate"

# Card figures of the body
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
TC1 = f"{{-1.47e-3-5e-7*{SHEET}}}"
TC2 = "2.7e-6"
TNOM = "25"

ALL_BODIES_FILE = "{stem}.bodies"
NAMED_BODIES_FILE = "{stem}.named_bodies"
NAMES_A_LINE = 10


class CorrectionError(RuntimeError):
    """The resistor model does not fit the netlist simulated."""


@dataclass(frozen=True)
class Body:
    path: str
    width: float
    length: float

    @property
    def simulator_name(self):
        """The model's substrate source, which ngspice names by its path."""
        return f"b.{self.path}.{MODEL_UNIT}.{MODEL_SOURCE}"


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def _is_kit_file(path):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return str(Path(path).resolve()).startswith(str(Path(kit).resolve()))


def _include_path(line):
    match = re.match(r"^\.include\s+(\"[^\"]+\"|'[^']+'|\S+)", line, flags=re.IGNORECASE)
    if not match:
        return None
    return match.group(1).strip("\"'")


def logical_lines(text, folder, kit_files=None, seen=None):
    """Lines of a deck with continuations joined, comments dropped and the
    project's own includes read in. Kit files are left out and listed in
    kit_files."""
    seen = set() if seen is None else seen
    kit_files = [] if kit_files is None else kit_files
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CorrectionError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
            continue
        include = _include_path(line.strip())
        if include is not None:
            path = Path(include)
            if not path.is_absolute():
                path = Path(folder) / path
            if _is_kit_file(path):
                kit_files.append(path)
                continue
            if not path.exists():
                raise CorrectionError(f"included file {path} is missing")
            key = path.resolve()
            if key in seen:
                continue
            seen.add(key)
            lines.extend(logical_lines(path.read_text(), path.parent, kit_files, seen))
            continue
        lines.append(line.strip())
    return lines


def _parameters(tokens):
    values = {}
    for token in tokens:
        name, value = token.split("=", 1)
        values[name.lower()] = value
    return values


def _split_instance(line):
    """Name, nodes, subcircuit and parameters of an X line."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    plain = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if len(plain) < 2:
        raise CorrectionError(f"instance without a subcircuit: {line!r}")
    return plain[0], plain[1:-1], plain[-1], _parameters(named)


def _number(value, line):
    """A size in um, as the kit's resistors take it."""
    try:
        return float(value.strip("{}'\" "))
    except ValueError:
        raise CorrectionError(f"size {value!r} is no plain number of um in {line!r}") from None


def subcircuits(lines):
    """Definitions of the deck's own subcircuits and its top-level lines."""
    definitions = {}
    top = []
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CorrectionError(f"nested .subckt {words[1]} in {current}")
            current = words[1].lower()
            definitions[current] = []
        elif keyword == ".ends":
            if current is None:
                raise CorrectionError(f".ends without .subckt: {line!r}")
            current = None
        elif current is not None:
            definitions[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise CorrectionError(f".subckt {current} has no .ends")
    return definitions, top


def find_bodies(lines):
    """Every res_xhigh_po body reached from the top level, by ngspice path."""
    definitions, top = subcircuits(lines)
    bodies = []

    def visit(instances, prefix, stack):
        for line in instances:
            if not line[0] in "xX":
                continue
            name, _, model, parameters = _split_instance(line)
            path = f"{prefix}{name.lower()}"
            model = model.lower()
            if model in definitions:
                if model in stack:
                    raise CorrectionError(f"subcircuit {model} instantiates itself")
                visit(definitions[model], path + ".", stack | {model})
                continue
            fixed = KIT_FIXED_WIDTH.match(model)
            if model != KIT_BODY and not fixed:
                continue
            if parameters.get("mult", "1").strip("{} ") not in ("1", "1.0"):
                raise CorrectionError(f"{path}: mult copies share one mismatch draw, repeat the instance")
            if fixed:
                width = float(f"{fixed.group(1)}.{fixed.group(2)}")
                length = _number(parameters.get("l", "1"), line)
                path += ".x0"
            else:
                if "w" not in parameters or "l" not in parameters:
                    raise CorrectionError(f"{path}: res_xhigh_po without w and l")
                width = _number(parameters["w"], line)
                length = _number(parameters["l"], line)
            bodies.append(Body(path, width, length))

    visit(top, "", frozenset())
    return bodies


# The card's figures that the model copies, as the card writes them. A
# number is followed by a space, so that a longer one does not match.
CARD_FIGURES = (
    "leff = {l-0.0592}",
    "weff = {w-0.056+2*sw_polycd}",
    "sub1 = 1.2 ",
    "sub2 = 41.26e-3 ",
    "sub3 = 8.697e-3 ",
    "sub4 = 24 ",
    "sub5 = 39.86 ",
    "rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
    "rhead0 = {188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
    "rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH"
    "*AGAUSS(0,1.0,1)/sqrt(w*mult))}",
    "rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH"
    "*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}",
    "xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5",
    "xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {weff} l = {l+2.08} m = 0.5",
    "(sub1+sub2*tanh(sub3*(min(v(sub,r1)+v(sub,r1),sub4)+sub5))) / (sub1+sub2*tanh(sub3*sub5))",
    ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25",
    ".model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25",
)


def check_kit_card(kit_files):
    """The card that the run includes must still be the one the model copies."""
    cards = [path for path in kit_files if path.name == KIT_CARD]
    if not cards:
        raise CorrectionError(f"the run includes no {KIT_CARD}")
    text = cards[0].read_text()
    match = re.search(rf"^\.subckt\s+{KIT_BODY}\s.*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CorrectionError(f"{cards[0]} defines no {KIT_BODY}")
    card = re.sub(r"\s+", " ", match.group(0).replace("\n+", " "))
    for figure in CARD_FIGURES:
        if re.sub(r"\s+", " ", figure) not in card:
            raise CorrectionError(f"{cards[0]}: {KIT_BODY} no longer holds {figure!r}, "
                                  f"which {MODEL_FILE.name} copies")


# ----------------------------------------------------------------------------
# Model in the run
# ----------------------------------------------------------------------------

def check_commands(bodies, stem):
    """Control lines that list what ngspice built: every behavioural source,
    and those found at the units' paths."""
    named_file = NAMED_BODIES_FILE.format(stem=stem)
    lines = [f"show b : i > {ALL_BODIES_FILE.format(stem=stem)}"]
    names = [body.simulator_name for body in bodies]
    for start in range(0, len(names), NAMES_A_LINE):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"show {' '.join(names[start:start + NAMES_A_LINE])} : i {redirect} {named_file}")
    return lines


def corrected_deck(text, folder, stem, model=MODEL_FILE):
    """The deck with the resistor model ahead of everything after its title,
    and the run's own listing of its bodies ahead of its first control
    block; also the units found."""
    kit_files = []
    title, _, body = text.partition("\n")
    bodies = find_bodies(logical_lines(body, folder, kit_files))
    if not bodies:
        raise CorrectionError("the netlist holds no res_xhigh_po unit")
    check_kit_card(kit_files)
    include = f'.include "{model}"\n'
    listing = "\n.control\n" + "\n".join(check_commands(bodies, stem)) + "\n.endc\n"
    lines = body.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.strip().lower() in (".control", ".end"):
            return title + "\n" + include + "".join(lines[:index]) + listing + "".join(lines[index:]), bodies
    raise CorrectionError("the deck has neither .control nor .end")


def listed_devices(path):
    """Device names of a 'show' listing."""
    path = Path(path)
    if not path.exists():
        raise CorrectionError(f"{path.name} is missing: the run did not list its bodies")
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == "device":
            devices.extend(words[1:])
    return devices


def verify(folder, bodies, stem):
    """Fail unless ngspice built one behavioural source a unit, and that
    source is the model's body at every unit's path. A kit body left in the
    run is a behavioural source under another name, so it fails the second
    count. ngspice cuts long names in the first listing, so only its count
    is read."""
    built = [name for name in listed_devices(Path(folder) / ALL_BODIES_FILE.format(stem=stem)) if "." in name]
    named = listed_devices(Path(folder) / NAMED_BODIES_FILE.format(stem=stem))
    if len(built) != len(bodies):
        raise CorrectionError(f"{len(bodies)} res_xhigh_po units found in the netlist for {len(built)} "
                              f"bodies that ngspice built")
    if len(named) != len(bodies):
        raise CorrectionError(f"{len(bodies) - len(named)} of {len(bodies)} unit paths hold no body of "
                              f"{MODEL_FILE.name}")
