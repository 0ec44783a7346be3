# ----------------------------------------------------------------------------
# lbg_trim.py  types out the trim decoder netlist
# ----------------------------------------------------------------------------

from pathlib import Path

rule = "* " + "-" * 76
lines = [rule, "* lbg_trim.spice  trim decoder and R2a tap switches", rule,
         "* Typed out by circuit/lbg_trim.py; edit the script, not this file.", ""]
taps = " ".join(f"tap{k}" for k in range(16))
lines += [f".subckt lbg_trim vdd vss vref {taps} trim3 trim2 trim1 trim0", ""]
lines.append("* trim complements, smallest cells because the pins are static")
for b in (3, 2, 1, 0):
    lines.append(f"Xinv{b}   trim{b}   vss vss vdd vdd  trim_n{b}     sky130_fd_sc_hd__inv_1")
lines.append("")
lines.append("* one-hot decode, select low at its own code")
for k in range(16):
    ins = [f"trim{b}" if (k >> b) & 1 else f"trim_n{b}" for b in (3, 2, 1, 0)]
    inputs = " ".join(f"{n:<7}" for n in ins)
    lines.append(f"Xdec{k:<3} {inputs} vss vss vdd vdd  select_n{k:<3} sky130_fd_sc_hd__nand4_1")
lines.append("")
lines.append("* tap switches")
lines.append("* An off gate sits only vdd - vref above its source, so leakage peaks at fast, hot")
lines.append("* and 1.62 V. L of 0.5 holds it near 0.3 nA a switch there, a sixth of L = 0.35.")
lines.append("* Drains take the inner strips of each four-finger stack to keep the tap junction small.")
geom = "w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28"
for k in range(16):
    lines.append(f"Xsw{k:<3}  tap{k:<3} select_n{k:<3} vref vref  sky130_fd_pr__pfet_01v8_lvt {geom}"
                 "  ; 166 Ohm at ss and -40 C, limit 300")
lines += ["", ".ends lbg_trim"]
Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")
