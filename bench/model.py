# ----------------------------------------------------------------------------
# model.py  model parameters from block runs, model against transistors
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lbg.measure import box_tc_ppm, read_wrdata  # noqa: E402
from lbg.noise import read_densities  # noqa: E402
from lbg.resistor import (KIT_BODY, KIT_FIXED_WIDTH, TC1, TC2, TNOM, CorrectionError, logical_lines,  # noqa: E402
                          subcircuits)
from lbg.spice import corner_environment, edit_once, run_deck, report_transient  # noqa: E402


def _load(name, path):
    # bench/ is this script's own folder, where "model" would name this file
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lbg_model = _load("lbg_model", ROOT / "model" / "lbg_model.py")
trim_bench = _load("trim_bench", ROOT / "bench" / "trim.py")
run_bench = _load("run_bench", ROOT / "bench" / "run.py")

CIRCUIT = ROOT / "circuit" / "lectern_bandgap.spice"
FIXTURE = ROOT / "bench" / "fixture.spice"
PARALLEL_RUNS = 2

# block bias
BRANCH_CURRENT = 5.3e-6
SECOND_SHARE = 1.5
RESISTOR_CURRENT = 5e-6
PAIR_SOURCE_V = 1.2
SWITCH_VREF_V = 1.2
CELL_DEVICES = 4
TEMP_SWEEP = (-40.0, 125.0, 5.0)

# Noise sweeps run 0.1 Hz to 100 kHz, 10 points a decade, 1 kHz among them.
NOISE_SWEEP = "dec 10 0.1 100k"
NOISE_DECK = ROOT / "bench" / "noise.sp"
NOISE_POINTS = 61
KNEE_FREQ = 1e3

# amplifier block: feedback divider of ratio units, vref to node b and node b to its foot
DIVIDER_UNITS = (27, 3)
AMPLIFIER_ORDER = 3
AMPLIFIER_FIT_LIMIT_V = 20e-6
AMPLIFIER_WINDOW_V = 0.05
AMPLIFIER_NETS = {"vdd": "a_vdd", "vss": "0", "vref": "a_vref", "pbias": "a_pbias", "tail": "a_tail", "x": "a_x",
                  "a": "a_a", "b": "a_b", "d1": "a_d1", "s3": "a_s3", "s4": "a_s4"}
SENSE_NETS = dict(AMPLIFIER_NETS, vref="a_sense")
AMPLIFIER_NODESET = ".nodeset v(a_vref)=1.2 v(a_x)=0.52 v(a_tail)=1.14 v(a_pbias)=0.9 v(a_d1)=0.53"

# kit mismatch coefficients, as models_global.spice names them
KIT_GLOBAL = "models_global.spice"
MISMATCH_VTH = "sw_mm_vth0_{model}"
MISMATCH_RES = "sw_mm_sky130_fd_pr__res_xhigh_po"
MISMATCH_PNP_IS = "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"
MISMATCH_PNP_BF = "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf"

# checks of the blocks
FIT_LIMIT_V = 0.2e-3
RESISTOR_NOISE_TOLERANCE = 0.02
SPECTRUM_FIT_TOLERANCE_DB = 1.0


class BenchError(RuntimeError):
    """A block, a run or a figure that cannot be formed."""


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: list

    def line(self, name, nodes):
        return " ".join([name, *nodes, self.model, *self.parameters])

    def value(self, key, default=None):
        for parameter in self.parameters:
            left, _, right = parameter.partition("=")
            if left.lower() == key:
                return float(right.strip("{}'\""))
        if default is None:
            raise BenchError(f"{self.name}: no {key}")
        return default


def parse_instance(line):
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    plain = [token for token in tokens if "=" not in token]
    named = [token for token in tokens if "=" in token]
    if len(plain) < 3 or not plain[0][0] in "xX":
        raise BenchError(f"not a subcircuit instance: {line!r}")
    return Instance(plain[0], [node.lower() for node in plain[1:-1]], plain[-1], named)


MODELLED_CELLS = ("lbg_core", "lbg_amp", "lbg_bias", "lbg_startup", "lbg_trim")


def read_cells(netlist):
    """Instances of the modelled cells, and the ports of each cell."""
    try:
        lines = logical_lines(Path(netlist).read_text(), Path(netlist).parent)
        definitions, _ = subcircuits(lines)
    except (OSError, CorrectionError) as error:
        raise BenchError(f"{netlist}: {error}") from None
    for cell in MODELLED_CELLS:
        if cell not in definitions:
            raise BenchError(f"{netlist} defines no {cell}")
    cells = {cell: [parse_instance(line) for line in body if line[0] in "xX"]
             for cell, body in definitions.items() if cell in MODELLED_CELLS}
    cells["ports"] = {words[1].lower(): [port.lower() for port in words[2:] if "=" not in port]
                      for words in (line.split() for line in lines) if words[0].lower() == ".subckt"}
    return cells


@dataclass
class Resistor:
    instance: Instance
    ends: tuple
    width: float
    length: float

    @property
    def kind(self):
        return f"w{self.width:g}_l{self.length:g}".replace(".", "p")


def resistor_of(instance):
    model = instance.model.lower()
    fixed = KIT_FIXED_WIDTH.match(model)
    if model == KIT_BODY:
        width = instance.value("w")
    elif fixed:
        width = float(f"{fixed.group(1)}.{fixed.group(2)}")
    else:
        return None
    return Resistor(instance, tuple(instance.nodes[:2]), width, instance.value("l"))


@dataclass
class Core:
    q1: list
    q8: list
    pair: list
    mirror: list
    resistors: list
    switch: list
    tail: list
    ports: dict


def _channel(instance):
    drain, gate, source, bulk = instance.nodes[:4]
    return drain, gate, source, bulk


