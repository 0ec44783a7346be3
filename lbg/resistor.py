# ----------------------------------------------------------------------------
# resistor.py  res_xhigh_po body coefficient and noise correction
# ----------------------------------------------------------------------------
"""ngspice runs the body of res_xhigh_po as a behavioural source, which drops
the card's temperature coefficient and its thermal noise. Beside each body a
plain resistor r0 with the card's tc1, tc2 and tnom carries both, and a
noiseless source of -v/r0 takes its nominal current back, so the kit's body
keeps its voltage coefficient and its mismatch draw.

The bodies are found in the very netlist that a run simulates, and the run
itself lists the bodies that ngspice built, so a body left without its
correction, or a correction on a path that holds no body, fails the run.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_BODY = "sky130_fd_pr__res_xhigh_po"
KIT_FIXED_WIDTH = re.compile(r"^sky130_fd_pr__res_xhigh_po_(\d+)p(\d+)$")
KIT_CARD = "models_resistors.spice"

# Inner nodes and element of the kit's body, as the card names them
BODY_NODES = ("t1", "t2")
BODY_ELEMENT = "rbody"

# Card figures of the body
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
NARROW_WIDTH = 0.69
NARROW_LOSS = 0.0672
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
POLY_CD = "sw_polycd"
TC1 = f"{{-1.47e-3-5e-7*{SHEET}}}"
TC2 = "2.7e-6"
TNOM = "25"

ALL_BODIES_FILE = "{stem}.bodies"
NAMED_BODIES_FILE = "{stem}.named_bodies"
NAMES_A_LINE = 10


class CorrectionError(RuntimeError):
    """The correction does not fit the netlist simulated."""


@dataclass(frozen=True)
class Body:
    path: str
    width: float
    length: float

    @property
    def size(self):
        return f"w{self.width:g}_l{self.length:g}".replace(".", "p").replace("-", "m")

    @property
    def nodes(self):
        return tuple(f"{self.path}.{node}" for node in BODY_NODES)

    @property
    def simulator_name(self):
        """ngspice turns the body into a B source named b<element>."""
        return f"b.{self.path}.b{BODY_ELEMENT}"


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
                raise CorrectionError(f"{path}: mult is not corrected, repeat the instance")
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


def check_kit_card(kit_files):
    """The card that the run includes must hold the body between t1 and t2."""
    cards = [path for path in kit_files if path.name == KIT_CARD]
    if not cards:
        raise CorrectionError(f"the run includes no {KIT_CARD}")
    text = cards[0].read_text()
    match = re.search(rf"^\.subckt\s+{KIT_BODY}\s.*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CorrectionError(f"{cards[0]} defines no {KIT_BODY}")
    element = rf"^{BODY_ELEMENT}\s+{BODY_NODES[0]}\s+{BODY_NODES[1]}\s"
    if not re.search(element, match.group(0), flags=re.MULTILINE):
        raise CorrectionError(f"{cards[0]}: {KIT_BODY} has no body {BODY_ELEMENT} between "
                              f"{BODY_NODES[0]} and {BODY_NODES[1]}, so the named nodes are missing")


# ----------------------------------------------------------------------------
# Correction
# ----------------------------------------------------------------------------

def nominal_body(body):
    """The card's rbody0 as an ngspice expression of the corner's parameters."""
    width, length = body.width, body.length
    narrow = NARROW_LOSS * max(NARROW_WIDTH - width, 0.0)
    return f"{SHEET}*{length - LENGTH_LOSS:.6g}/({width - WIDTH_LOSS:.6g}+2*{POLY_CD}-{narrow:.6g})"


def correction(bodies):
    """Netlist lines: a resistor with the card's coefficients and a noiseless
    source of its nominal current taken back, beside every body."""
    if not bodies:
        raise CorrectionError("the netlist holds no res_xhigh_po body")
    lines = [
        "* res_xhigh_po body coefficient and thermal noise, written by lbg/resistor.py",
        f".model rcorr_body r tc1={TC1} tc2={TC2} tnom={TNOM}",
    ]
    for size in sorted({body.size: body for body in bodies}.values(), key=lambda body: body.size):
        lines.append(f".param rcorr_{size.size} = {{{nominal_body(size)}}}")
    for index, body in enumerate(bodies):
        first, second = body.nodes
        value = f"rcorr_{body.size}"
        lines.append(f"rcorr{index} {first} {second} rcorr_body r={{{value}}}")
        lines.append(f"bcorr{index} {first} {second} i=-v({first},{second})/{{{value}}}")
    return "\n".join(lines) + "\n"


def check_commands(bodies, stem):
    """Control lines that list what ngspice built: every behavioural source,
    and those found at the bodies' paths."""
    named_file = NAMED_BODIES_FILE.format(stem=stem)
    lines = [f"show b : i > {ALL_BODIES_FILE.format(stem=stem)}"]
    names = [body.simulator_name for body in bodies]
    for start in range(0, len(names), NAMES_A_LINE):
        redirect = ">" if start == 0 else ">>"
        lines.append(f"show {' '.join(names[start:start + NAMES_A_LINE])} : i {redirect} {named_file}")
    return lines


def corrected_deck(text, folder, stem):
    """The deck with the correction and the run's own body listing added
    ahead of its first control block; also the bodies found."""
    kit_files = []
    title, _, body = text.partition("\n")
    bodies = find_bodies(logical_lines(body, folder, kit_files))
    check_kit_card(kit_files)
    block = correction(bodies) + "\n.control\n" + "\n".join(check_commands(bodies, stem)) + "\n.endc\n"
    lines = text.splitlines(keepends=True)
    for index, line in enumerate(lines):
        if line.strip().lower() in (".control", ".end"):
            return "".join(lines[:index]) + block + "".join(lines[index:]), bodies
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
    """Fail unless ngspice built exactly one body for each correction."""
    built = [name for name in listed_devices(Path(folder) / ALL_BODIES_FILE.format(stem=stem)) if "." in name]
    named = listed_devices(Path(folder) / NAMED_BODIES_FILE.format(stem=stem))
    if len(built) != len(bodies):
        raise CorrectionError(f"{len(bodies)} corrections written for {len(built)} res_xhigh_po bodies "
                              f"that ngspice built")
    if len(named) != len(bodies):
        raise CorrectionError(f"{len(bodies) - len(named)} of {len(bodies)} corrected paths hold no body, "
                              f"so their named nodes are missing")
