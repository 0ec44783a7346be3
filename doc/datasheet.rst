=====================================
lectern-bandgap 1.2 V reference
=====================================

lectern-bandgap is a low-noise bandgap voltage reference of about 1.2 V for
the sensor-interface ADC of an automotive SKY130 chip. It runs from a 1.62
to 1.98 V supply over -40 to 125 C, drives the ADC's 5 pF sampling
capacitor, and is trimmed by a static 4-bit code. It needs no bias, enable
or clock from outside, because it starts itself and biases itself from its
own output.

Every figure of this datasheet is generated from the files of one sign-off
run by ``doc/figures.py`` and ``doc/plots.py`` (``make figures plots``).
The run and its verdicts are named at the head of section 5, and every
table names the configuration that made its figures and whether they come
from the model, the schematic or the extracted layout of the core.

1. Function
===========

The reference is of the op-amp type. The error amplifier's output is VREF
itself, which feeds two res_xhigh_po branches into a 1:8 pair of substrate
pnp transistors (pnp_05v5), and the amplifier holds the two branch nodes
equal, so that

.. code-block:: text

   VREF = VBE1 + (R2b/R1) VT ln(8 R2b/R2a)

The amplifier's offset and flicker noise reach VREF through the loop's gain
of about 9.4. The input pair (pfet_01v8_lvt), its degenerated load mirror,
the pnp array and the ratio resistors therefore form one matched core,
drawn by a script that places every finger so that paired devices see the
same stress form factor alpha (A Python-Based Analog Layout Generation Tool
For Nanometer CMOS Technologies, section IV). The distances SA and SB
behind alpha enter the BSIM4 stress model as described in Mitigating the
Effects of Design for Manufacturability on Design Iteration Cycles in
Advanced Integrated Circuit Design, section 1. The core is simulated with
each finger's drawn SA and SB.

The block diagram shows the five blocks of the top cell
``lectern_bandgap`` and the nets between them.

.. code-block:: text

              +------------+ tap[15:0] +------------+  tail, x  +------------+
   trim[3:0]->|  lbg_trim  |---------->|  lbg_core  |<--------->|  lbg_amp   |--+--> vref
              +------------+           +------------+           +------------+  |
                    ^ vref                   ^ vref                   ^ pbias   |
                    +------------------------+-------+          +-----+------+  |
                                                     +----------|  lbg_bias  |<-+
                                                                +------------+  |
                                                                      ^ pbias   |
                                                                +-----+------+  |
                                                     x clamp <--| lbg_startup|<-+
                                                                +------------+

The start-up pulls pbias and the first-stage output x low while VREF is
low, and lets go once VREF has passed its release point. The trim decoder
closes exactly one of 16 switches on the tap string of R2a.

2. Pins
=======