def read_core(cells):
    """The core's devices by the nets they sit on. The extracted netlist keeps
    these net names but renumbers devices and swaps drain and source freely."""
    core = cells["lbg_core"]
    pnp = [item for item in core if "pnp" in item.model.lower()]
    fets = [item for item in core if "fet" in item.model.lower() and len(item.nodes) >= 4]
    # a dummy has its gate and both diffusions on one rail
    active = [item for item in fets if item.nodes[0] != item.nodes[2]]

    def side(kind, gate, diffusion):
        return [item for item in active if kind in item.model.lower() and item.nodes[1] == gate
                and diffusion in (item.nodes[0], item.nodes[2])]

    result = Core(
        q1=[item for item in pnp if item.nodes[2] == "a"],
        q8=[item for item in pnp if item.nodes[2] == "c"],
        pair=[side("pfet", "b", "d1"), side("pfet", "a", "x")],
        mirror=[side("nfet", "d1", "d1"), side("nfet", "d1", "x")],
        resistors=[resistor for resistor in map(resistor_of, core) if resistor is not None],
        switch=[item for item in cells["lbg_trim"] if "fet" in item.model.lower()
                and {item.nodes[0], item.nodes[2]} == {"tap8", "vref"}],
        tail=[item for item in cells["lbg_amp"] if "fet" in item.model.lower() and len(item.nodes) >= 4
              and item.nodes[1] == "pbias" and "tail" in (item.nodes[0], item.nodes[2])],
        ports=cells["ports"],
    )
    empty = [name for name, devices in [("Q1 (pnp on a)", result.q1), ("Q8 (pnp on c)", result.q8),
                                        ("M1 (gate b)", result.pair[0]), ("M2 (gate a)", result.pair[1]),
                                        ("M3 (d1 diode)", result.mirror[0]), ("M4 (drain x)", result.mirror[1]),
                                        ("res_xhigh_po", result.resistors),
                                        ("tap8 switch in lbg_trim", result.switch),
                                        ("tail source in lbg_amp", result.tail)] if not devices]
    if empty:
        raise BenchError(f"the netlist has no {', '.join(empty)}")
    if len(result.q8) < CELL_DEVICES:
        raise BenchError(f"{len(result.q8)} Q8 devices, fewer than one cell of {CELL_DEVICES}")
    return result


# ----------------------------------------------------------------------------
# Resistor network
# ----------------------------------------------------------------------------

def solve_network(resistors, values, start, end):
    """Effective resistance between two nets and each element's share of the
    current, by nodal analysis of the component that holds them."""
    edges = [(index, *resistor.ends) for index, resistor in enumerate(resistors)
             if resistor.ends[0] != resistor.ends[1]]
    neighbours = {}
    for _, first, second in edges:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if end not in reached:
        raise BenchError(f"no resistor path from {start} to {end}")

    unknowns = sorted(reached - {end})
    place = {node: index for index, node in enumerate(unknowns)}
    matrix = np.zeros((len(unknowns), len(unknowns)))
    for index, first, second in edges:
        if first not in reached:
            continue
        conductance = 1.0 / values[index]
        for node, other in ((first, second), (second, first)):
            if node in place:
                matrix[place[node], place[node]] += conductance
                if other in place:
                    matrix[place[node], place[other]] -= conductance
    injected = np.zeros(len(unknowns))
    injected[place[start]] = 1.0
    volts = dict(zip(unknowns, np.linalg.solve(matrix, injected)))
    volts[end] = 0.0
    shares = np.zeros(len(resistors))
    for index, first, second in edges:
        if first in reached:
            shares[index] = (volts[first] - volts[second]) / values[index]
    return volts[start], shares


def network_counts(resistors, start, end, kinds):
    """Equivalent count of each element kind between two nets.

    A string of whole elements has R = sum count_k R_k for any element values,
    so the counts solve a small linear system of runs with every kind near
    1 Ohm; one more run with other values checks that the form holds.
    """
    kinds = list(kinds)

    def effective(values):
        by_kind = dict(zip(kinds, values))
        return solve_network(resistors, [by_kind[resistor.kind] for resistor in resistors], start, end)[0]

    trials = np.ones((len(kinds), len(kinds))) + np.eye(len(kinds))
    counts = np.linalg.solve(trials, [effective(row) for row in trials])
    check = 1.0 + 0.37 * np.arange(1, len(kinds) + 1)
    if abs(effective(check) - counts @ check) > 1e-9 * effective(check):
        raise BenchError(f"{start} to {end} is no series-parallel string of whole elements")
    return {kind: round(float(count), 9) for kind, count in zip(kinds, counts) if abs(count) > 1e-9}


def network_sigma(resistors, start, end, element_values, coefficient):
    """Relative 1-sigma of the effective resistance from each body's own
    draw, coefficient / sqrt(w l): dR/R = sum (I_e/I)^2 (R_e/R) dR_e/R_e."""
    total, shares = solve_network(resistors, element_values, start, end)
    variance = 0.0
    for resistor, share, value in zip(resistors, shares, element_values):
        sigma = coefficient / math.sqrt(resistor.width * resistor.length)
        variance += (share ** 2 * value / total * sigma) ** 2
    return math.sqrt(variance)


def branch_elements(resistors, start, end):
    """The elements of the string from start to end: everything reached from
    start without passing end."""
    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for resistor in resistors:
            first, second = resistor.ends
            for here, there in ((first, second), (second, first)):
                if here == node and there not in reached and there != end:
                    reached.add(there)
                    frontier.append(there)
    elements = [resistor for resistor in resistors if resistor.ends[0] != resistor.ends[1]
                and all(node in reached or node == end for node in resistor.ends)]
    if not any(end in resistor.ends for resistor in elements):
        raise BenchError(f"no resistor string from {start} to {end}")
    return elements


NETWORKS = {"r1": ("b", "c"), "r2b": ("vref", "b"), "degeneration_3": ("s3", "vss"),
            "degeneration_4": ("s4", "vss")}


def resistor_structure(core, kind_values, coefficient):
    """Counts of each named resistor and of R2a at each code, with their
    relative sigma. kind_values holds each kind's resistance at tnom.

    The counts come from the netlist simulated rather than from the sizes in
    circuit/lbg_core.py, so the extracted core and a slip in any netlist
    reach the model."""
    resistors = core.resistors
    kinds = sorted(kind_values)
    values = [kind_values[resistor.kind] for resistor in resistors]
    structure, sigmas = {}, {}
    ends = dict(NETWORKS, **{f"r2a_{code}": ("a", f"tap{code}") for code in lbg_model.CODES})
    for name, (start, end) in ends.items():
        structure[name] = network_counts(resistors, start, end, kinds)
        sigmas[name] = network_sigma(resistors, start, end, values, coefficient)
    return structure, sigmas


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

