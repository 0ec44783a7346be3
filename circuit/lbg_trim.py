# ----------------------------------------------------------------------------
# lbg_trim.py  trim decoder netlist from the routed flow
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "lbg_trim_decoder" / "base"
OUTPUT = Path(__file__).with_suffix(".spice")
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL_SPICE = CELLS / "spice" / "sky130_fd_sc_hd.spice"
CELL_VERILOG = CELLS / "verilog" / "sky130_fd_sc_hd__blackbox.v"

MODULE = "lbg_trim_decoder"
PORTS = {"trim": ("input", 4), "select_n": ("output", 16)}
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def cell_pins(spice_text):
    """Pin order of every .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", spice_text)
    pins = {}
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def cell_directions(verilog_text):
    """Input and output pins of every cell module."""
    directions = {}
    for match in re.finditer(r"^module\s+(\w+)\s*\((.*?)^endmodule", verilog_text, re.MULTILINE | re.DOTALL):
        body = match.group(2)
        directions[match.group(1)] = {pin: kind for kind, pin in
                                      re.findall(r"^\s*(input|output)\s+(\w+)\s*;", body, re.MULTILINE)}
    return directions


# ----------------------------------------------------------------------------
# Flow netlist
# ----------------------------------------------------------------------------

def statements(verilog_text):
    text = re.sub(r"/\*.*?\*/", " ", verilog_text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("endmodule", ";endmodule;")
    return [" ".join(part.split()) for part in text.split(";") if part.strip()]


def net_name(expression):
    """One bit's name; constants and concatenations are refused."""
    name = expression.strip()
    if name.startswith("\\"):
        name = name[1:].strip()
    if not re.fullmatch(r"[A-Za-z_][\w$.]*(\[\d+\])?", name):
        raise NetlistError(f"connection {expression!r} is not a single net")
    return name


def parse_netlist(verilog_text):
    """Ports and cell instances of the flat flow netlist."""
    module, ports, instances = None, {}, []
    for statement in statements(verilog_text):
        if statement == "endmodule":
            break
        words = statement.split()
        if words[0] == "module":
            module = words[1].split("(")[0]
            continue
        if module is None:
            raise NetlistError(f"statement before the module: {statement!r}")
        if words[0] in ("input", "output", "inout", "wire"):
            match = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*([\w$]+)", statement)
            if not match:
                raise NetlistError(f"unparsed declaration {statement!r}")
            kind, high, low, name = match.groups()
            if kind != "wire":
                width = abs(int(high) - int(low)) + 1 if high is not None else 1
                ports[name] = (kind, width)
            continue
        match = re.fullmatch(r"(\w+)\s+(\\\S+\s|[\w$]+)\s*\((.*)\)", statement)
        if not match:
            raise NetlistError(f"unparsed statement {statement!r}")
        master, name, body = match.group(1), match.group(2).strip().lstrip("\\"), match.group(3)
        connections = {}
        for pin, expression in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
            if pin in connections:
                raise NetlistError(f"{name}: pin {pin} connected twice")
            connections[pin] = net_name(expression) if expression.strip() else None
        if re.sub(r"\.\w+\s*\([^()]*\)|[\s,]", "", body):
            raise NetlistError(f"{name}: unparsed connections {body!r}")
        instances.append((master, name, connections))
    if module != MODULE:
        raise NetlistError(f"the netlist holds module {module}, not {MODULE}")
    return ports, instances


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

def logic_cells(instances, pins, directions):
    """Instances with signal pins, checked against the kit; the rest carry no logic."""
    kept = []
    for master, name, connections in instances:
        if master not in pins:
            raise NetlistError(f"{name}: cell {master} is not in the kit's SPICE")
        signals = [pin for pin in pins[master] if pin not in SUPPLIES]
        if not signals:
            continue
        unknown = set(connections) - set(signals)
        if unknown:
            raise NetlistError(f"{name}: {master} has no pin {', '.join(sorted(unknown))}")
        if set(signals) - set(directions.get(master, {})):
            raise NetlistError(f"{name}: no pin directions for {master}")
        kept.append((master, name, connections))
    return kept


def check(ports, cells, directions):
    """Every select driven once by a cell, every trim bit used, no floating input."""
    if ports != PORTS:
        raise NetlistError(f"ports {ports} differ from {PORTS}")
    drivers = {f"trim[{bit}]": ["port"] for bit in range(PORTS["trim"][1])}
    loads = {}
    for master, name, connections in cells:
        for pin, kind in directions[master].items():
            net = connections.get(pin)
            if kind == "input":
                if net is None:
                    raise NetlistError(f"{name}: input {pin} of {master} is floating")
                loads.setdefault(net, []).append(f"{name}/{pin}")
            elif net is not None:
                drivers.setdefault(net, []).append(f"{name}/{pin}")

    for net, sources in drivers.items():
        if len(sources) > 1:
            raise NetlistError(f"net {net} has {len(sources)} drivers: {', '.join(sources)}")
    for net, sinks in loads.items():
        if net not in drivers:
            raise NetlistError(f"net {net} is undriven, read by {', '.join(sinks)}")
    for bit in range(PORTS["trim"][1]):
        if f"trim[{bit}]" not in loads:
            raise NetlistError(f"input trim[{bit}] drives no cell")
    for bit in range(PORTS["select_n"][1]):
        if drivers.get(f"select_n[{bit}]", ["port"]) == ["port"]:
            raise NetlistError(f"output select_n[{bit}] is undriven")


