# ----------------------------------------------------------------------------
# unit_decks.py  res_xhigh_po card, reference and unit decks
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from pathlib import Path

from lbg.resistor import MODEL_FILE, Body, corrected_deck, verify

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
TIMEOUT_S = 300

# ----------------------------------------------------------------------------
# Card figures
# ----------------------------------------------------------------------------

LENGTH_LOSS  = 0.0592
WIDTH_LOSS   = 0.056
NARROW_WIDTH = 0.69
NARROW_LOSS  = 0.0672
HEAD_OHM_UM  = 188.2
HEAD_WIDTH   = 1.41
HEAD_TC1     = -4.3e-4
HEAD_TC2     = -1.3e-5
BODY_TC2     = 2.7e-6
TNOM_C       = 25.0
BODY_SIGMA   = 4.64e-2
HEAD_SIGMA   = 6.3e-2

# voltage coefficient
BP2  = -0.1228
BQ2  = 1.304
BP22 = -0.2874
BP23 = 0.5252

# substrate coefficient
SUB1 = 1.2
SUB2 = 41.26e-3
SUB3 = 8.697e-3
SUB4 = 24.0
SUB5 = 39.86

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# Process corners as sign-off pairs them with the passives
CORNERS = {
    "tt": ("tt", "nom"),
    "ss": ("ss", "high"),
    "ff": ("ff", "low"),
    "sf": ("sf", "high"),
    "fs": ("fs", "low"),
}
SHEET_OHM  = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}
HEAD_SCALE = {"nom": 1.0, "high": 1.125, "low": 0.875}
POLY_CD    = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9, "sf": 0.0, "fs": 0.0}
RESCAP     = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def body_tc1(sheet):
    return -1.47e-3 - 5e-7 * sheet


def widths(width, fet):
    effective = width - WIDTH_LOSS + 2 * POLY_CD[fet]
    return effective, NARROW_LOSS * max(NARROW_WIDTH - width, 0.0)


def head_ohm(width, temp, corner):
    fet, res = CORNERS[corner]
    effective, narrow = widths(width, fet)
    delta = temp - TNOM_C
    nominal = HEAD_OHM_UM / (effective - narrow + HEAD_WIDTH) * HEAD_SCALE[res]
    return nominal * (1 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)


def body_nominal(width, length, corner):
    fet, res = CORNERS[corner]
    effective, narrow = widths(width, fet)
    return SHEET_OHM[res] * (length - LENGTH_LOSS) / (effective - narrow)


def body_factor(temp, corner):
    sheet = SHEET_OHM[CORNERS[corner][1]]
    delta = temp - TNOM_C
    return 1 + body_tc1(sheet) * delta + BODY_TC2 * delta ** 2


def voltage_factor(width, length, volts):
    leff = length - LENGTH_LOSS
    efac = 1 / leff * (1 + BP22 / width + BP23 * min(0.2, leff - 0.5) * math.log(leff / width))
    return 1 - BP2 + BP2 * math.sqrt(1 + (BQ2 * abs(volts) * efac) ** 2)


def substrate_factor(above):
    """The card's factor with r1 the given voltage above the substrate."""
    level = min(-2 * above, SUB4)
    return (SUB1 + SUB2 * math.tanh(SUB3 * (level + SUB5))) / (SUB1 + SUB2 * math.tanh(SUB3 * SUB5))


def card_ohm(width, length, temp, corner, volts=0.0, above=0.0):
    """The card's unit at this voltage across it, with r1 'above' volts over
    the substrate. The body's share of the voltage is found by iteration."""
    heads = 2 * head_ohm(width, temp, corner)
    body = body_nominal(width, length, corner) * body_factor(temp, corner) * substrate_factor(above)
    total = heads + body
    for _ in range(50):
        share = volts * body / total
        total = heads + body * voltage_factor(width, length, share)
    return total


def card_sigma(width, length, corner="tt"):
    """Relative 1-sigma mismatch of a whole unit at 27 C."""
    body = body_nominal(width, length, corner) * BODY_SIGMA / math.sqrt(width * length)
    head = head_ohm(width, 27.0, corner) * HEAD_SIGMA / math.sqrt(width)
    return math.sqrt(body ** 2 + 2 * head ** 2) / card_ohm(width, length, 27.0, corner)