def kit_coefficients(header, names):
    """Values of .param names in the kit's models_global.spice that the
    header includes."""
    includes = re.findall(r"^\.include\s+\"?([^\"\s]+)\"?", Path(header).read_text(), flags=re.MULTILINE)
    files = [Path(path) for path in includes if Path(path).name == KIT_GLOBAL]
    if not files:
        raise BenchError(f"{header} includes no {KIT_GLOBAL}")
    text = files[0].read_text()
    values = {}
    for name in names:
        match = re.search(rf"^\+?\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, flags=re.MULTILINE)
        if not match:
            raise BenchError(f"{files[0]} has no {name}")
        values[name] = float(match.group(1))
    return values


def vth_coefficient(instances, kit):
    model = instances[0].model.lower()
    if any(item.model.lower() != model for item in instances):
        raise BenchError(f"{instances[0].name}: one side holds more than one device model")
    return kit[MISMATCH_VTH.format(model=model)]


def vth_sigma(instances, coefficient):
    """Threshold spread of one side: each instance draws its own, so the
    side averages them over its whole gate area."""
    area = sum(item.value("w") * item.value("l") for item in instances)
    return coefficient / math.sqrt(area)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_head(title, header, netlist):
    return [title, f'.include "{header}"', f'.include "{netlist}"', ""]


def pnp_lines(prefix, devices, emitter, base):
    return [device.line(f"x{prefix}_{index}", ["0", base, emitter]) for index, device in enumerate(devices)]


def mos_lines(prefix, devices, drain, gate, source, bulk, source_net, bulk_net):
    """A side's fingers with their own sizes, the terminal on source_net
    taken as the source whichever way the netlist lists it."""
    lines = []
    for index, device in enumerate(devices):
        first, _, second, body = _channel(device)
        if source_net not in (first, second):
            raise BenchError(f"{device.name}: neither diffusion on {source_net}")
        nodes = [drain, gate, source, bulk] if second == source_net else [source, gate, drain, bulk]
        if body != bulk_net:
            raise BenchError(f"{device.name}: bulk on {body}, not {bulk_net}")
        lines.append(device.line(f"x{prefix}_{index}", nodes))
    return lines


def kit_device(instance):
    return f"m{instance.model.lower()}"


def block_dc_deck(header, netlist, core, kinds, vdd, q1_current=BRANCH_CURRENT, q8_current=BRANCH_CURRENT):
    """VBE, resistor elements and the closed switch over temperature, the
    Q1 and Q8 groups at their branch currents of 27 C."""
    lines = deck_head("lbg model blocks: VBE, resistors and switch over temperature", header, netlist)

    # The core's branch current is PTAT over the body's own coefficient, so
    # it runs from about 3.4 uA at -40 C to 9 uA at 125 C. The cells follow
    # that path; a PTAT or constant current would fit VBE where the core
    # never works.
    cell = len(core.q8) / CELL_DEVICES
    tnom = float(TNOM)
    lines += ["* Q1 cell and one Q8 cell, each at its share of the branch current and 1.5 times it",
              f".param branch_tc1 = {TC1}", f".param branch_tc2 = {TC2}",
              f".param branch_norm = {{1 + branch_tc1 * {27 - tnom:g} + branch_tc2 * {(27 - tnom) ** 2:g}}}"]
    path = (f"(temper + {lbg_model.KELVIN}) / {27 + lbg_model.KELVIN} * branch_norm"
            f" / (1 + branch_tc1 * (temper - {tnom:g}) + branch_tc2 * (temper - {tnom:g})^2)")
    for block, devices, current in [("q1", core.q1, q1_current), ("q1b", core.q1, SECOND_SHARE * q1_current),
                                    ("q8", core.q8[:CELL_DEVICES], q8_current / cell),
                                    ("q8b", core.q8[:CELL_DEVICES], SECOND_SHARE * q8_current / cell)]:
        lines += [f"bi{block} 0 n_{block} i = {current:.6g} * {path}", f"vi{block} n_{block} e_{block} 0",
                  f"vb{block} b_{block} 0 0", *pnp_lines(block, devices, f"e_{block}", f"b_{block}")]
    lines.append("")

    lines.append("* one element of each res_xhigh_po kind")
    for kind, resistor in kinds.items():
        lines.append(f"ir_{kind} 0 r_{kind} {RESISTOR_CURRENT:g}")
        lines.append(resistor.instance.line(f"xr_{kind}", [f"r_{kind}", "0", "0"]))
    lines.append("")

    # The selected switch takes the branch current from vref, gate at its on level.
    lines += ["* tap8 switch of lbg_trim, on", f"vsw sw_vref 0 {SWITCH_VREF_V:g}", f"vswdd sw_vdd 0 {vdd:g}",
              f"isw sw_tap 0 {BRANCH_CURRENT:g}"]
    for index, device in enumerate(core.switch):
        drain, gate, source, bulk = _channel(device)
        on = "0" if "pfet" in device.model.lower() else "sw_vdd"
        net = {"tap8": "sw_tap", "vref": "sw_vref", "vss": "0", "vdd": "sw_vdd"}
        if bulk not in net:
            raise BenchError(f"{device.name}: bulk on {bulk}")
        lines.append(device.line(f"xsw_{index}", [net[drain], on, net[source], net[bulk]]))

    # The tail follows lbg_bias, whose current is VREF over RB, so it is the
    # pair's current at every corner and temperature rather than 10 uA.
    lines += ["", "* tail: lbg_bias from a held vref, the tail copies of lbg_amp",
              f"vtvref t_vref 0 {SWITCH_VREF_V:g}", f"vtvdd t_vdd 0 {vdd:g}", f"vttail t_tail 0 {PAIR_SOURCE_V:g}",
              "xtbias t_vdd 0 t_vref t_pbias lbg_bias"]
    net = {"tail": "t_tail", "pbias": "t_pbias", "vdd": "t_vdd"}
    for index, device in enumerate(core.tail):
        if any(node not in net for node in _channel(device)):
            raise BenchError(f"{device.name}: tail source on nets other than tail, pbias and vdd")
        lines.append(device.line(f"xt_{index}", [net[node] for node in _channel(device)]))

    vectors = [f"{quantity}{block})" for block in ("q1", "q1b", "q8", "q8b") for quantity in ("v(e_", "i(vi")]
    vectors += ["i(vbq1)", *[f"v(r_{kind})" for kind in kinds], "v(sw_tap)", "i(vttail)", "i(vtvref)"]
    start, stop, step = TEMP_SWEEP
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc temp {start:g} {stop:g} {step:g}", f"wrdata blocks_dc.dat {' '.join(vectors)}",
              ".endc", ".end", ""]
    return "\n".join(lines), vectors


NOISE_BLOCKS = ("pair1", "pair2", "mirror3", "mirror4", "q1", "q8", "unit")