def nodes(cells):
    """SPICE node of every net: trim[3] becomes trim3, select_n[15] select_n15."""
    names = {}
    for _, _, connections in cells:
        for net in connections.values():
            if net is not None:
                names[net] = re.sub(r"\[(\d+)\]$", r"\1", net).replace(".", "_")
    seen = {}
    for net, node in names.items():
        if node in SUPPLIES.values() or node in seen:
            raise NetlistError(f"net {net} maps onto node {node}, taken by {seen.get(node, 'a supply')}")
        seen[node] = net
    return names


# ----------------------------------------------------------------------------
# SPICE
# ----------------------------------------------------------------------------

def decoder_lines(cells, pins, names):
    lines = []
    width = max(len(name) for _, name, _ in cells) + 2
    column = max(len(node) for node in names.values()) + 1
    for master, name, connections in cells:
        unused = 0
        terminals = []
        for pin in pins[master]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif connections.get(pin) is not None:
                terminals.append(names[connections[pin]])
            else:
                # an unused output, such as the spare side of a tie cell
                unused += 1
                terminals.append(f"{name}_open{unused}")
        lines.append(f"X{name:<{width}}" + "".join(f"{terminal:<{column}}" for terminal in terminals) + " " + master)
    return lines


def switch_lines():
    taps = range(16)
    lines = ["* tap switches",
             "* An off gate sits only vdd - vref above its source, so leakage peaks at fast, hot",
             "* and 1.62 V. L of 0.5 holds it near 0.3 nA a switch there, a sixth of L = 0.35.",
             "* Drains take the inner strips of each four-finger stack to keep the tap junction small."]
    geometry = "w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28"
    for k in taps:
        lines.append(f"Xsw{k:<3}  tap{k:<3} select_n{k:<3} vref vref  sky130_fd_pr__pfet_01v8_lvt {geometry}"
                     "  ; 166 Ohm at ss and -40 C, limit 300")
    return lines


SELECT_WIRE = "10f"


def write(netlist_text, pins, directions):
    ports, instances = parse_netlist(netlist_text)
    cells = logic_cells(instances, pins, directions)
    check(ports, cells, directions)
    names = nodes(cells)

    rule = "* " + "-" * 76
    taps = " ".join(f"tap{k}" for k in range(16))
    lines = [rule, "* lbg_trim.spice  trim decoder and R2a tap switches", rule,
             "* Generated by circuit/lbg_trim.py from the stock OpenROAD flow's netlist of",
             "* lbg_trim_decoder (sky130hd, 6_final.v); edit the RTL or the script, not this file.",
             "",
             f".subckt lbg_trim vdd vss vref {taps} trim3 trim2 trim1 trim0",
             "",
             "* decoder cells as routed, the flow's buffers included",
             "* The flow's netlist leaves out the tap, fill and decap cells, which carry no logic.",
             "* The routes inside the decoder, under 20 fF a net in the flow's extraction, are left",
             "* out because the pins are static and each select drives a switch gate of about 0.3 pF.",
             *decoder_lines(cells, pins, names),
             "",
             "* wire loads",
             "* Estimated routes from the decoder's buffers to the switch gates, about 60 um of met1.",
             *[f"Cwire_select_n{k:<3} select_n{k:<3} vss  {SELECT_WIRE}" for k in range(16)],
             "",
             *switch_lines(),
             "",
             ".ends lbg_trim"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write lbg_trim.spice from the flow's netlist.")
    parser.add_argument("netlist", nargs="?", default=str(FLOW_RESULTS / "6_final.v"))
    parser.add_argument("--output", action="append", help="file to write, repeatable (default circuit/lbg_trim.spice)")
    arguments = parser.parse_args()

    try:
        text = write(Path(arguments.netlist).read_text(), cell_pins(CELL_SPICE.read_text()),
                     cell_directions(CELL_VERILOG.read_text()))
    except (OSError, NetlistError) as error:
        sys.exit(f"lbg_trim: {error}")
    for output in arguments.output or [OUTPUT]:
        Path(output).parent.mkdir(parents=True, exist_ok=True)
        Path(output).write_text(text)


if __name__ == "__main__":
    main()
