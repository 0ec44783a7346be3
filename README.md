# lectern-bandgap

lectern-bandgap is a low-noise 1.2 V bandgap voltage reference for the
sensor-interface ADC of an automotive SKY130 chip. It runs from a 1.62 to
1.98 V supply over -40 to 125 C, drives the ADC's 5 pF sampling capacitor,
and is trimmed by a static 4-bit code in steps of about 3 mV. Its output
noise is held to 400 nV/rtHz at 1 kHz.

The reference is of the op-amp type. The error amplifier's output is VREF
itself, which feeds two res_xhigh_po branches into a 1:8 pair of substrate
pnp transistors, and the amplifier holds the two branch nodes equal:

    VREF = VBE1 + (R2b/R1) VT ln(8 R2b/R2a)

Q1 and Q8 are 25 and 200 devices, and R2a is 0.62 of R2b at code 8, so Q1
runs at 1.6 times Q8's current and the drop across R1 is VT ln 13. The
amplifier's offset and flicker noise reach VREF through the loop's gain of
about 9.4, so the input pair (pfet_01v8_lvt, 8000 um2 a side) and its
degenerated load mirror sit in the matched core with the pnp array and the
ratio resistors. The core is drawn by a klayout.db script
(`layout/lbg_core.py`) whose stack generator measures every finger's
distances SA and SB to the diffusion edges and keeps the finger orders in
which paired devices have equal stress form factor alpha. The schematic,
the placement netlist and the extracted core all carry those SA and SB.

![Drawn matched core](doc/layout.png)

## 1. Block diagram

The top cell `lectern_bandgap` only wires the five leaf blocks; the supplies
are left out of the drawing.

```
            ┌────────────┐ tap[15:0] ┌────────────┐  tail, x  ┌────────────┐
 trim[3:0]─►│  lbg_trim  ├──────────►│  lbg_core  │◄─────────►│  lbg_amp   ├──┬──► vref
            └─────▲──────┘           └─────▲──────┘           └─────▲──────┘  │  (5 pF)
                  │ vref                   │ vref                   │ pbias   │
                  └────────────────────────┴───────┐          ┌─────┴──────┐  │
                                                   └──────────┤  lbg_bias  │◄─┤
                                                              └─────▲──────┘  │
                                                                    │ pbias   │
                                                              ┌─────┴──────┐  │
                                                   x clamp ◄──┤lbg_startup │◄─┘
                                                              └────────────┘
```

The nets between the blocks are listed below. Each carries an estimated
wire load in the top cell for its route between the blocks, which are not
drawn. Inside the drawn core the extraction carries the wiring, and the
schematic configuration adds the core's own estimate
(`circuit/lbg_core_wires.spice`).

| Net | From | To | Function |
|---|---|---|---|
| vref | lbg_amp (M6, M7) | lbg_core, lbg_bias, lbg_startup, lbg_trim | output and feedback |
| tail | lbg_amp (M5) | lbg_core | input pair's sources and wells |
| x | lbg_core (M4) | lbg_amp (M6, Cc), lbg_startup | first-stage output, held low during start-up |
| pbias | lbg_bias | lbg_amp (M5, M7), lbg_startup | PMOS bias, pulled down during start-up |
| tap0 .. tap15 | lbg_core (R2a string) | lbg_trim (switches) | trim taps, one closed |

## 2. Pins

The pins of `lectern_bandgap` are listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the pnp collectors and the substrate |
| vref | output | 1.2 V reference, for a 5 pF load |
| trim3 .. trim0 | input, static | trim code, 8 (1000) untrimmed; VREF rises with the code |

## 3. Results

The integrator's datasheet is [doc/datasheet.rst](doc/datasheet.rst).

