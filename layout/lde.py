# ----------------------------------------------------------------------------
# lde.py  finger orders and stress figures of the pair and mirror
# ----------------------------------------------------------------------------

import ast
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Run as a script, the project's root is not on the path.
if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout.stack import stack, units  # noqa: E402

CORE_SCRIPT = Path(__file__).resolve().parents[1] / "circuit" / "lbg_core.py"

PAIR = {"M1": ("d1", "b", "tail"), "M2": ("x", "a", "tail")}
PAIR_BULK = "tail"
MIRROR = {"M3": ("d1", "d1", "s3"), "M4": ("x", "d1", "s4")}
MIRROR_BULK = "vss"
MODELS = {"pair": "pfet_01v8_lvt", "mirror": "nfet_01v8_lvt"}

# Every pair row holds the same unit order, and the rows marked here are
# drawn mirrored, so M1 takes M2's places there (rows cross-coupled). Each
# row keeps its own strip, so a stress error of the strip shows in alpha
# rather than cancelling between rows. The mirror is a grid of strips, one
# device a strip, one letter a strip, bottom row first.
PAIR_FLIPS       = (False, True, True, False)
MIRROR_PLACEMENT = ("ABBA", "BAAB")
PAIR_ROW_GAP     = 0.30     # well to well, filled with n-well; keeps the rows' nsdm 0.41 apart
MIRROR_GAP       = 0.65     # ring to ring, keeps the rings' psdm 0.40 apart

DUMMIES = 1
LIMIT_PCT = 2.0
TARGET_PCT = 0.2


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def read_sizes(path=None):
    """SIZES of circuit/lbg_core.py, read without running the script.

    The script writes its netlist when it runs and imports this module, so
    the dictionary is taken from its source.
    """
    path = CORE_SCRIPT if path is None else path
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    for node in tree.body:
        if isinstance(node, ast.Assign) and [getattr(t, "id", None) for t in node.targets] == ["SIZES"]:
            call = node.value
            if isinstance(call, ast.Call) and getattr(call.func, "id", None) == "dict" and not call.args:
                return {keyword.arg: ast.literal_eval(keyword.value) for keyword in call.keywords}
            if isinstance(call, ast.Dict):
                return ast.literal_eval(call)
    raise ValueError(f"{path} holds no SIZES = dict(...)")


def finger_size(sizes, prefix):
    """Finger width, length and count of the pair or the mirror."""
    try:
        w, l, nf = sizes[f"{prefix}_w"], sizes[f"{prefix}_l"], sizes[f"{prefix}_nf"]
    except KeyError as missing:
        raise ValueError(f"SIZES has no {missing.args[0]}") from None
    if not isinstance(nf, int) or nf < 1 or w <= 0 or l <= 0:
        raise ValueError(f"{prefix} sizes w {w}, l {l}, nf {nf} are not a device")
    return round(w / nf, 4), l, nf


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def mismatch_pct(alpha_a, alpha_b):
    """|alpha_a - alpha_b| over their mean, percent."""
    if alpha_a <= 0 or alpha_b <= 0:
        raise ValueError(f"alpha must be positive, not {alpha_a} and {alpha_b}")
    return abs(alpha_a - alpha_b) / ((alpha_a + alpha_b) / 2) * 100


def combined(strips, name, attribute):
    """Inv_sa or Inv_sb of a device over every strip that holds its fingers."""
    fingers = [finger for strip in strips if name in strip.devices for finger in strip.devices[name].fingers]
    if not fingers:
        raise ValueError(f"no strip holds {name}")
    length = strips[0].l
    return sum(1 / (getattr(finger, attribute) + length / 2) for finger in fingers) / len(fingers)


def alpha(strips, name):
    length = strips[0].l
    sa = 1 / combined(strips, name, "sa") - length / 2
    sb = 1 / combined(strips, name, "sb") - length / 2
    return 1 / (1 / (2 * sa) + 1 / (2 * sb)), sa, sb


def gate_centres(strips, places, name):
    """(x, y) of every gate centre of a device, um, strips at their places (x, y, mirrored)."""
    points = []
    for strip, (x, y, flip) in zip(strips, places):
        if name in strip.devices:
            for finger in strip.devices[name].fingers:
                along = finger.x + strip.l / 2
                points.append((x + (strip.length - along if flip else along), y + strip.w / 2))
    if not points:
        raise ValueError(f"no strip holds {name}")
    return points


