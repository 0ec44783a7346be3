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

The amplifier's offset and flicker noise reach VREF through the loop's gain
of about 10, so the input pair (pfet_01v8_lvt, 4000 um2 a side) and its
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

Every figure below comes from `make signoff` of this revision, run by
`.ci/run` in a fresh clone, which builds
the core's GDS and its annotated extraction and then runs the three
configurations in `signoff/`. The rows that the specification measures on
the schematic (TC after trim and trim step, the spread on the schematic,
settling and supply current) run in `lectern_bandgap_schematic`, whose
core is the schematic. Every other row runs in `lectern_bandgap` on the
drawn core as Magic extracts it, with each finger's sa and sb added by
`layout/annotate.py`, and the other four blocks as schematics. The run
ends SIGNOFF PASS for `lbg_core` and `lectern_bandgap_schematic`, and
SIGNOFF OPEN for `lectern_bandgap`, whose open rows (the model, the
decoder logic and its flow, not built yet) stand in `signoff/pending`.

### 3.1 Resistor bodies

ngspice runs the body of res_xhigh_po as a behavioural source, which drops
the card's temperature coefficient (tc1 -2.47e-3/K at the typical sheet
resistance) and its thermal noise. Every simulation of the project
restores both: `lbg/resistor.py` reads the netlist that the run simulates,
schematic or extracted, and places beside each body a plain resistor of
the card's nominal value with the body's coefficients, together with a
noiseless source that takes its nominal current back. The run lists the
bodies that ngspice built and fails when their number differs from the
corrections or a corrected path holds no body.
`tests/test_resistor_correction.py` shows the corrected resistor within
0.1 % of the card at -40, 27 and 125 C and its noise within 0.1 dB of
4kTR, and plants both failures. `tests/test_kit_resistor.py` keeps showing
the bare kit's loss. Every figure of this section is taken with the
correction.

### 3.2 Rows of the specification

The table gives each row, its limit, the worst figure over the corners and
where it occurs, and the netlist it comes from.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output noise at 1 kHz | at most 400 nV/rtHz | 303.6 nV/rtHz | slow_cold, 125 C | extracted core |
| TC after trim, box, -40 to 125 C | at most 50 ppm/C | 6.71 ppm/C | tt | schematic |
| Spread of VREF before trim, 1 sigma, 30 samples | at most 6 mV | 3.88 mV | tt | extracted core |
| Spread on the schematic, 1 sigma, 30 samples | at most 6 mV | 3.88 mV | tt | schematic |
| Spread, stretch | at most 3 mV | 3.88 mV, missed | tt | extracted core |
| PSRR at 1 kHz | at least 45 dB | 53.9 dB | slow_cold | extracted core |
| Phase margin, 5 pF load | at least 55 deg | 77.6 deg | fast_hot | extracted core |
| Settling to 1 %, 1 us and 1 ms ramps | at most 100 us | 7.5 us | slow_cold, 1 us | schematic |
| Restart from the zero state | at most 100 us | 7.9 us | slow_cold | extracted core |
| Supply current | at most 50 uA | 30.5 uA | tt | schematic |
| VREF at code 8, typical | 1.17 to 1.23 V | 1.1920 V | tt | extracted core |
| VREF at code 8, corners | 1.14 to 1.26 V | 1.1920 to 1.1948 V | tt, fast_hot | extracted core |
| Mean trim step at 27 C | 2.5 to 3.5 mV | 2.759 mV | slow_cold | schematic |
| Largest alpha difference of paired devices | at most 2 % | 0 % | geometry | layout script |
| VREF with the placement netlist | 1.17 to 1.23 V | 1.1921 V | tt | placement netlist |
| 0.1 to 10 Hz noise, stretch | at most 20 uVrms | not built | | model |
| Model noise against transistors | at most 1.5 dB | not built | | model |
| Decoder logic and flow rows | | not built | | logic |

### 3.3 Rows of the project's own

The project holds these figures to limits of its own, at every corner
unless the table says otherwise.

| Row | Limit | Worst | Source |
|---|---|---|---|
| Best trim code (trim_centre) | codes 5 to 11 | 7 to 10 | schematic |
| Least of the 15 steps | at least 2.5 mV | 2.561 mV, slow_cold | schematic |
| Largest of the 15 steps | at most 3.5 mV | 3.043 mV, fast_hot | schematic |
| Start-up kick pulses, 1 us and 1 ms ramps | exactly 1 | 1 | schematic |
| Restart kick pulses | exactly 1 | 1 | extracted core |
| Restart, highest node over vdd in the first microsecond | at most 50 mV | 2.5 mV, fast_hot | extracted core |
| Restart, each of 30 mismatch samples (tt) | at most 100 us | 5.05 us | extracted core |
| Settling with 1 mV pair offset, 1 and 10 ms ramps, restart | at most 100 us | 13.9 us, slow_cold | extracted core |
| PTAT drop across R1 on the core alone | 40 to 80 mV | 44.2 to 76.1 mV | extracted core |