Every figure below comes from `make signoff` of this revision, run by
`.ci/run` in a fresh clone, which builds the core's GDS and its annotated
extraction, takes the trim decoder through the stock OpenROAD flow, and
then runs the three configurations in `signoff/`. The rows that the
specification measures on the schematic (TC after trim and trim step, the
spread on the schematic, settling and supply current) run in
`lectern_bandgap_schematic`, whose core is the schematic. Every other row
runs in `lectern_bandgap` on the drawn core as Magic extracts it, with each
finger's sa and sb added by `layout/annotate.py`, and the other four blocks
as schematics. The verdicts of the run head the tables below, and what is
still unmet stands in `signoff/pending`.

### 3.1 Resistor bodies

Every res_xhigh_po unit runs on the project's simulation model
`lbg/res_xhigh_po.spice`. The kit's card writes the body as an expression
of its own voltage, which ngspice runs as a behavioural source: it loses
the card's temperature coefficient (tc1 -2.47e-3/K at the typical sheet
resistance) and its thermal noise, and its voltage coefficient turns the
resistance negative some tens of volts across a unit, where Newton finds
false operating points (design notes 1.1, 1.2 and 1.6). The model's body is
a plain resistor with the card's value, process and mismatch draws, tc1,
tc2 and 4kTR, and the card's substrate coefficient as a noiseless source
beside it. It drops the voltage coefficient, which moves a w 5.73, l 10
unit by 9.2e-5 at 0.3 V across it (kit test at tt and 27 C).

`lbg/resistor.py` places the model's `.include` right after the title of
every deck that a bench runs, ahead of the kit's models, because ngspice
keeps the first definition of a subcircuit. It reads the netlist that the
run simulates, schematic or extracted, and the run lists what ngspice
built. A run fails when a unit was left on the kit's body, when ngspice
built a unit that the netlist reader did not find, when a unit's path holds
no model body, when the listing is missing, or when the kit's card no
longer holds a figure that the model copies.
`tests/test_resistor_model.py` plants each of these failures.
`tests/test_kit_resistor.py` holds the model against the kit's body with a
temperature and noise correction beside it and against the card's
equations: within 2e-4 up to 0.3 V across and with the ends 0 to 1.3 V
above the substrate, within 0.1 % at -40, 27 and 125 C at all five process
corners, mismatch sigma within 5 % over 2000 units, and 4kTR within 0.1 dB.
A wrong tc1 and a dropped substrate term, applied as patches to a copy of
the model, must fail it. The same test keeps showing the bare kit's loss.
Design note 1.6 gives the largest difference that the test found at each
bound.

### 3.2 Rows of the specification

The table gives each row, its limit, the worst figure over the corners and
where it occurs, and the netlist it comes from.

