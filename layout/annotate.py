# ----------------------------------------------------------------------------
# annotate.py  drawn finger stress onto the extracted core
# ----------------------------------------------------------------------------
"""Magic writes no sa or sb, so every extracted MOS finger sits at the card's
reference spacing. This gives each finger the sa and sb of a drawn gate with
the same model, gate, bulk and diffusion nets, as the layout script recorded
them, and keeps one instance a finger so that mismatch draws stay separate.
Everything else in the netlist is copied unchanged.
"""

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "lbg_core.spice"
FINGERS = ROOT / "build" / "layout" / "lbg_core_fingers.json"
OUTPUT = ROOT / "build" / "layout" / "lbg_core_annotated.spice"

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
SIZE_TOLERANCE = 1e-3


class AnnotationError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise AnnotationError(f"{where}: '{text}' is not a number") from None


def read_groups(path):
    """{(model, gate, bulk, end, end): group} from the layout script's finger table."""
    try:
        table = json.loads(Path(path).read_text())
        raw = table["groups"]
    except FileNotFoundError:
        raise AnnotationError(f"{path} is missing; run the layout script first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise AnnotationError(f"{path} is not a finger table: {error}") from None
    groups = {}
    for group in raw:
        try:
            ends = sorted(str(net).lower() for net in group["ends"])
            key = (group["model"].lower(), group["gate"].lower(), group["bulk"].lower(), *ends)
            fingers = [(number(str(sa), path), number(str(sb), path)) for sa, sb in group["fingers"]]
            size = (number(str(group["w"]), path), number(str(group["l"]), path))
        except (KeyError, TypeError, ValueError) as error:
            raise AnnotationError(f"{path}: a group is incomplete ({error})") from None
        if len(ends) != 2 or not fingers:
            raise AnnotationError(f"{path}: the group of {group.get('device')} has no fingers or not two ends")
        if key in groups:
            raise AnnotationError(f"{path}: two groups have the nets {' '.join(key[1:])}")
        groups[key] = dict(device=group.get("device", "?"), size=size, fingers=fingers)
    return groups


def parse_instance(line):
    """(name, nodes, model, {parameter: text}) of an X line, or None for other lines."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    positional = [word for word in words[1:] if "=" not in word]
    parameters = {}
    for word in words[1 + len(positional):]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise AnnotationError(f"cannot read '{word}' in: {line}")
        parameters[key.lower()] = value
    if len(words) != 1 + len(positional) + len(parameters):
        raise AnnotationError(f"parameters and nodes are mixed in: {line}")
    if not positional:
        raise AnnotationError(f"no model in: {line}")
    return words[0], positional[:-1], positional[-1], parameters


# ----------------------------------------------------------------------------
# Annotation
# ----------------------------------------------------------------------------

def annotate(text, groups):
    """The netlist text with sa and sb on every MOS finger. Raises AnnotationError when a finger has no
    drawn gate to take its values from, or the drawn gates of a group are not all used."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines) or not any(
            line.lower().startswith(".ends") for line in lines):
        raise AnnotationError("the netlist has no .subckt ... .ends")
    left = {key: list(group["fingers"]) for key, group in groups.items()}
    found = {key: 0 for key in groups}
    out = []
    for line in lines:
        instance = parse_instance(line)
        if instance is None or not MOS_MODEL.match(instance[2]):
            out.append(line)
            continue
        name, nodes, model, parameters = instance
        if len(nodes) != 4:
            raise AnnotationError(f"{name} has {len(nodes)} nodes, not drain, gate, source and bulk")
        drain, gate, source, bulk = (node.lower() for node in nodes)
        key = (model.lower(), gate, bulk, *sorted((drain, source)))
        if key not in groups:
            raise AnnotationError(f"{name} ({model} {drain} {gate} {source} {bulk}) matches no drawn gate")
        w = number(parameters.get("w", "nan"), name)
        l = number(parameters.get("l", "nan"), name)
        want_w, want_l = groups[key]["size"]
        if abs(w - want_w) > SIZE_TOLERANCE or abs(l - want_l) > SIZE_TOLERANCE:
            raise AnnotationError(f"{name} is w={w:g} l={l:g}, the drawn {groups[key]['device']} is w={want_w:g} l={want_l:g}")
        found[key] += 1
        if not left[key]:
            raise AnnotationError(f"{name} is one finger more than the {len(groups[key]['fingers'])} drawn "
                                  f"of {groups[key]['device']} ({' '.join(key[1:])})")
        sa, sb = left[key].pop(0)
        parameters.update(sa=f"{sa:.6g}", sb=f"{sb:.6g}")
        out.append(" ".join([name, *nodes, model, *(f"{key_}={value}" for key_, value in parameters.items())]))
    short = [f"{groups[key]['device']} ({' '.join(key[1:])}): {found[key]} extracted, {len(groups[key]['fingers'])} drawn"
             for key in groups if left[key]]
    if short:
        raise AnnotationError("drawn fingers missing from the extraction: " + "; ".join(short))
    return "\n".join(out) + "\n"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Give the extracted core's MOS fingers their drawn sa and sb.")
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--fingers", default=str(FINGERS))
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        groups = read_groups(arguments.fingers)
        try:
            text = Path(arguments.extracted).read_text()
        except FileNotFoundError:
            raise AnnotationError(f"{arguments.extracted} is missing; run signoff extract first") from None
        body = annotate(text, groups)
    except AnnotationError as error:
        sys.exit(f"annotate: {error}")
    head = (f"* lbg_core_annotated.spice  generated by layout/annotate.py\n"
            f"* from {shown(arguments.extracted)} and {shown(arguments.fingers)}; do not edit\n")
    output = Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(head + body)
    count = sum(len(group["fingers"]) for group in groups.values())
    print(f"wrote {shown(arguments.output)}: sa and sb on {count} fingers")


if __name__ == "__main__":
    main()
