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
ratio resistors. The core is to be drawn by a script that matches the
layout-dependent stress of paired devices; that layout is not built yet.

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

The nets between the blocks are listed below; each carries an estimated
wire load in the top cell.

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

Every figure below comes from the sign-off run of this revision
(`make signoff`, which runs `signoff run signoff/lectern_bandgap.toml`),
simulated on the schematic; no layout is drawn or extracted yet. The run
ends SIGNOFF OPEN: every row that was built is met, and the rest stand in
`signoff/pending`. ngspice runs the res_xhigh_po bodies without their
temperature coefficient and without thermal noise (doc/design_notes.rst,
note 1.1), so the noise, TC and trim figures lack both.

The table gives each row of the specification, its limit and the worst
figure over the corners.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Output noise at 1 kHz | at most 400 nV/rtHz | 253.6 nV/rtHz | slow_cold, 125 C | schematic, no body noise |
| TC after trim, box, -40 to 125 C | at most 50 ppm/C | 21.8 ppm/C | slow_cold | schematic, no body TC |
| Spread of VREF before trim, 1 sigma, 30 samples | at most 6 mV | 4.88 mV | tt | schematic |
| Spread, stretch | at most 3 mV | 4.88 mV, missed | tt | schematic |
| PSRR at 1 kHz | at least 45 dB | 53.4 dB | slow_cold | schematic |
| Phase margin, 5 pF load | at least 55 deg | 78.9 deg | fast_hot | schematic |
| Settling to 1 %, 1 us and 1 ms ramps | at most 100 us | 6.0 us | slow_cold, 1 us | schematic |
| Restart from the zero state | at most 100 us | 6.8 us | slow_cold | schematic |
| Restart, each of 30 mismatch samples (own row) | at most 100 us | 8.3 us | tt, sample 23 | schematic |
| Supply current | at most 50 uA | 31.1 uA | tt | schematic |
| VREF at code 8, typical | 1.17 to 1.23 V | 1.2069 V | tt | schematic |
| VREF at code 8, corners | 1.14 to 1.26 V | 1.2005 to 1.2071 V | fast_hot, slow_cold | schematic |
| Mean trim step at 27 C | 2.5 to 3.5 mV | 2.741 mV | slow_cold | schematic, no body TC |
| Least of the 15 steps (own row) | at least 2.5 mV | 2.545 mV | slow_cold | schematic |
| Largest of the 15 steps (own row) | at most 3.5 mV | 3.028 mV | fast_hot | schematic |
| Settling with 1 mV pair offset (own row) | at most 100 us | 8.7 us | slow_cold | schematic |
| 0.1 to 10 Hz noise, stretch | at most 20 uVrms | not built | | model |
| Model noise against transistors | at most 1.5 dB | not built | | model |
| lde alpha, placement VREF | | not built | | layout |
| Decoder logic and flow rows | | not built | | logic |

The benches also print figures of the project's own, listed below for the
three corners (same run).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Pair drain-source, M1 / M2 (V) | 0.613 / 0.615 | 0.882 / 0.857 | 0.257 / 0.299 |
| Tail drain-source (V) | 0.661 | 0.169 | 1.256 |
| x (V) | 0.525 | 0.594 | 0.424 |
| Unity-gain frequency (kHz) | 187 | 149 | 208 |
| Gain margin (dB) | 22.7 | 29.2 | 13.8 |
| Phase margin (deg) | 88.3 | 92.4 | 78.9 |
| Loop gain at 1 kHz (dB) | 39.0 | 39.1 | 33.2 |
| Best trim code | 13 | 15 | 12 |
| VREF at codes 0, 8, 15, 27 C (V) | 1.1856, 1.2069, 1.2271 | 1.1850, 1.2061, 1.2262 | 1.1865, 1.2081, 1.2285 |
| Mean step at -40 / 125 C (mV) | 2.09 / 3.81 | 2.07 / 3.75 | 2.11 / 3.86 |
| Switch on-resistance at -40 / 125 C (Ohm) | 140 / 186 | 163 / 205 | 125 / 172 |

At tt and 27 C the five largest noise contributors are the pair devices
(112.5 nV/rtHz each), the load mirror (51 and 50 nV/rtHz) and each Q1
device (41 nV/rtHz). Figure `doc/vref_temperature.png` shows VREF over
temperature at four codes, and `doc/startup.png` the start-up from a 1 us
ramp, both at tt from the same run (`make plots`).

Two figures are known to move once the kit's resistor coefficient is
restored in the benches: the best code, which must then lie in codes 3 to
12, and the TC at it.

## 4. Use

On a fresh machine with the tools of section 5, this sets up the Python
packages and runs the main job, VREF and its start-up at the typical corner:

    make setup main

This runs the project's tests, the command that `.ci/run` calls before the
sign-off run:

    make test

`make signoff` runs the whole sign-off, and `make BENCH CORNER=NAME` runs one
bench at one corner (for example `make noise CORNER=slow_cold`). The corners
are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff,
1.98 V, 125 C).

## 5. Tools

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3.11
with the packages of `requirements.txt`, and `signoff`, the sign-off command
of this workplace, which runs the benches at every corner and judges each
figure against the locked limits in `signoff/lectern_bandgap.limits.toml`.
The last line of a sign-off run is its verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which `.ci/run` prints.

## 6. Files

The repository holds the following.

| Path | Content |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the scripts that type out lbg_core and lbg_trim |
| bench/ | ngspice benches, and the Python command benches for the trim search, the loop gain and the offset start-up |
| lbg/ | measurements: settling, box TC, trim steps, loop margins, noise contributors |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| tests/ | unit tests, the res_xhigh_po kit check, test inputs and planted faults |
| doc/ | design review, design notes, and the datasheet curves with their script (`make plots`) |