<!-- figures: specification, written by doc/figures.py -->
doc/figures.py wrote these figures from the sign-off run in build/signoff, whose reports give the verdicts lectern_bandgap PASS, lectern_bandgap_schematic PASS and lbg_core PASS.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output noise density at 1 kHz, 5 pF load (noise_1k) | at most 400 nV/rtHz | 289.2 nV/rtHz | slow_cold, 125 C | extracted core, lectern_bandgap |
| 1-sigma spread of Vref before trim, mismatch at typical (vref_sigma) | at most 6 mV | 2.142 mV | tt, sigma of 30 samples | extracted core, lectern_bandgap |
| PSRR at 1 kHz (psrr_1k) | at least 45 dB | 62.18 dB | fast_hot | extracted core, lectern_bandgap |
| Error loop phase margin with the 5 pF load (phase_margin) | at least 55 deg | 89.58 deg | fast_hot | extracted core, lectern_bandgap |
| 0.1 to 10 Hz output noise, model estimate from .noise (noise_lf) | at most 20 uVrms | 6.859 uVrms, met (stretch) | fast_hot | model, lectern_bandgap |
| 1-sigma spread of Vref before trim, stretch (vref_sigma_stretch) | at most 3 mV | 2.142 mV, met (stretch) | tt, sigma of 30 samples | extracted core, lectern_bandgap |
| Vref at the middle trim code, typical (vref_typical) | 1.17 to 1.23 V | 1.2277 V | tt | extracted core, lectern_bandgap |
| Vref at the middle trim code (vref_corners) | 1.14 to 1.26 V | 1.2277 V | tt | extracted core, lectern_bandgap |
| Start-up from the zero-current state with the supply already up (restart) | at most 100 us | 12.63 us | slow_cold | extracted core, lectern_bandgap |
| Largest alpha difference between paired devices of the drawn core (lde_alpha) | at most 2 % | 0 % | tt | layout script, lectern_bandgap |
| Vref with the placement netlist, SA and SB annotated, before routing (placement_vref) | 1.17 to 1.23 V | 1.2277 V | tt | placement netlist, lectern_bandgap |
| Model against transistors, noise density at 1 kHz (model_noise) | at most 1.5 dB | 0.1975 dB | tt | model, lectern_bandgap |
| Trim yield, 1000 model samples (trim_yield) | no limit | 100 %, printed, no limit (stretch) | every corner | model, lectern_bandgap |
| Self-checking bench of the trim decoder (logic_failures) | at most 0 | 0 | tt | logic bench, lectern_bandgap |
| Unknown outputs after power-up in the reset test (logic_unknown) | at most 0 | 0 | tt | logic bench, lectern_bandgap |
| Routing violations of the decoder's stock flow (flow_violations) | at most 0 | 0 | tt | flow, lectern_bandgap |
| Worst setup slack, slow and fast Liberty, 5 % derate (flow_setup_slack) | at least 0 ns | 0.7332 ns | tt | flow, lectern_bandgap |
| Worst hold slack, slow and fast Liberty, 5 % derate (flow_hold_slack) | at least 0 ns | 6.565 ns | tt | flow, lectern_bandgap |
| Temperature coefficient after trim, box method, -40 to 125 C (tc_trimmed) | at most 50 ppm/C | 24.2 ppm/C | sf_cold | schematic, lectern_bandgap_schematic |
| 1-sigma spread of Vref before trim, schematic core, mismatch at typical (vref_sigma_schematic) | at most 6 mV | 2.46 mV | tt, sigma of 30 samples | schematic, lectern_bandgap_schematic |
| Settling to 1 % after the supply reaches its final value, 1 us and 1 ms ramps (settle) | at most 100 us | 14.63 us | sf_cold, 1 us ramp | schematic, lectern_bandgap_schematic |
| Supply current (supply_current) | at most 50 uA | 32.5 uA | tt | schematic, lectern_bandgap_schematic |
| Mean trim step over the 16 codes (trim_step) | 2.5 to 3.5 mV | 2.875 mV | slow_cold | schematic, lectern_bandgap_schematic |
<!-- end of figures -->

### 3.3 Rows of the project's own

The project holds these figures to limits of its own, at every corner
unless the table says otherwise.