def moments(points, centre):
    """First and second moments about centre: (mean x, mean y, mean x2, mean y2), um and um2."""
    count = len(points)
    dx = [x - centre[0] for x, _ in points]
    dy = [y - centre[1] for _, y in points]
    return (sum(dx) / count, sum(dy) / count,
            sum(v * v for v in dx) / count, sum(v * v for v in dy) / count)


def moment_difference(strips, places, first, second):
    """First minus second device: (dx, dy, dxx, dyy), um and um2, about the middle of all gates."""
    one, other = gate_centres(strips, places, first), gate_centres(strips, places, second)
    every = one + other
    centre = ((min(x for x, _ in every) + max(x for x, _ in every)) / 2,
              (min(y for _, y in every) + max(y for _, y in every)) / 2)
    return tuple(a - b for a, b in zip(moments(one, centre), moments(other, centre)))


@dataclass
class Option:
    group: str                  # "pair" or "mirror"
    name: str
    order: str                  # unit order of each row (pair), strips row by row (mirror)
    strips: list
    devices: tuple
    places: list                # (x, y, mirrored) of each strip, diffusion corner in um
    alpha: dict = field(default_factory=dict)
    sa: dict = field(default_factory=dict)
    sb: dict = field(default_factory=dict)
    difference_pct: float = 0.0
    moments: tuple = ()         # first minus second device: dx, dy (um), dxx, dyy (um2)
    centroid_um: float = 0.0
    second_um2: float = 0.0
    row_um: float = 0.0         # largest centroid offset on one strip

    def __post_init__(self):
        for name in self.devices:
            self.alpha[name], self.sa[name], self.sb[name] = alpha(self.strips, name)
        first, second = self.devices
        self.difference_pct = mismatch_pct(self.alpha[first], self.alpha[second])
        self.moments = moment_difference(self.strips, self.places, first, second)
        self.centroid_um = (self.moments[0] ** 2 + self.moments[1] ** 2) ** 0.5
        self.second_um2 = max(abs(self.moments[2]), abs(self.moments[3]))
        shared = [(strip, place) for strip, place in zip(self.strips, self.places)
                  if first in strip.devices and second in strip.devices]
        self.row_um = max((abs(moment_difference([strip], [place], first, second)[0]) for strip, place in shared),
                          default=0.0)


# ----------------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------------

def thue_morse(count):
    """First count letters of the Thue-Morse sequence, A for 0."""
    return "".join("AB"[bin(k).count("1") % 2] for k in range(count))


def turned(order):
    """The order reversed with A and B exchanged."""
    return order[::-1].translate(str.maketrans("AB", "BA"))