def block_noise_deck(header, netlist, core, unit, side_current, mirror_source_v, q1_current, q8_current):
    """Drain current noise, gm, pnp current noise and one resistor's 4kTR at
    the corner's temperature. Each MOS side is diode-connected on a current
    source, so the noise source's inoise is its drain current noise."""
    lines = deck_head("lbg model blocks: noise of pair, mirror, pnp and a resistor", header, netlist)
    lines += ["* pair sides, source and well held", f"vtail tail_p 0 {PAIR_SOURCE_V:g}",
              f"ipair1 d_pair1 0 dc {side_current:.6g} ac 1", f"ipair2 d_pair2 0 dc {side_current:.6g} ac 1",
              *mos_lines("mp1", core.pair[0], "d_pair1", "d_pair1", "tail_p", "tail_p", "tail", "tail"),
              *mos_lines("mp2", core.pair[1], "d_pair2", "d_pair2", "tail_p", "tail_p", "tail", "tail"), "",
              "* mirror sides, source at the degeneration's drop", f"vsrc s_mir 0 {mirror_source_v:.6g}",
              f"imirror3 0 d_mirror3 dc {side_current:.6g} ac 1", f"imirror4 0 d_mirror4 dc {side_current:.6g} ac 1",
              *mos_lines("mm3", core.mirror[0], "d_mirror3", "d_mirror3", "s_mir", "0", "s3", "vss"),
              *mos_lines("mm4", core.mirror[1], "d_mirror4", "d_mirror4", "s_mir", "0", "s4", "vss"), "",
              "* Q1 at its branch current, one Q8 cell at its share",
              f"iq1 0 d_q1 dc {q1_current:.6g} ac 1", *pnp_lines("qa", core.q1, "d_q1", "0"),
              f"iq8 0 d_q8 dc {q8_current:.6g} ac 1", *pnp_lines("qc", core.q8[:CELL_DEVICES], "d_q8", "0"), "",
              "* one ratio unit", f"iunit 0 d_unit dc {RESISTOR_CURRENT:g} ac 1",
              unit.instance.line("xr_unit", ["d_unit", "0", "0"]), ""]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for block, prefix, devices in [("pair1", "mp1", core.pair[0]), ("pair2", "mp2", core.pair[1]),
                                   ("mirror3", "mm3", core.mirror[0]), ("mirror4", "mm4", core.mirror[1])]:
        for quantity in ("gm", "gmbs", "gds", "id"):
            control.append(f"let {block}_{quantity} = 0")
            for index, device in enumerate(devices):
                control.append(f"let {block}_{quantity} = {block}_{quantity} + "
                               f"abs(@m.x{prefix}_{index}.{kit_device(device)}[{quantity}])")
            control.append(f'echo "{block}_{quantity} = $&{block}_{quantity}"')
    control.append('echo "unit_v = $&v(d_unit)"')
    for block in NOISE_BLOCKS:
        # The analysis leaves its integrated plot current; the spectrum is the one before.
        control += [f"noise v(d_{block}) i{block} {NOISE_SWEEP}", "setplot previous",
                    f"wrdata noise_{block}.dat onoise_spectrum inoise_spectrum"]
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def divider_share():
    upper, lower = DIVIDER_UNITS
    return lower / (upper + lower)


def amplifier_deck(header, netlist, core, unit, vdd, points):
    """The error amplifier alone: the core's pair, mirror and degeneration,
    with lbg_amp, lbg_bias and lbg_startup as drawn. Node a is held where
    the model places it, and a divider of ratio units feeds node b from vref
    as R2b does, so the loop settles with node a above node b by the
    amplifier's own offset. vref carries what the core and the bias block
    draw less the divider's share. points holds (temp_c, va, foot, load,
    vref) rows.

    lbg_bias and the start-up sense vref held at its working value, so the
    block has no zero-current state to fall into.
    """
    lines = deck_head("lbg model blocks: input offset of the error amplifier", header, netlist)
    lines += [f"vdda a_vdd 0 {vdd:g}", "vcm a_a 0 dc 0.7", "vfoot a_foot 0 dc 0.7", "iload a_vref 0 dc 10u",
              "vsense a_sense 0 dc 1.2", AMPLIFIER_NODESET, ""]

    def mapped(instance, name, inner=None):
        nodes = []
        for node in instance.nodes:
            if node in AMPLIFIER_NETS:
                nodes.append(AMPLIFIER_NETS[node])
            elif inner is not None:
                nodes.append(f"{inner}_{node}")
            else:
                raise BenchError(f"{instance.name}: net {node} is not the amplifier's")
        return instance.line(name, nodes)

    lines.append("* pair and load mirror of lbg_core")
    for side, devices in zip(("m1", "m2", "m3", "m4"), core.pair + core.mirror):
        lines += [mapped(device, f"x{side}_{index}") for index, device in enumerate(devices)]
    lines.append("* degeneration of lbg_core")
    for side in ("s3", "s4"):
        for index, resistor in enumerate(branch_elements(core.resistors, side, "vss")):
            lines.append(mapped(resistor.instance, f"xr{side}_{index}", inner=f"n{side}"))
    lines.append("* the other blocks of the amplifier, as drawn")
    for cell in ("lbg_amp", "lbg_bias", "lbg_startup"):
        nets = AMPLIFIER_NETS if cell == "lbg_amp" else SENSE_NETS
        ports = core.ports.get(cell)
        if ports is None or any(port not in nets for port in ports):
            raise BenchError(f"{cell} has ports the amplifier block cannot reach: {ports}")
        lines.append(f"x{cell} {' '.join(nets[port] for port in ports)} {cell}")

    lines.append("* feedback divider of ratio units")
    upper, lower = DIVIDER_UNITS
    chain = ["a_vref", *[f"a_f{index}" for index in range(1, upper + lower)], "a_foot"]
    chain[upper] = "a_b"
    for index in range(upper + lower):
        lines.append(unit.instance.line(f"xdiv_{index}", [chain[index], chain[index + 1], "0"]))

    control = ["", ".control", "set num_threads=1"]
    for index, (temp_c, va, foot, load, vref) in enumerate(points):
        control += [f"option temp={temp_c:g}", f"alter vcm dc={va:.9g}", f"alter vfoot dc={foot:.9g}",
                    f"alter iload dc={load:.9g}", f"alter vsense dc={vref:.9g}", "op",
                    f"let offset_{index} = v(a_a) - v(a_b)", f"let vref_{index} = v(a_vref)",
                    f'echo "offset_{index} = $&offset_{index}"', f'echo "vref_{index} = $&vref_{index}"']
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def transistor_noise_deck(header, netlist):
    """The noise bench's deck, its point at 1 kHz with the device summary,
    followed by the spectrum."""
    spectrum = "\n".join([
        r'\1',
        f"  noise v(vref) vsup {NOISE_SWEEP}",
        "  setplot previous",
        "  set wr_singlescale",
        "  set wr_vecnames",
        "  wrdata noise_spectrum_transistors.dat onoise_spectrum",
    ])
    text = edit_once(NOISE_DECK.read_text(), [(r'^(  echo "vref_noise_nv = \$&vref_noise_nv")$', spectrum)])
    return run_bench.assemble(text, header, netlist)