<!-- figures: own, written by doc/figures.py -->
| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Settling with 1 mV of pair offset of either sign, 1 ms and 10 ms ramps and restart from 0.3 V with M6 on (settle_offset) | at most 100 us | 13.1 us | slow_cold | extracted core, lectern_bandgap |
| Start-up from the zero-current state, every one of 30 mismatch samples (restart_mismatch) | at most 100 us | 9.333 us | tt, sample 5 | extracted core, lectern_bandgap |
| Highest node over vdd in the first microsecond of the restart, a check of its initial state (restart_node_peak) | at most 50 mV | 2.058 mV | fast_hot | extracted core, lectern_bandgap |
| Start-up kick pulses in the restart from the zero-current state: exactly one (restart_kick_once) | exactly 1 | 1 | tt | extracted core, lectern_bandgap |
| Best trim code, so mismatch of 3 sigma (about five codes) stays within the range (trim_centre) | 5 to 11 | 7 | fast_hot | schematic, lectern_bandgap_schematic |
| Silicon centre code from the model, on the schematic (model_centre_code) | 5 to 11 | 6 | fast_hot | model, lectern_bandgap_schematic |
| Smallest of the 15 successive trim steps, VREF rising with the code (trim_step_least) | at least 2.5 mV | 2.649 mV | slow_cold | schematic, lectern_bandgap_schematic |
| Largest of the 15 successive trim steps (trim_step_most) | at most 3.5 mV | 3.15 mV | fast_hot | schematic, lectern_bandgap_schematic |
| Start-up kick pulses after a 1 us and a 1 ms supply ramp: exactly one (startup_kick_once) | exactly 1 | 1 | tt, 1 us ramp | schematic, lectern_bandgap_schematic |
| 1-sigma spread of Vref before trim, schematic core, stretch (vref_sigma_stretch_schematic) | at most 3 mV | 2.46 mV, met (stretch) | tt, sigma of 30 samples | schematic, lectern_bandgap_schematic |
| Settling to 1 % after a 10 us supply dip to 1.0 V (dip_settle) | at most 100 us | 7.04 us | sf_cold | schematic, lectern_bandgap_schematic |
| Least drain-source voltage of M1 and M2 over -40 to 125 C, code 8 (pair_headroom) | at least 0.2 V | 0.22606 V | fs_hot | schematic, lectern_bandgap_schematic |
| Least drain-source voltage of the tail M5 over -40 to 125 C, code 8 (tail_headroom) | at least 0.15 V | 0.18881 V | sf_cold | schematic, lectern_bandgap_schematic |
| PTAT drop across R1 on the core alone, vref held at 1.2274 V, code 8 (core_dvbe) | 45 to 96 mV | 91.64 mV | fast_hot | extracted core alone, lbg_core |
| Extracted capacitance of the loop inputs a and b, difference over their mean (core_ab_match) | at most 5 % | 2.279 % | tt | extracted core alone, lbg_core |
| Area of the drawn core's box (core_area) | at most 60000 um2 | 56447 um2 | the bounding box of lbg_core | drawn layout, lbg_core |
<!-- end of figures -->

The benches also print figures that no row holds, listed below at each
corner where their configuration runs (same run).

<!-- figures: other, written by doc/figures.py -->
| Figure | tt | slow_cold | fast_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|
| Pair drain-source, M1 (node B) (V) | 0.6669 | 0.9226 | 0.3277 | not run | not run | extracted core, lectern_bandgap |
| Pair drain-source, M2 (node A) (V) | 0.6536 | 0.9042 | 0.3245 | not run | not run | extracted core, lectern_bandgap |
| Tail drain-source (V) | 0.738 | 0.2423 | 1.336 | not run | not run | extracted core, lectern_bandgap |
| First-stage output x (V) | 0.4084 | 0.4735 | 0.3193 | not run | not run | extracted core, lectern_bandgap |
| Unity-gain frequency (kHz) | 117 | 77.6 | 160.2 | not run | not run | extracted core, lectern_bandgap |
| Gain margin (dB) | 17.63 | 19.23 | 13.3 | not run | not run | extracted core, lectern_bandgap |
| Loop gain at 1 kHz (dB) | 36.12 | 35.09 | 32.05 | not run | not run | extracted core, lectern_bandgap |
| Worst PSRR from 10 Hz to 1 MHz (dB) | 19.04 | 16.99 | 18.75 | not run | not run | extracted core, lectern_bandgap |
| Supply current, settled (uA) | 32.5 | 21.33 | 51.67 | 22.65 | 47.23 | schematic, lectern_bandgap_schematic |
| Lowest VREF in a dip to 1.0 V (V) | 0.9697 | 0.9421 | 0.9497 | 0.8666 | 0.9389 | schematic, lectern_bandgap_schematic |
| Closed trim switch at -40 C, code 8 (Ohm) | 136 | 157.1 | 121.6 | 170.5 | 118.5 | schematic, lectern_bandgap_schematic |
| Closed trim switch at 125 C, code 8 (Ohm) | 180.1 | 197.1 | 167.2 | 203.4 | 165.9 | schematic, lectern_bandgap_schematic |
<!-- end of figures -->