The benches also print figures that no row holds, listed below for the
three corners (same run, extracted core unless marked).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Pair drain-source, M1 / M2 (V) | 0.616 / 0.612 | 0.878 / 0.850 | 0.272 / 0.306 |
| Tail drain-source (V) | 0.663 | 0.181 | 1.237 |
| x (V) | 0.526 | 0.589 | 0.437 |
| Unity-gain frequency (kHz) | 185 | 126 | 247 |
| Gain margin (dB) | 19.8 | 25.0 | 12.3 |
| Loop gain at 1 kHz (dB) | 39.1 | 38.6 | 33.5 |
| Worst PSRR from 10 Hz to 1 MHz (dB) | 19.0 | 17.9 | 17.8 |
| Noise at -40 C (nV/rtHz) | 248.2 | 263.2 | 233.8 |
| Noise at 27 C (nV/rtHz) | 264.6 | 279.0 | 250.4 |
| Noise at 125 C (nV/rtHz) | 289.3 | 303.6 | 274.3 |
| Best trim code (schematic) | 8 | 10 | 7 |

The noise bench groups its five largest contributors
by schematic element, each string of units as one. On the schematic core at
tt and 27 C (`signoff sim signoff/lectern_bandgap.toml noise --corner tt
--schematic`, 264.8 nV/rtHz in all) each pair device and R1's string give
113 nV/rtHz, Q1 84 nV/rtHz and one side's mirror degeneration 74 nV/rtHz.
On the extracted core Magic renumbers the devices, so the same list shows
single extracted units and fingers. The placement netlist moves VREF by
0.16 mV against the same core without stress terms, and the extraction by
-0.07 mV against the placement (placement bench at tt).

Figure `doc/vref_temperature.png` shows VREF over temperature at five
codes and `doc/startup.png` the start-up from a 1 us ramp, both at tt on
the schematic from the same run (`make plots`).

### 3.4 The drawn core

`make layout` draws the core in about 1 s. The pnp array is the kit's
W0p68L0p68 cell in an 8 by 8 grid (Q1 in the centre 2 by 2, Q8 around
it, a ring of dummies), the 86 resistor units and the tap row are
interdigitated strips with end dummies, and the pair (40 fingers a side of
w 25, l 4) shares one strip in the order ABBA BAAB with two dummies at each
end. The mirror is four strips, M3 M4 M4 M3. `signoff run
signoff/lbg_core.toml` takes about 10 s: zero errors in the KLayout and
Magic decks, an LVS match of 227 devices and 20 ports, and 2965 fF of
extracted wiring. The whole `.ci/run` of this revision, in a fresh clone with both planted
faults, took about 4 min on 8 cores (3 min 52 s and 4 min 25 s in two runs).

Where the specification's ranges cross beyond the three sign-off corners,
`make crossings` runs each block's shortest bench once. It is not part of
CI. Its results, failures too, are in `doc/crossings.rst`.

## 4. Use

On a fresh machine with the tools of section 5, this sets up the Python
packages and runs the main job, VREF and its start-up at the typical corner:

    make setup main

This runs the project's tests, the command that `.ci/run` calls before the
sign-off run:

    make test

`make signoff` builds the core and runs every configuration, and
`make BENCH CORNER=NAME` runs one bench at one corner (for example
`make noise CORNER=slow_cold`), in the configuration that holds it. The
corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, passives high)
and fast_hot (ff, 1.98 V, 125 C, passives low). `make layout` draws the
core into `build/layout/`, and `make extract` extracts and annotates it.

## 5. Tools

The project needs ngspice 45, Magic and netgen, the sky130A kit under
`$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt` (klayout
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
| bench/ | ngspice benches, their runner with the resistor correction (`run.py`), the command benches, and the crossings run |
| lbg/ | measurements (settling, kick pulses, box TC, trim steps, loop margins, noise contributors) and the resistor correction |
| signoff/ | the three sign-off configurations, the locked limits, and the pending list |
| tests/ | unit tests, the res_xhigh_po kit checks, test inputs and planted faults |
| doc/ | design review, design notes, crossings, the datasheet curves with their script (`make plots`) and the layout picture |