# ----------------------------------------------------------------------------
# Output readers
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_echoes(path, names):
    """name = value lines that a deck echoed; each name exactly once."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{path}: {match.group(1)} echoed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: unparsed value in {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return found


def check_errors(folder, name):
    """A block deck has no search to recover from, so any error voids it."""
    for suffix in (".err", ".log"):
        path = Path(folder) / f"{name}{suffix}"
        if not path.is_file():
            raise BenchError(f"{path}: missing")
        errors = [line.strip() for line in path.read_text().splitlines() if line.strip().lower().startswith("error")]
        if errors:
            raise BenchError(f"{name}: {errors[0]}")


def read_sweep(path, vectors):
    data = read_wrdata(path, ["temp-sweep", *vectors])
    start, stop, step = TEMP_SWEEP
    expected = np.arange(start, stop + step / 2, step)
    temps = data.pop("temp-sweep")
    if len(temps) != len(expected) or np.any(np.abs(temps - expected) > 1e-6):
        raise BenchError(f"{path}: temperature sweep is not {start:g} to {stop:g} C in {step:g} C steps")
    return temps, data


def read_spectrum(path, columns=("onoise_spectrum",)):
    data = read_wrdata(path, ["frequency", *columns])
    freq = data.pop("frequency")
    if len(freq) != NOISE_POINTS or abs(freq[0] - 0.1) > 1e-9 or abs(freq[-1] - 1e5) > 1e-3:
        raise BenchError(f"{path}: spectrum is not 0.1 Hz to 100 kHz in {NOISE_POINTS} points")
    if any(np.any(values <= 0) for values in data.values()):
        raise BenchError(f"{path}: a density is not positive")
    return freq, data


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------

def fit_vbe(temps_c, currents, volts, reference_current, reference_temp=lbg_model.NOMINAL_TEMP):
    """VG0, VBE(I0, T0), eta, curvature and n(T) of one device by linear
    least squares; currents are per device. Returns the parameters and the
    worst residual."""
    temps_c = np.asarray(temps_c, dtype=float)
    ratio = (temps_c + lbg_model.KELVIN) / (reference_temp + lbg_model.KELVIN)
    delta = temps_c - reference_temp
    vt = lbg_model.thermal_voltage(temps_c)
    logarithm = vt * np.log(np.asarray(currents) / reference_current)
    design = np.column_stack([1 - ratio, ratio, -vt * np.log(ratio), delta ** 2,
                              logarithm, logarithm * delta, logarithm * delta ** 2])
    values, *_ = np.linalg.lstsq(design, volts, rcond=None)
    residual = float(np.max(np.abs(design @ values - volts)))
    names = ["bandgap", "vbe_reference", "eta", "curvature", "ideality", "ideality_slope", "ideality_curvature"]
    fit = {name: float(value) for name, value in zip(names, values)}
    fit.update(reference_current=reference_current, reference_temp_c=reference_temp)
    return fit, residual


def fit_resistance(temps_c, ohms, tnom_c):
    """R0, tc1 and tc2 of R0 (1 + tc1 dT + tc2 dT^2)."""
    delta = np.asarray(temps_c, dtype=float) - tnom_c
    (r0, slope, curve), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(delta), delta, delta ** 2]),
                                             ohms, rcond=None)
    return {"r0": r0, "tc1": slope / r0, "tc2": curve / r0, "tnom_c": tnom_c}


def fit_spectra(freq, spectra):
    """White + flicker / f^af fits of several power spectra sharing one af.
    Returns [(white, flicker)], af and the worst misfit in dB."""
    freq = np.asarray(freq, dtype=float)
    logs = [np.log(np.asarray(spectrum, dtype=float)) for spectrum in spectra]

    def fitted(values):
        exponent = values[-1]
        return [np.log(np.exp(values[2 * k]) + np.exp(values[2 * k + 1]) * freq ** -exponent)
                for k in range(len(spectra))]

    def residual(values):
        return np.concatenate([fit - measured for fit, measured in zip(fitted(values), logs)])

    start = []
    for spectrum in spectra:
        start += [math.log(spectrum[-1]), math.log(max(spectrum[0] - spectrum[-1], 1e-3 * spectrum[0]) * freq[0])]
    result = optimize.least_squares(residual, [*start, 1.0], bounds=([-np.inf] * len(start) + [0.3],
                                                                     [np.inf] * len(start) + [3.0]))
    if not result.success:
        raise BenchError(f"noise fit failed: {result.message}")
    worst = float(np.max(np.abs(residual(result.x)))) * 10 / math.log(10)
    pairs = [(math.exp(result.x[2 * k]), math.exp(result.x[2 * k + 1])) for k in range(len(spectra))]
    return pairs, float(result.x[-1]), worst


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def element_kinds(core):
    kinds = {}
    for resistor in core.resistors:
        kinds.setdefault(resistor.kind, resistor)
    return kinds


def run_block_dc(folder, header, netlist, core, vdd, q1_current=BRANCH_CURRENT, q8_current=BRANCH_CURRENT):
    kinds = element_kinds(core)
    text, vectors = block_dc_deck(header, netlist, core, kinds, vdd, q1_current, q8_current)
    (folder / "blocks_dc.dat").unlink(missing_ok=True)
    run(folder, "blocks_dc", text)
    check_errors(folder, "blocks_dc")
    temps, data = read_sweep(folder / "blocks_dc.dat", vectors)
    return temps, data, kinds


def group_fit(temps, data, block, devices, cell_devices):
    """VBE fit of one group from its cell at two currents; the cell's devices
    carry the same share as the group's in the core."""
    share = np.concatenate([data[f"i(vi{block})"], data[f"i(vi{block}b)"]]) / cell_devices
    volts = np.concatenate([data[f"v(e_{block})"], data[f"v(e_{block}b)"]])
    reference = float(np.interp(lbg_model.NOMINAL_TEMP, temps, data[f"i(vi{block})"])) / cell_devices
    fit, residual = fit_vbe(np.tile(temps, 2), share, volts, reference)
    if residual > FIT_LIMIT_V:
        raise BenchError(f"VBE fit of {block} misses a block point by {residual * 1e3:.3g} mV")
    fit["devices"] = devices
    return fit, residual