The noise bench groups its five largest contributors by schematic element,
each string of units as one. On the extracted core the devices are grouped
by kind and terminal nets and named after the schematic's elements. The
table gives them at tt and 27 C (252.1 nV/rtHz in all) and at slow_cold and
125 C (289.2 nV/rtHz, the worst), from the noise bench of this run on the
extracted core.

| Element | tt, 27 C (nV/rtHz) | Share | slow_cold, 125 C (nV/rtHz) | Share |
|---|---|---|---|---|
| R1, three strings | 129.0 | 26.2 % | 141.0 | 23.8 % |
| M1 | 90.4 | 12.9 % | 107.1 | 13.7 % |
| M2 | 90.3 | 12.8 % | 107.1 | 13.7 % |
| RS4, M4's degeneration | 75.7 | 9.0 % | 84.5 | 8.5 % |
| RS3, M3's degeneration | 74.0 | 8.6 % | 82.6 | 8.2 % |

The mirror's degeneration is a third of its former value since the pair's
headroom was restored at fs (design note 2.10), so its thermal noise
reaches VREF with more gain than before, when R2b was the fourth largest.

The placement netlist moves VREF by 0.23 mV against the same core without
stress terms, and the extraction by -0.06 mV against the placement
(placement bench at tt, same run).

The datasheet's curves (VREF over temperature at five codes, the noise
density of the model and of the transistors, PSRR over frequency, the
start-up, the supply dip and the layout) are drawn by `make plots` from
the files of the same run.

### 3.4 The drawn core

`make layout` draws the core in about 2 s, in a box of 184.3 by 306.3 um
(56,447 um2). The resistor array is at the bottom, the pnp array and the
mirror with the two feed-forward MIMs above it, and the pair at the top,
with the buses between them.

| Block | Content | Order |
|---|---|---|
| Resistor array | 144 units of w 5.73, l 10 in 6 rows of 25, R1, R2a, R2b and the mirror's degeneration interdigitated, and the tap row; a p-tap ring around it | R1, RS3 and RS4 on one centroid; R2a and R2b 0.42 and 0.23 um off it in y |
| pnp array | the kit's W0p68L0p68 cell, 3 by 3 cells of 5 by 5 devices (Q1 in the centre cell), in a ring of dummies, 17 by 17 cells | common centroid |
| Pair | 80 fingers a side of w 25, l 4, in four rows, one dummy at each end, n-wells on tail inside a p-tap ring | ABBABAABBABAABBABAAB in units of two fingers, rows 1 and 2 mirrored |
| Mirror | 32 fingers a device of w 20, l 2, eight strips of eight fingers in two rows, each strip in a p-tap ring | ABBA over BAAB |
| MIMs | cap_mim_m3_1, vref on the shared bottom plate, a and b on the top plates | a and b drawn as mirror images |

The lde bench prints alpha and the first and second moments along both
axes of M1 against M2 and M3 against M4: every difference is zero.
`signoff run signoff/lbg_core.toml` takes about 30 s: zero errors in the
KLayout and Magic decks, an LVS match of 571 devices and 20 ports, and
5690 fF of extracted wiring, with 2.3 % between the loop inputs a and b.

Where the specification's ranges cross beyond the sign-off corners,
`make crossings` runs each block's shortest bench once at eight crossings,
sf_cold and fs_hot among them, so the loop, PSRR and noise benches of the
extracted core meet fs hot too. It is not part of CI. Its results, failures
too, are in `doc/crossings.rst`. Its last run, on this revision's circuit,
ran every bench to its figures with no operating point from the transient
fallback and met every row except supply_current at ff, 1.62 V and 125 C
(50.13 uA), a row that the specification holds at tt alone.

The whole `.ci/run`, in a fresh clone with the five planted faults and an
empty HOME, took 19 min 29 s on 8 cores, with figures identical to those of
`make signoff` above. Every configuration ended SIGNOFF PASS, with the
schematic configuration at its five corners.

