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

The top cell `lectern_bandgap` only wires the five leaf blocks.

```
      vdd ──────────┬───────────────────┬───────────────────┬──────────────┐
                    │                   │                   │              │
             ┌──────┴──────┐     ┌──────┴──────┐     ┌──────┴──────┐ ┌─────┴──────┐
 trim[3:0] ─►│  lbg_trim   │     │   lbg_amp   │◄────┤  lbg_bias   │ │lbg_startup │
             │ decoder and │     │ M5 tail, M6,│pbias│ RB, mirror, │ │ sense, kick│
             │ 16 switches │     │ M7, Cc, Rz  │◄──┬─┤ pbias diode │ │ pbias and x│
             └──────┬──────┘     └─┬────┬───┬──┘   │ └──────┬──────┘ └──┬───┬─────┘
               tap[15:0]       tail│   x│   │vref  └────────┼───────────┘   │
                    │              │    │◄──┼───────────────┼───────────────┘
             ┌──────┴──────────────┴────┴┐  │               │
             │         lbg_core          │  │               │
             │ Q1 and Q8 (4 and 32 pnp), │◄─┴───────────────┴──────► vref (5 pF)
             │ R1, R2a with tap string,  │
             │ R2b, lvt pair, mirror     │
             └───────────────────────────┘
      vss ────────────────────────────────────────────────────────────────────
```

## 2. Pins

The pins of `lectern_bandgap` are listed below.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground, also the pnp collectors and the substrate |
| vref | output | 1.2 V reference, for a 5 pF load |
| trim3 .. trim0 | input, static | trim code, 8 (1000) untrimmed; VREF rises with the code |

## 3. Results

RESULTS_TABLE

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
| doc/ | design review and design notes |