def dc_parameters(temps, data, kinds, core, kit, temp_c):
    tnom = float(TNOM)
    na, nc = len(core.q1), len(core.q8)
    q1, residual_a = group_fit(temps, data, "q1", na, na)
    q8, residual_c = group_fit(temps, data, "q8", nc, CELL_DEVICES)
    residual = max(residual_a, residual_c)

    # BF of a device at the corner's temperature, from the Q1 cell's base current
    base = np.interp(temp_c, temps, np.abs(data["i(vbq1)"]))
    emitter = np.interp(temp_c, temps, data["i(viq1)"])
    pnp = {"q1": q1, "q8": q8, "beta": (emitter - base) / base,
           "sigma_is": kit[MISMATCH_PNP_IS], "sigma_bf": kit[MISMATCH_PNP_BF]}

    elements = {kind: fit_resistance(temps, data[f"v(r_{kind})"] / RESISTOR_CURRENT, tnom) for kind in kinds}
    switch = fit_resistance(temps, (SWITCH_VREF_V - data["v(sw_tap)"]) / BRANCH_CURRENT, tnom)
    at_tnom = {kind: element["r0"] for kind, element in elements.items()}
    structure, sigmas = resistor_structure(core, at_tnom, kit[MISMATCH_RES])
    resistors = {
        "tnom_c": tnom,
        "kinds": {kind: {"r0": element["r0"], "tc1": element["tc1"], "tc2": element["tc2"],
                         "width": kinds[kind].width, "length": kinds[kind].length}
                  for kind, element in elements.items()},
        "r1": structure["r1"],
        "r2b": structure["r2b"],
        "r2a": [structure[f"r2a_{code}"] for code in lbg_model.CODES],
        "degeneration": [structure["degeneration_3"], structure["degeneration_4"]],
        "sigma": {"r1": sigmas["r1"], "r2b": sigmas["r2b"], "r2a": sigmas[f"r2a_{lbg_model.MIDDLE_CODE}"],
                  "degeneration": max(sigmas["degeneration_3"], sigmas["degeneration_4"])},
    }
    return pnp, resistors, switch, residual


def run_block_noise(folder, header, netlist, core, kinds, side_current, mirror_source_v, q1_current, q8_current):
    unit_kind = max(kinds, key=lambda kind: sum(resistor.kind == kind for resistor in core.resistors))
    text = block_noise_deck(header, netlist, core, kinds[unit_kind], side_current, mirror_source_v, q1_current,
                            q8_current)
    for block in NOISE_BLOCKS:
        (folder / f"noise_{block}.dat").unlink(missing_ok=True)
    run(folder, "blocks_noise", text)
    check_errors(folder, "blocks_noise")
    names = [f"{block}_{quantity}" for block in NOISE_BLOCKS[:4] for quantity in ("gm", "gmbs", "gds", "id")]
    bias = read_echoes(folder / "blocks_noise.log", names + ["unit_v"])
    spectra = {}
    for block in NOISE_BLOCKS:
        freq, data = read_spectrum(folder / f"noise_{block}.dat", ("onoise_spectrum", "inoise_spectrum"))
        spectra[block] = data
    return freq, spectra, bias


def run_amplifier(folder, header, netlist, core, kinds, vdd, draft, bias_current):
    """The amplifier's input offset at each box temperature, where the
    draft model places nodes a and b, the branch currents and VREF."""
    temps = lbg_model.BOX_TEMPS
    point = lbg_model.solve_loop(temps, lbg_model.MIDDLE_CODE, draft)
    unit_kind = max(kinds, key=lambda kind: sum(resistor.kind == kind for resistor in core.resistors))
    share = divider_share()
    foot = (point["vb"] - share * point["vref"]) / (1 - share)
    divider = lbg_model.resistance(draft["resistors"]["kinds"][unit_kind], temps, draft["resistors"]["tnom_c"]) \
        * sum(DIVIDER_UNITS)
    load = point["i1"] + point["i2"] + bias_current - (point["vref"] - foot) / divider
    if np.any(load <= 0):
        raise BenchError("the feedback divider draws more than the core and bias block")
    rows = list(zip(temps, point["vb"], foot, load, point["vref"]))
    run(folder, "blocks_amplifier", amplifier_deck(header, netlist, core, kinds[unit_kind], vdd, rows))
    check_errors(folder, "blocks_amplifier")
    names = [f"{quantity}_{index}" for index in range(len(temps)) for quantity in ("offset", "vref")]
    echoed = read_echoes(folder / "blocks_amplifier.log", names)
    offsets = np.array([echoed[f"offset_{index}"] for index in range(len(temps))])
    settled = np.array([echoed[f"vref_{index}"] for index in range(len(temps))])
    if np.any(np.abs(settled - point["vref"]) > AMPLIFIER_WINDOW_V):
        raise BenchError("the amplifier block settled away from VREF, a false operating point")
    delta = temps - lbg_model.NOMINAL_TEMP
    coefficients = np.polynomial.polynomial.polyfit(delta, offsets, AMPLIFIER_ORDER)
    misfit = float(np.max(np.abs(np.polynomial.polynomial.polyval(delta, coefficients) - offsets)))
    if misfit > AMPLIFIER_FIT_LIMIT_V:
        raise BenchError(f"offset fit misses a temperature by {misfit * 1e6:.3g} uV")
    return {"reference_temp_c": lbg_model.NOMINAL_TEMP, "offset": [float(value) for value in coefficients]}, offsets


def side_parameters(freq, spectrum, bias, block, side_current):
    current = bias[f"{block}_id"]
    if abs(current - side_current) > 0.01 * side_current:
        raise BenchError(f"{block} carries {current * 1e6:.3g} uA, not {side_current * 1e6:.3g} uA")
    (pair,), exponent, worst = fit_spectra(freq, [spectrum["inoise_spectrum"] ** 2])
    if worst > SPECTRUM_FIT_TOLERANCE_DB:
        raise BenchError(f"{block}: white and flicker fit misses the spectrum by {worst:.2g} dB")
    gm, gmbs, gds = bias[f"{block}_gm"], bias[f"{block}_gmbs"], bias[f"{block}_gds"]
    return {"gm": gm, "gms": gm + gmbs + gds, "gds": gds, "white": pair[0], "flicker": pair[1],
            "flicker_exponent": exponent}