The pins of ``lectern_bandgap`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - Supply, 1.62 to 1.98 V
   * - vss
     - supply
     - Ground, also the pnp collectors and the substrate
   * - vref
     - output
     - Reference output, about 1.2 V, for a 5 pF load to vss
   * - trim3 .. trim0
     - input, static
     - Trim code, binary with trim3 the most significant bit. Code 8
       (1000) is the untrimmed code.

3. Operating conditions
=======================

The reference is specified and characterised under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Condition
     - Range
     - Note
   * - Supply vdd
     - 1.62 to 1.98 V
     - Ramps from 1 us to 1 ms are characterised
   * - Temperature
     - -40 to 125 C
     - Junction temperature
   * - Load on vref
     - 5 pF to vss
     - The ADC's sampling capacitor, with no DC load
   * - Trim pins
     - static, each at vdd or vss
     - Set before or with the supply and held while the reference is in
       use. The testbenches drive each pin through 1 kOhm.

The sign-off runs judge every figure at the corners of process, supply and
temperature listed below. The rows that the specification measures on the
schematic (TC after trim and trim step, the spread on the schematic,
settling and supply current) and the project's rows of the same
configuration are judged at all five. The rows on the extracted core are
judged at tt, slow_cold and fast_hot. The crossings run of
``doc/crossings.rst`` takes the shortest bench of each block to sf_cold,
fs_hot and six more crossings of the ranges.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - fast_hot
     - ff
     - 1.98 V
     - 125 C
     - low
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - high
   * - fs_hot
     - fs
     - 1.62 V
     - 125 C
     - low

4. Trim
=======

4.1 Procedure
-------------

VREF rises with the trim code by one tap segment of R2a a step, about 3 mV
by design, and code 8 sits in the middle of the range. A part is trimmed
once, at test, to a target VREF. The target is normally the 27 C value of
the code that gives the least temperature coefficient at typical, which is
marked in the code table below.

1. Apply code 8 and a supply within the operating range, and wait for VREF
   to settle (section 5 gives the settling time).
2. Measure VREF at 27 C.
3. Take the code nearest the target, 8 + round((target - VREF) / step),
   with the mean step of section 4.2, and limit it to 0 to 15.
4. Store the code where it drives the trim pins statically, and check VREF
   at that code.

The model's trim yield of section 7 counts the share of parts whose best
code lies inside the range and gives a temperature coefficient within the
specification's limit.

4.2 Code table
--------------

.. include:: figures.rst
   :start-after: .. part: trim
   :end-before: .. end of part: trim

5. Electrical characteristics
=============================

.. include:: figures.rst
   :start-after: .. part: run
   :end-before: .. end of part: run

A figure of a row is given at each corner where the row is judged, with a
line for each temperature or supply ramp at which its bench runs. The
worst figure is the one nearest the limit. A row that was not measured,
or whose bench failed, is shown as such.

5.1 Rows of the specification
-----------------------------

.. include:: figures.rst
   :start-after: .. part: specification
   :end-before: .. end of part: specification

5.2 Rows of the project's own
-----------------------------

.. include:: figures.rst
   :start-after: .. part: own
   :end-before: .. end of part: own

6. Characterised behaviour
==========================

The figures of this section are printed by the benches of the same run and
held to no limit, except where a row of section 5 holds them too.

6.1 Supply rejection from 10 Hz to 1 MHz
----------------------------------------

.. include:: figures.rst
   :start-after: .. part: psrr
   :end-before: .. end of part: psrr

6.2 Supply dip
--------------

A supply that dips below the operating range for a short time pulls VREF
down with it. The dip bench holds vdd at its corner value, takes it to
1.0 V in 1 us, holds it there for 10 us and brings it back in 1 us, through
the same 1 Ohm source as the other benches, with code 8 and the 5 pF load.

.. include:: figures.rst
   :start-after: .. part: dip
   :end-before: .. end of part: dip

6.3 Supply current at each corner
---------------------------------

The specification holds the supply current to 50 uA at tt only. The bias
current is VREF over a res_xhigh_po string, which falls with temperature,
so every mirrored current rises towards fast_hot, where the total is above
50 uA.

.. include:: figures.rst
   :start-after: .. part: current
   :end-before: .. end of part: current

6.4 Operating point and loop
----------------------------

.. include:: figures.rst
   :start-after: .. part: other
   :end-before: .. end of part: other

7. Model
========

A Python model of VREF over temperature, offset spread and noise takes its
parameters from block simulations that its bench makes at each corner of
the same run. It gives the records that are too long for the transistors:
the 0.1 to 10 Hz noise, estimated from the ``.noise`` density, and the
trim yield of 1000 samples with a fixed seed. It is compared with the
transistors on the noise density at 1 kHz at typical, and its VREF and
temperature coefficient are listed beside the transistors' own.

.. include:: figures.rst
   :start-after: .. part: model
   :end-before: .. end of part: model

8. Planted faults
=================

Each planted fault is a patch that the sign-off run applies to a copy of
the project, and the row it names must then fail.

.. include:: figures.rst
   :start-after: .. part: faults
   :end-before: .. end of part: faults

9. Typical characteristics
==========================

The curves below are drawn by ``doc/plots.py`` from the files of the same
run. Each title names its configuration and whether the curve comes from
the schematic, the extracted core or the model.

Figure 1 shows VREF over temperature at five codes at tt, on the
schematic.

.. image:: vref_temperature.png
   :alt: VREF over temperature at codes 0, 4, 8, 12 and 15

Figure 2 shows the output noise density from 0.1 Hz to 100 kHz at tt, from
the model and from the transistors.

.. image:: noise_density.png
   :alt: output noise density, model and transistors

Figure 3 shows the supply rejection over frequency at the three corners,
on the extracted core.

.. image:: psrr.png
   :alt: PSRR over frequency at tt, slow_cold and fast_hot

Figure 4 shows the start-up from a 1 us supply ramp at tt, on the
schematic.

.. image:: startup.png
   :alt: vdd and VREF during start-up

Figure 5 shows VREF through the supply dip of section 6.2 at the three
corners, on the schematic.

.. image:: supply_dip.png
   :alt: vdd and VREF through a 10 us dip to 1.0 V

Figure 6 shows the drawn matched core, rendered by ``layout/render.py``
from the GDS of the same build.

.. image:: layout.png
   :alt: layout of lbg_core
   :width: 100%

10. Simulating the IP
=====================

The IP is delivered as hand-written SPICE for ngspice with the SKY130
kit's devices. A top-level simulation must load the kit's combined library,
the hd standard cells of the trim decoder, and the IP's own model of
res_xhigh_po ahead of both. The files are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 54

   * - File
     - Content
   * - ``lbg/res_xhigh_po.spice``
     - model of the ratio resistors, included first
   * - ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``
     - kit's combined library, with the section of the corner (tt, ss, ff,
       sf or fs)
   * - ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice``
     - standard cells of the trim decoder
   * - ``circuit/lbg_core.spice``, ``lbg_amp.spice``, ``lbg_bias.spice``,
       ``lbg_startup.spice``, ``lbg_trim.spice``, ``lectern_bandgap.spice``
     - the IP's five blocks and its top level

The kit's binned library (``libs.tech/ngspice/sky130.lib.spice``) cannot
be used. With it and without the resistor model, ngspice 45 stops while
reading the netlist on the amplifier's M6 (nfet_01v8_lvt, w 128, l 1, nf 8)
with "could not find a valid modelname". With the resistor model it stops
earlier with "unknown subckt" on the model's p2ps capacitor cell, which
only the combined library defines.

The kit's card writes the body of res_xhigh_po as an expression of its own
voltage, which ngspice runs as a behavioural source. That body has neither
the card's temperature coefficient nor its thermal noise, and its voltage
coefficient gives false operating points far outside the circuit's range.
The IP's model is a subcircuit of the kit's name whose body is a plain
resistor with the card's value, process and mismatch draws, temperature
coefficients and 4kTR, and the card's substrate coefficient. It leaves out
only the voltage coefficient, which moves a ratio unit by 9.2e-5 at
0.3 V across it. ngspice keeps the first definition of a subcircuit, so
the model must be included before the kit's library, and ngspice then warns
that the kit's definition is ignored. The deck below without the model's
include ended at a false operating point at tt, with VREF at 1.6526 V and
the core's node a at -90.4 kV.

The testbenches of the IP run ngspice with the options below, and an
integrator's deck should use the same.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Option
     - Reason
   * - ``.option reltol=1e-4``
     - the tolerance of the sign-off runs whose figures this datasheet
       gives
   * - ``.option rshunt=1e10``
     - keeps the unselected tap segments of the trim string defined
   * - ``set num_threads=1``
     - one thread a run
   * - ``.options sparse`` for ``.noise``
     - KLU gives wrong noise densities
   * - ``optran 1 1 1 0 0 0`` in ``.control``
     - turns off ngspice's own transient operating point, which has no
       least time step inside an ``op`` and can run for minutes after a
       failed Newton step; a failed operating point then fails

The plain deck ``doc/integration_tt.sp`` simulates the IP at tt and 27 C
with code 8, a 1.8 V supply and the 5 pF load, and prints VREF. It uses no
script of the project.

.. include:: integration_tt.sp
   :literal:

Run from the project's root with ``ngspice -b doc/integration_tt.sp``
(ngspice 45, kit under ``/opt/pdk``), it printed ``v(vref) =
1.227684e+00`` from the schematic of every block. The test
``tests/test_integration_deck.py`` runs the same deck and requires VREF
between 1.17 and 1.23 V.