def pair_orders(count):
    """Named unit orders of count units a device, for one row."""
    half = count // 2
    orders = {
        "common centroid ABBA": "ABBA" * half + "AB" * (count % 2),
        "interdigitated ABAB": "AB" * count,
        "mirrored ABAB": "AB" * half + "BA" * half + "AB" * (count % 2),
        "paired AABB": "AABB" * half + "AB" * (count % 2),
        "symmetric": "A" * half + "B" * count + "A" * (count - half),
        "blocks": "A" * count + "B" * count,
    }
    # An order equal to itself reversed with A and B exchanged gives equal alphas and
    # equal first and second moments along the row.
    if count % 4 == 0:
        orders["balanced ABBABAAB"] = "ABBABAAB" * (count // 4)
    orders["balanced Thue-Morse"] = thue_morse(count) + turned(thue_morse(count))
    for name, order in orders.items():
        if order.count("A") != count or order.count("B") != count:
            raise ValueError(f"order {name} has {order.count('A')} and {order.count('B')} units, not {count}")
    return orders


def pair_options(sizes, dummies=DUMMIES, flips=PAIR_FLIPS):
    w, l, nf = finger_size(sizes, "pair")
    rows = len(flips)
    if nf % (2 * rows):
        raise ValueError(f"pair_nf {nf} does not split into units of two fingers around a drain in {rows} rows")
    options = []
    for name, unit_order in pair_orders(nf // 2 // rows).items():
        strips = [stack(MODELS["pair"], w, l, nf // rows, dummies, units(unit_order), PAIR, bulk=PAIR_BULK, tap=True)
                  for _ in range(rows)]
        height = strips[0].bbox[3] - strips[0].bbox[1] + PAIR_ROW_GAP
        places = [(0.0, round(row * height, 3), flip) for row, flip in enumerate(flips)]
        options.append(Option("pair", name, unit_order, strips, tuple(PAIR), places))
    return options


def mirror_options(sizes, dummies=DUMMIES, placement=MIRROR_PLACEMENT):
    w, l, nf = finger_size(sizes, "mir")
    letters = "".join(placement)
    strips_each = letters.count("A")
    if strips_each != letters.count("B") or set(letters) - set("AB"):
        raise ValueError(f"mirror placement {placement} does not give both devices equal strips")
    if nf % strips_each:
        raise ValueError(f"mir_nf {nf} does not split into {strips_each} strips a device")
    names = list(MIRROR)
    strips, places = [], []
    for row, line in enumerate(placement):
        for column, letter in enumerate(line):
            name = names["AB".index(letter)]
            strip = stack(MODELS["mirror"], w, l, nf // strips_each, dummies,
                          devices={name: MIRROR[name]}, bulk=MIRROR_BULK, tap=True)
            width, height = strip.bbox[2] - strip.bbox[0], strip.bbox[3] - strip.bbox[1]
            strips.append(strip)
            places.append((round(column * (width + MIRROR_GAP), 3), round(row * (height + MIRROR_GAP), 3), False))
    return [Option("mirror", "one strip a device", " ".join(placement), strips, tuple(MIRROR), places)]


def choose(options):
    """The kept option and the best difference found.

    Among the options within the target, the one of least centroid offset,
    then least second-moment difference, is kept, so linear and quadratic
    gradients cancel too; otherwise the least difference within the limit.
    None is kept when no option is within it.
    """
    best = min(options, key=lambda option: option.difference_pct)
    on_target = [option for option in options if option.difference_pct <= TARGET_PCT]
    if on_target:
        kept = min(on_target, key=lambda option: (round(option.centroid_um, 6), round(option.second_um2, 6),
                                                   round(option.row_um, 6), option.difference_pct))
    elif best.difference_pct <= LIMIT_PCT:
        kept = best
    else:
        kept = None
    return kept, best


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

@dataclass
class Core:
    pair: list
    mirror: list
    pair_kept: Option
    pair_best: Option
    mirror_kept: Option
    mirror_best: Option

    def alpha_mismatch_pct(self):
        """Largest kept difference; a group with nothing kept gives its best."""
        figures = [(kept or best).difference_pct
                   for kept, best in ((self.pair_kept, self.pair_best), (self.mirror_kept, self.mirror_best))]
        return max(figures)

    def kept(self, group):
        option = self.pair_kept if group == "pair" else self.mirror_kept
        if option is None:
            raise ValueError(f"no order of the {group} is within {LIMIT_PCT} %")
        return option

    def strips(self, group):
        return self.kept(group).strips

    def places(self, group):
        return self.kept(group).places

    def fingers(self):
        """{device: [per-finger values]} of the kept orders."""
        values = {}
        for group, nets, bulk in (("pair", PAIR, PAIR_BULK), ("mirror", MIRROR, MIRROR_BULK)):
            for strip in self.strips(group):
                for name, device in strip.devices.items():
                    drain, gate, source = nets[name]
                    for finger in device.fingers:
                        values.setdefault(name, []).append(dict(
                            model=MODELS[group], drain=drain, gate=gate, source=source, bulk=bulk,
                            w=strip.w, l=strip.l, sa=finger.sa, sb=finger.sb,
                            as_=finger.as_, ad=finger.ad, ps=finger.ps, pd=finger.pd))
        return values

    def by_nets(self, drain, gate, source, bulk):
        """Per-finger values of the device with these terminals, either way round.

        A finger matched with drain and source exchanged gets as/ad and ps/pd
        exchanged with them.
        """
        for values in self.fingers().values():
            first = values[0]
            if (first["gate"], first["bulk"]) != (gate, bulk):
                continue
            if (first["drain"], first["source"]) == (drain, source):
                return values
            if (first["drain"], first["source"]) == (source, drain):
                return [dict(value, drain=drain, source=source, as_=value["ad"], ad=value["as_"],
                             ps=value["pd"], pd=value["ps"]) for value in values]
        raise KeyError(f"no device with drain {drain}, gate {gate}, source {source}, bulk {bulk}")


def core(sizes=None, dummies=DUMMIES):
    sizes = read_sizes() if sizes is None else sizes
    pair = pair_options(sizes, dummies)
    mirror = mirror_options(sizes, dummies)
    return Core(pair, mirror, *choose(pair), *choose(mirror))


# ----------------------------------------------------------------------------
# Netlist lines
# ----------------------------------------------------------------------------

def finger_lines(core_figures, names=None):
    """One X line a finger, nf = 1, with its own sa, sb and junctions."""
    lines = []
    for name, values in core_figures.fingers().items():
        if names is not None and name not in names:
            continue
        for index, value in enumerate(values):
            lines.append(
                f"X{name}_{index:<3} {value['drain']:<4} {value['gate']:<4} {value['source']:<4} {value['bulk']:<4} "
                f"sky130_fd_pr__{value['model']} w={value['w']:g} l={value['l']:g} nf=1 "
                f"as={value['as_']:.5g} ad={value['ad']:.5g} ps={value['ps']:.5g} pd={value['pd']:.5g} "
                f"sa={value['sa']:.5g} sb={value['sb']:.5g}")
    return lines


def report(core_figures):
    """Lines naming every order tried, its alphas and difference."""
    lines = []
    for group, options, kept, best in (("pair", core_figures.pair, core_figures.pair_kept, core_figures.pair_best),
                                       ("mirror", core_figures.mirror, core_figures.mirror_kept,
                                        core_figures.mirror_best)):
        for option in options:
            first, second = option.devices
            mark = "kept" if option is kept else ""
            dx, dy, dxx, dyy = option.moments
            lines.append(
                f"{group:<7} {option.name:<22} alpha {first} {option.alpha[first]:8.4f} um  "
                f"{second} {option.alpha[second]:8.4f} um  difference {option.difference_pct:7.4f} %  "
                f"moments dx {dx:+7.3f} dy {dy:+7.3f} um  dxx {dxx:+9.2f} dyy {dyy:+9.2f} um2  "
                f"row dx {option.row_um:6.3f} um  {mark}")
        lines.append(f"{group:<7} best difference {best.difference_pct:.4f} % ({best.name}); "
                     f"kept {kept.name if kept else 'none, no order within ' + str(LIMIT_PCT) + ' %'}")
    return lines


# ----------------------------------------------------------------------------
# Placement netlist
# ----------------------------------------------------------------------------

PLACEMENT = Path(__file__).resolve().parents[1] / "build" / "lbg_core_placement.spice"


def split_subckt(text, name):
    """(text before, the subcircuit, text after) of the one .subckt name."""
    lines = text.splitlines(keepends=True)
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise ValueError(f"the netlist defines .subckt {name} {len(starts)} times, not once")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            return "".join(lines[:start]), "".join(lines[start:end + 1]), "".join(lines[end + 1:])
        if re.match(r"\s*\.subckt\s", lines[end], re.IGNORECASE):
            break
    raise ValueError(f".subckt {name} has no .ends of its own")


def placement_core(subckt, core_figures):
    """lbg_core with M1 to M4 replaced by one instance a finger of the kept orders."""
    nets = {**PAIR, **MIRROR}
    bulks = {**{name: PAIR_BULK for name in PAIR}, **{name: MIRROR_BULK for name in MIRROR}}
    pattern = re.compile(rf"^X({'|'.join(nets)})(_\d+)?\s", re.IGNORECASE)
    kept, found, skipping = [], {}, False
    for line in subckt.splitlines():
        if skipping and line.startswith("+"):
            continue
        skipping = False
        match = pattern.match(line)
        if not match:
            kept.append(line)
            continue
        name = match.group(1).upper()
        nodes = tuple(line.split()[1:5])
        expected = (*nets[name], bulks[name])
        if nodes != expected:
            raise ValueError(f"{line.split()[0]} connects {' '.join(nodes)}, the layout {' '.join(expected)}")
        found[name] = found.get(name, 0) + 1
        skipping = True
    missing = [name for name in nets if name not in found]
    if missing:
        raise ValueError(f"lbg_core holds no {', '.join(missing)}")
    ends = [i for i, line in enumerate(kept) if re.match(r"\s*\.ends\b", line, re.IGNORECASE)]
    body = kept[:ends[-1]] + ["", "* one instance a finger, sa and sb of the placement"]
    return "\n".join(body + finger_lines(core_figures) + kept[ends[-1]:]) + "\n"


def write_placement(path=PLACEMENT, schematic=None):
    schematic = CORE_SCRIPT.with_suffix(".spice") if schematic is None else schematic
    figures = core()
    _, subckt, _ = split_subckt(Path(schematic).read_text(), "lbg_core")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    header = ["* Generated by layout/lde.py from circuit/lbg_core.spice; not to be edited.",
              "* lbg_core with M1 to M4 one instance a finger, before routing."]
    path.write_text("\n".join(header) + "\n" + placement_core(subckt, figures))
    return figures


if __name__ == "__main__":
    for line in report(write_placement()):
        print(line)
    print(f"wrote {PLACEMENT}")