def thermal_density(ohm, temp):
    return math.sqrt(4 * BOLTZMANN * (temp + KELVIN) * ohm)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(corner, mismatch=False, seed=1):
    fet, res = CORNERS[corner]
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    continuous = KIT / "continuous"
    files = [continuous / f"parameters_fet_{fet}.spice", continuous / f"parameters_res_{res}.spice",
             continuous / f"parameters_cap_{res}.spice"]
    files += [continuous / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [KIT / "corners" / f"{fet}.spice", KIT / "corners" / fet / "specialized_cells.spice",
              KIT / "rescap" / f"{RESCAP[res]}.spice", KIT / "rescap" / f"{RESCAP[res]}__lin.spice"]
    for path in files:
        if not path.is_file():
            raise RuntimeError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    lines.append(f".option seed={seed} reltol=1e-4 rshunt=1e10")
    return "\n".join(lines)


def instance(name, first, second, width, length):
    return f"x{name} {first} {second} 0 sky130_fd_pr__res_xhigh_po w={width:g} l={length:g}"


def unit_deck(corner, units, noise_unit, temperatures):
    """Voltage-driven units (name, w, l, r0 volts, r1 volts) and one unit
    driven by 1 uA for .noise, at each temperature."""
    lines = [f"res_xhigh_po units at {corner}", header(corner), ""]
    for name, width, length, first, second in units:
        lines += [f"v{name}a {name}a 0 {first:.6g}", f"v{name}b {name}b 0 {second:.6g}",
                  instance(name, f"{name}a", f"{name}b", width, length)]
    name, width, length = noise_unit
    lines += [f"i{name} 0 {name} dc 1u ac 1", instance(name, name, "0", width, length), ""]
    lines += [".control", "set num_threads=1",
              f"foreach temperature {' '.join(f'{temp:g}' for temp in temperatures)}",
              "  option temp=$temperature",
              "  op",
              "  print all > op_{$temperature}.txt",
              f"  noise v({name}) i{name} lin 1 1k 1k 1",
              "  print frequency onoise_spectrum > noise_{$temperature}.txt",
              "end", ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(count, width, length, seed):
    lines = [f"res_xhigh_po mismatch of {count} units", header("tt", mismatch=True, seed=seed), ""]
    for index in range(count):
        lines += [f"i{index} 0 m{index} 1u", instance(f"m{index}", f"m{index}", "0", width, length)]
    lines += [".control", "set num_threads=1", "option temp=27", "op", "print all > op_27.txt",
              ".endc", ".end", ""]
    return "\n".join(lines)


def bodies_of(text):
    """Top-level units of a unit deck."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[4] == "sky130_fd_pr__res_xhigh_po":
            found.append(Body(words[0], float(words[5][2:]), float(words[6][2:])))
    return found


def reference(text):
    """The deck with the kit's body kept and, beside each body, a plain
    resistor of the card's nominal value with its tc1, tc2 and tnom and a
    noiseless source that takes its nominal current back."""
    bodies = bodies_of(text)
    lines = ["* kit body with its coefficient and noise beside it",
             ".model rcorr_body r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25"]
    sizes = {}
    for body in bodies:
        size = f"rcorr_w{body.width:g}_l{body.length:g}".replace(".", "p")
        if size not in sizes:
            narrow = NARROW_LOSS * max(NARROW_WIDTH - body.width, 0.0)
            sizes[size] = (f"sw_sky130_fd_pr__res_xhigh_po_rs*{body.length - LENGTH_LOSS:.6g}"
                           f"/({body.width - WIDTH_LOSS:.6g}+2*sw_polycd-{narrow:.6g})")
            lines.append(f".param {size} = {{{sizes[size]}}}")
        first, second = f"{body.path}.t1", f"{body.path}.t2"
        lines.append(f"rcorr_{body.path} {first} {second} rcorr_body r={{{size}}}")
        lines.append(f"bcorr_{body.path} {first} {second} i=-v({first},{second})/{{{size}}}")
    head, _, tail = text.partition(".control\n")
    return head + "\n".join(lines) + "\n.control\n" + tail


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / f"{name}.cir").write_text(text)
    program = shutil.which("ngspice")
    if program is None:
        raise RuntimeError("ngspice is not on PATH")
    try:
        result = subprocess.run([program, "-b", f"{name}.cir"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice of {name} did not finish in {TIMEOUT_S} s") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice of {name} exited with {result.returncode}")
    return result.stdout


def run_model(folder, name, text, model=MODEL_FILE):
    """The deck as every run loads it: the model ahead of the kit. With the
    project's own model the run's listing must show one body a unit."""
    deck, bodies = corrected_deck(text, folder, name, model=model)
    ngspice(folder, name, deck)
    if model == MODEL_FILE:
        verify(folder, bodies, name)


def run_reference(folder, name, text):
    ngspice(folder, name, reference(text))


def read_values(path):
    """name = value lines of ngspice's print."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path.name} is missing: the run printed no result")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise ValueError(f"{path.name}: unparsed line {line!r}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{path.name}: {name.strip()} is {value.strip()}")
        values[name.strip().lower()] = number
    if not values:
        raise ValueError(f"{path.name} is empty")
    return values


def unit_results(folder, units, noise_unit, temperatures):
    """{temp: ({unit: ohm}, noise density)}; a unit with nothing across it
    gives its current instead."""
    results = {}
    for temp in temperatures:
        values = read_values(folder / f"op_{temp:g}.txt")
        ohms = {}
        for name, _, _, first, second in units:
            key = f"v{name}b#branch"
            if key not in values:
                raise ValueError(f"op_{temp:g}.txt holds no {key}")
            current = values[key]
            ohms[name] = (first - second) / current if first != second else current
        noise = read_values(folder / f"noise_{temp:g}.txt")
        if noise.get("frequency") != 1000.0 or "onoise_spectrum" not in noise:
            raise ValueError(f"noise_{temp:g}.txt holds no density at 1 kHz")
        results[temp] = (ohms, noise["onoise_spectrum"], values[noise_unit[0]] / 1e-6)
    return results