### 3.5 Model

`model/lbg_model.py` computes VREF over temperature and code from the loop
equation, the spread before trim as the root-sum-square of the pair,
mirror, pnp and resistor terms through their gains, and the output noise as
the sum of each source's density through its gain. The bench `model`
(`bench/model.py`) takes every parameter from block simulations at the same
corner: the Q1 and Q8 cells' VBE over temperature along each branch's own current,
a ratio unit and a tap segment over temperature, the closed trim switch, the
pair's and mirror's noise and gm at the tail current that lbg_bias gives,
and the amplifier's systematic offset over temperature. Unit and device
counts are read from the netlist simulated, so the extracted core and any
slip in a circuit file reach the model. The bench also runs the whole
reference at the same corner for the transistors' noise and VREF, and
prints both side by side. The 0.1 to 10 Hz noise is an estimate from the
model's `.noise`-derived density.

### 3.6 Trim logic

The decoder `lbg_trim_decoder` (`rtl/lbg_trim_decoder.sv`) turns trim[3:0]
into 16 active-low selects. `tb/lbg_trim_decoder_tb.sv` tries every code
against a model of its own and starts each code from unknown inputs, and
the bench `logic` runs it in Icarus. `flow/run.py` takes the decoder
through the stock OpenROAD flow for sky130hd with a virtual clock, slow
and fast Liberty and a 5 % derate, and times the routed netlist with
OpenSTA one corner at a time (bench `flow`). `circuit/lbg_trim.py` writes
lbg_trim's decoder from the routed netlist (`make trim_netlist`), and the
sign-off run compares the committed file with the one just built.

## 4. Use

On a fresh machine with the tools of section 5, this sets up the Python
packages and runs the main job, VREF and its start-up at the typical corner:

    make setup main

This runs the project's tests, the command that `.ci/run` calls before the
sign-off run:

    make test

`make signoff` builds the core and the decoder and runs every configuration, and
`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make noise CORNER=slow_cold`), in the configuration that holds it. The
corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high)
and fast_hot (ff, 1.98 V, 125 C, passives low), and the schematic
configuration adds sf_cold (sf, 1.62 V, -40 C, passives high) and fs_hot
(fs, 1.62 V, 125 C, passives low). `make layout` draws the
core into `build/layout/`, and `make extract` extracts and annotates it.

## 5. Tools

The project needs ngspice 45, Magic and netgen, Icarus Verilog, Yosys,
OpenROAD with OpenSTA and OpenROAD-flow-scripts under `$FLOW_HOME`, the
sky130A kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (klayout
among them), and `signoff`, the sign-off command of this workplace, which
runs DRC, LVS and extraction of the drawn core and the benches at every
corner, and judges each figure against the locked limits in
`signoff/*.limits.toml`.
The last line of a sign-off run is its verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `.ci/run` prints.

## 6. Files

The repository holds the following.

| Path | Content |
|---|---|
| circuit/ | one SPICE subcircuit a block, the scripts that type out lbg_core and lbg_trim, and the schematic core's estimated wire loads |
| layout/ | the core's klayout.db script, its stack generator and finger orders (`lde.py`), the annotation of the extraction, and the layout picture's script |
| bench/ | ngspice benches, their runner (`run.py`), the operating-point search, the command benches, and the crossings run |
| lbg/ | measurements (settling, kick pulses, box TC, trim steps, loop margins, noise contributors), the res_xhigh_po simulation model and its placement in every run |
| signoff/ | the three sign-off configurations, the locked limits, and the pending list |
| model/ | the Python model of VREF, spread, noise and trim yield |
| rtl/, tb/ | the trim decoder in SystemVerilog and its Icarus testbench |
| flow/ | the stock OpenROAD flow's configuration, constraints, script and timing step |
| tests/ | unit tests, the res_xhigh_po kit checks, test inputs and planted faults |
| doc/ | datasheet with its generated figures (`make figures plots`), design review, design notes, crossings, curves and the layout picture |