def pnp_noise_parameters(freq, spectra, q1_current, q1_devices, q8_current):
    """Per-device shot and base-current flicker from the Q1 cell and one Q8
    cell, whose devices carry currents eight times apart."""
    fits, exponent, worst = fit_spectra(freq, [spectra["q1"]["inoise_spectrum"] ** 2,
                                               spectra["q8"]["inoise_spectrum"] ** 2])
    if worst > SPECTRUM_FIT_TOLERANCE_DB:
        raise BenchError(f"pnp: white and flicker fit misses the spectrum by {worst:.2g} dB")
    (white_a, flicker_a), (white_c, flicker_c) = fits
    share_a, share_c = q1_current / q1_devices, q8_current / CELL_DEVICES
    current_exponent = math.log((flicker_a / q1_devices) / (flicker_c / CELL_DEVICES)) / math.log(share_a / share_c)
    return {
        "white_per_amp": 0.5 * (white_a / q1_devices / share_a + white_c / CELL_DEVICES / share_c),
        "flicker_coefficient": flicker_a / q1_devices / share_a ** current_exponent,
        "flicker_current_exponent": current_exponent,
        "flicker_frequency_exponent": exponent,
    }


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

# operating points from the transient fallback, over every run of the bench
TRANSIENT_POINTS = []


def run(folder, name, text, searches=None):
    """run_deck, keeping the run's count of transient operating points."""
    count = run_deck(folder, name, text, searches)
    TRANSIENT_POINTS.append(count)
    return count


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def run_transistor_noise(folder, header, netlist):
    for name in ("noise_1k.txt", "noise_spectrum_transistors.dat"):
        (folder / name).unlink(missing_ok=True)
    run(folder, "transistor_noise", transistor_noise_deck(header, netlist))
    log = (folder / "transistor_noise.log").read_text()
    errors = [line.strip() for line in log.splitlines() if line.strip().lower().startswith("error:")]
    if errors:
        raise BenchError(f"transistor noise: {errors[0]}")
    at_1k = read_densities(folder / "noise_1k.txt")["onoise_spectrum"]
    freq, data = read_spectrum(folder / "noise_spectrum_transistors.dat")
    return at_1k, freq, data["onoise_spectrum"]


def run_transistor_code(folder, header, netlist, vdd, code):
    """VREF over the trim bench's 13 temperatures at one code."""
    name = f"code{code:02d}"
    probes = [trim_bench.TAP_END]
    (folder / f"{name}.dat").unlink(missing_ok=True)
    if run(folder, name, trim_bench.deck(code, header, netlist, CIRCUIT, vdd, probes), len(trim_bench.TEMPS)):
        raise BenchError(f"code {code}: operating points from the transient fallback")
    data = trim_bench.read_code(folder / f"{name}.dat", probes)
    low, high = trim_bench.TAP_END_RANGE
    if np.any((data[trim_bench.TAP_END] < low) | (data[trim_bench.TAP_END] > high)):
        raise BenchError(f"code {code}: tap0 outside {low} to {high} V, a false operating point")
    volts = data["v(vref)"]
    low, high = trim_bench.BANDGAP
    if np.any((volts < low) | (volts > high)):
        raise BenchError(f"code {code}: VREF outside {low} to {high} V")
    return volts


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def build_parameters(folder, header, netlist, core, vdd, temp_c, corner):
    kit_names = [MISMATCH_RES, MISMATCH_PNP_IS, MISMATCH_PNP_BF,
                 *{MISMATCH_VTH.format(model=side[0].model.lower()) for side in core.pair + core.mirror}]
    kit = kit_coefficients(header, kit_names)

    # VBE along the core's own currents
    # Q1 and Q8 carry unequal currents once R2a and R2b differ. A first pass
    # at the plain branch current gives the loop's currents at 27 C, and the
    # cells run again along them.
    temps, data, kinds = run_block_dc(folder, header, netlist, core, vdd)
    pnp, resistors, switch, residual = dc_parameters(temps, data, kinds, core, kit, temp_c)
    first = lbg_model.solve_loop(lbg_model.NOMINAL_TEMP, lbg_model.MIDDLE_CODE,
                                 {"temp_c": temp_c, "pnp": pnp, "resistors": resistors, "switch": switch})
    temps, data, kinds = run_block_dc(folder, header, netlist, core, vdd, float(first["i1"]), float(first["i2"]))
    pnp, resistors, switch, residual = dc_parameters(temps, data, kinds, core, kit, temp_c)

    # The noise blocks run at the model's own branch currents at this corner.
    draft = {"temp_c": temp_c, "pnp": pnp, "resistors": resistors, "switch": switch}
    point = lbg_model.solve_loop(temp_c, lbg_model.MIDDLE_CODE, draft)
    q1_current = float(point["i1"])
    q8_current = float(point["i2"]) * CELL_DEVICES / pnp["q8"]["devices"]
    degeneration = lbg_model.network(resistors["degeneration"][0], temp_c, resistors)
    side_current = 0.5 * float(np.interp(temp_c, temps, np.abs(data["i(vttail)"])))
    freq, spectra, bias = run_block_noise(folder, header, netlist, core, kinds, side_current,
                                          side_current * degeneration, q1_current, q8_current)

    unit_ohms = bias["unit_v"] / RESISTOR_CURRENT
    thermal = math.sqrt(4 * lbg_model.BOLTZMANN * (temp_c + lbg_model.KELVIN) * unit_ohms)
    measured = float(np.median(spectra["unit"]["onoise_spectrum"]))
    if abs(measured / thermal - 1) > RESISTOR_NOISE_TOLERANCE:
        raise BenchError(f"res_xhigh_po unit noise {measured * 1e9:.3g} nV/rtHz against 4kTR "
                         f"{thermal * 1e9:.3g}: the resistor model's body noise is missing")

    bias_current = np.interp(lbg_model.BOX_TEMPS, temps, np.abs(data["i(vtvref)"]))
    amplifier, offsets = run_amplifier(folder, header, netlist, core, kinds, vdd, draft, bias_current)
    pnp.update(pnp_noise_parameters(freq, spectra, q1_current, pnp["q1"]["devices"], q8_current))
    sides = {block: side_parameters(freq, spectra[block], bias, block, side_current) for block in NOISE_BLOCKS[:4]}
    parameters = {
        "generated_by": "bench/model.py",
        "corner": corner,
        "temp_c": temp_c,
        "pnp": pnp,
        "resistors": resistors,
        "switch": switch,
        "pair": {"current": side_current, "sides": [sides["pair1"], sides["pair2"]],
                 "sigma_vth": [vth_sigma(side, vth_coefficient(side, kit)) for side in core.pair]},
        "mirror": {"current": side_current, "sides": [sides["mirror3"], sides["mirror4"]],
                   "sigma_vth": [vth_sigma(side, vth_coefficient(side, kit)) for side in core.mirror]},
        "amplifier": amplifier,
        "checks": {"vbe_fit_residual_v": residual, "unit_noise_ratio": measured / thermal,
                   "amplifier_offset_v": [float(value) for value in offsets]},
    }
    return parameters


