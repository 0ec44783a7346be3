# ----------------------------------------------------------------------------
# lbg_core.py  types out the matched core netlist
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from layout import lde  # noqa: E402

SIZES = dict(
    unit_w=5.73, unit_l=10.0,      # 3.55 kOhm unit
    tap_l=2.6,                     # 0.95 kOhm, 2.65 to 3.14 mV a code
    r1_series=14, r1_strings=3,    # R2b / R1 = 7.5
    n_r2b=35, n_r2a_body=19, n_r2a_fine=2,  # R2a 0.62 of R2b at code 8: best code 9, 10, 9
    cff_a=(27, 27), cff_b=(27, 27),
    pnp_cell=5,                    # devices a side of each of the 3 by 3 cells
    pair_w=2000, pair_l=4, pair_nf=80,  # 25 um fingers keep the p-diffusion within 15 um of the n-tap ring (LU.3)
    mir_w=640, mir_l=2, mir_nf=32,  # 1280 um2 at l 2, for a lower gate-source voltage than at l 4
    n_deg=8, deg_strings=3,       # three strings of 8 units a side: 2.7 units' value at nine times the area
)


def res(name, a, b, w, l, note=""):
    line = f"X{name:<7} {a:<7} {b:<7} vss   sky130_fd_pr__res_xhigh_po w={w:g} l={l:g}"
    if note:
        line += f"  ; {note}"
    return line


lines = []
emit = lines.append
emit("* " + "-" * 76)
emit("* lbg_core.spice  matched bandgap core and input pair")
emit("* " + "-" * 76)
emit("* Typed out by circuit/lbg_core.py; edit the script, not this file.")
emit("")
taps = " ".join(f"tap{k}" for k in range(16))
emit(f".subckt lbg_core vss vref tail x {taps}")
emit("")

cell = SIZES["pnp_cell"] ** 2
emit("* Q1 cell")
emit(f"* {cell} devices average the 1.66 % Is mismatch of each W0p68L0p68 device to")
emit(f"* {1.66 / cell ** 0.5:.2f} %. The pnp area loads no loop node.")
for i in range(cell):
    emit(f"XQ1_{i:<4} vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68")
emit("")
emit("* Q8 cells")
for i in range(8 * cell):
    emit(f"XQ8_{i:<4} vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68")
emit("")

unit_w, unit_l = SIZES["unit_w"], SIZES["unit_l"]


def unit_string(name, start, end, count, middle):
    """count units in series from start to end, middle nodes middle_1, middle_2, ..."""
    nodes = [start] + [f"{middle}_{i}" for i in range(1, count)] + [end]
    for i in range(count):
        emit(res(f"{name}_{i}", nodes[i], nodes[i + 1], unit_w, unit_l))


emit("* R1")
emit("* Every ratio resistor is a 3.55 kOhm unit (w 5.73, l 10) drawn as its own instance,")
emit("* so the layout can interdigitate R1, R2a and R2b. R2a is 0.62 of R2b, so Q1 runs at")
emit("* 1.6 times Q8's current and the drop across R1 is VT ln 13. The loop's offset gain")
emit("* falls from 11.5 with equal branches to 9.4, and the pair's and the mirror's share")
emit("* of the spread with it. The two branches draw 11 uA together at tt, as equal ones did.")
emit("* R1 is three strings of 14 units, 2400 um2, for 0.5 mV at vref.")
for string in range(SIZES["r1_strings"]):
    unit_string(f"R1_{string}", "b", "c", SIZES["r1_series"], f"r1_{string}")
emit("")
emit("* R2b")
unit_string("R2B", "vref", "b", SIZES["n_r2b"], "r2b")
emit("")
emit("* R2a body")
emit("* 19 units and two tap segments put the best code at 9, 10 and 9 (tt, slow_cold,")
emit("* fast_hot) and vref at code 8 at 1.227 V at tt. The code of least TC sits near")
emit("* 1.230 V, so a lower best code would take code 8 over the 1.23 V window.")
unit_string("R2A", "a", "r2a_fine", SIZES["n_r2a_body"], "r2a")
fine = ["r2a_fine"] + [f"r2a_fine_{i}" for i in range(1, SIZES["n_r2a_fine"])] + ["r2a_top"]
for i in range(SIZES["n_r2a_fine"]):
    emit(res(f"RF_{i}", fine[i], fine[i + 1], unit_w, SIZES["tap_l"]))
emit("")
emit("* R2a tap string")
emit("* Segments of 0.95 kOhm with their heads give about 2.9 mV a code. The switch on tapK")
emit("* shorts the segments beyond it, so VREF rises with K.")
nodes = ["r2a_top"] + [f"tap{k}" for k in range(15, -1, -1)]
for i in range(16):
    emit(res(f"RT_{i}", nodes[i], nodes[i + 1], unit_w, SIZES["tap_l"]))
emit("")

emit("* feed-forward capacitors")
emit("* Equal on both branches. While VREF rises from zero the pnp carry nanoamps, so")
emit("* each node follows VREF through its capacitor against the pair's gate capacitance;")
emit("* a larger capacitor on node b lifted it over node a, and the loop pulled VREF back")
emit("* into the start-up in some mismatch samples.")
w, l = SIZES["cff_a"]
emit(f"XCFA    a     vref  sky130_fd_pr__cap_mim_m3_1 w={w} l={l}  ; 1.5 pF, flattens the R2a divider")
w, l = SIZES["cff_b"]
emit(f"XCFB    b     vref  sky130_fd_pr__cap_mim_m3_1 w={w} l={l}  ; 1.5 pF, as on node a")
emit("")

placement = lde.core(SIZES)
pair_lines = lde.finger_lines(placement, ("M1", "M2"))
emit("* input pair")
emit("* 5 uA a side and 8000 um2 for 1.6 mV at vref, wells at tail. Every finger is its")
emit("* own instance with the sa, sb and junctions of its place on the strip, as")
emit(f"* layout/lde.py places it ({placement.pair_kept.name} order). BSIM4's own sum")
emit("* over nf would assume equal spacing.")
for line in pair_lines:
    emit(line)
emit("")
emit("* load mirror")
emit("* lvt at l 2 keeps d1 near 0.36 V at fs and 125 C, so M1 keeps 0.2 V, and 1280 um2")
emit("* keeps the flicker low. Strips of one device each, in the order of layout/lde.py,")
emit("* one instance a finger as for the pair.")
for line in lde.finger_lines(placement, ("M3", "M4")):
    emit(line)
emit("")
emit("* mirror degeneration")
emit("* Three strings of eight units a side, 9.5 kOhm, drop 47 mV at 5 uA. Two strings of")
emit("* twelve (21 kOhm, 0.11 V) left M1 only 0.11 V at fs and 125 C. Each side keeps")
emit("* 1380 um2 of resistor, 0.13 % a sigma.")
emit("* One element a string: ngspice runs each body as a behavioural element, and a node")
emit("* between two bodies can settle at 1e15 V, where the card's voltage coefficient turns")
emit("* them negative. LVS merges the layout's series units.")
for side in ("3", "4"):
    for string in range(SIZES["deg_strings"]):
        emit(res(f"RS{side}_{string}", f"s{side}", "vss", unit_w, SIZES["n_deg"] * unit_l))
emit("")
emit(".ends lbg_core")
Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")