# ----------------------------------------------------------------------------
# Files for the datasheet
# ----------------------------------------------------------------------------

def write_table(path, columns, rows, note):
    lines = [f"# generated by bench/model.py: {note}", " ".join(columns)]
    lines += [" ".join(f"{value:.8g}" for value in row) for row in zip(*rows)]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def figures(folder, header, netlist, vdd, temp_c, corner):
    core = read_core(read_cells(netlist))

    # One transistor run and the block decks side by side, never more than
    # two ngspice processes.
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        try:
            middle_run = pool.submit(run_transistor_code, folder, header, netlist, vdd, lbg_model.MIDDLE_CODE)
            parameters = build_parameters(folder, header, netlist, core, vdd, temp_c, corner)
            noise_run = pool.submit(run_transistor_noise, folder, header, netlist)

            path = folder / "model_parameters.json"
            lbg_model.save_parameters(path, parameters)
            model = lbg_model.load_parameters(path)
            best, best_tc = lbg_model.best_code(model)
            best_run = pool.submit(run_transistor_code, folder, header, netlist, vdd, best) \
                if best != lbg_model.MIDDLE_CODE else middle_run

            trim = lbg_model.best_trim(model)
            population = lbg_model.trim_population(model, lbg_model.draw_offsets(model))
            yield_pct = lbg_model.trim_yield_share(*population)
            middle = middle_run.result()
            best_volts = best_run.result()
            noise_1k, freq, transistor_spectrum = noise_run.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    temps = lbg_model.BOX_TEMPS
    if not np.allclose(trim_bench.TEMPS, temps):
        raise BenchError("the model's box temperatures differ from the trim bench's")
    model_middle = lbg_model.vref(temps, lbg_model.MIDDLE_CODE, model)
    model_best = lbg_model.vref(temps, best, model)
    write_table(folder / "vref_code08.dat", ["temp_c", "transistors_v", "model_v"], [temps, middle, model_middle],
                f"VREF at code 8, corner {corner}")
    if best != lbg_model.MIDDLE_CODE:
        write_table(folder / f"vref_code{best:02d}.dat", ["temp_c", "transistors_v", "model_v"],
                    [temps, best_volts, model_best], f"VREF at the model's best code {best}, corner {corner}")

    model_spectrum = lbg_model.noise_density(freq, model)
    write_table(folder / "noise_spectrum.dat", ["frequency_hz", "transistors_v_rthz", "model_v_rthz"],
                [freq, transistor_spectrum, model_spectrum], f"output noise at code 8, corner {corner}, {temp_c:g} C")

    model_1k = float(lbg_model.noise_density(np.array([KNEE_FREQ]), model)[0])
    at_sweep = float(np.interp(KNEE_FREQ, freq, transistor_spectrum))
    if abs(at_sweep / noise_1k - 1) > 1e-3:
        raise BenchError(f"the spectrum at 1 kHz ({at_sweep:.4g}) differs from the point run ({noise_1k:.4g})")
    signed_db = 20 * math.log10(model_1k / noise_1k)
    nominal = list(temps).index(lbg_model.NOMINAL_TEMP)
    point = lbg_model.operating_point(lbg_model.NOMINAL_TEMP, lbg_model.MIDDLE_CODE, model)

    results = {
        "noise_error_db": abs(signed_db),
        "noise_error_signed_db": signed_db,
        # The model's density integrated over 0.1 to 10 Hz. Its sources are
        # fitted to .noise of the blocks, so this is an estimate from .noise.
        "noise_lf_uvrms": lbg_model.noise_rms(model) * 1e6,
        "trim_yield_pct": yield_pct,
        "model_vref_27c_v": point["vref"],
        "transistor_vref_27c_v": middle[nominal],
        "best_code": best,
        "centre_code": int(round(trim)),
        "best_trim": trim,
        "model_tc_best_ppm": best_tc,
        "transistor_tc_best_ppm": box_tc_ppm(temps, best_volts),
        "model_tc_code8_ppm": box_tc_ppm(temps, model_middle),
        "transistor_tc_code8_ppm": box_tc_ppm(temps, middle),
        "model_sigma_mv": lbg_model.offset_sigma(model) * 1e3,
        "model_noise_1k_nv": model_1k * 1e9,
        "transistor_noise_1k_nv": noise_1k * 1e9,
    }
    for group in ("pair", "mirror", "pnp", "resistors"):
        results[f"noise_{group}_nv"] = float(lbg_model.noise_density(np.array([KNEE_FREQ]), model,
                                                                     group=group)[0]) * 1e9
    results["offset_gain"] = float(lbg_model.loop_gains(temp_c, lbg_model.MIDDLE_CODE, model)["amplifier"])
    cold, hot = lbg_model.systematic_offset(temps[[0, -1]], model)
    results["amplifier_offset_cold_uv"] = float(cold) * 1e6
    results["amplifier_offset_hot_uv"] = float(hot) * 1e6
    return results


def main():
    folder, header, netlist, vdd, temp_c = corner_environment("model")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        results = figures(folder, header, netlist, vdd, temp_c, corner)
    except (OSError, ValueError, RuntimeError, lbg_model.ParameterError) as error:
        results = {}
        failure = f"model at corner {corner}: {error}"
    else:
        failure = None

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    transient = sum(TRANSIENT_POINTS)
    report_transient("model", corner, transient)
    if failure:
        sys.exit(failure)


if __name__ == "__main__":
    main()
