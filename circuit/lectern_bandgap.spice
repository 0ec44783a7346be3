* ----------------------------------------------------------------------------
* lectern_bandgap.spice  bandgap reference top level
* ----------------------------------------------------------------------------

.subckt lectern_bandgap vdd vss vref trim3 trim2 trim1 trim0

* core and amplifier
Xcore    vss vref tail x tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lbg_core
Xamp     vdd vss pbias tail x vref lbg_amp

* bias and start-up
Xbias    vdd vss vref pbias lbg_bias
Xstartup vdd vss vref pbias x lbg_startup

* trim
Xtrim    vdd vss vref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 trim3 trim2 trim1 trim0 lbg_trim

* wire loads
* Estimated loads of the routes between the blocks, which are not drawn.
* The routes inside the core are in its extraction, or for the schematic
* core in lbg_core_wires.spice.
Cwire_vref   vref  vss 50f
Cwire_pbias  pbias vss 20f
Cwire_tail   tail  vss 5f
Cwire_x      x     vss 2f
Cwire_tap0   tap0   vss 10f
Cwire_tap1   tap1   vss 10f
Cwire_tap2   tap2   vss 10f
Cwire_tap3   tap3   vss 10f
Cwire_tap4   tap4   vss 10f
Cwire_tap5   tap5   vss 10f
Cwire_tap6   tap6   vss 10f
Cwire_tap7   tap7   vss 10f
Cwire_tap8   tap8   vss 10f
Cwire_tap9   tap9   vss 10f
Cwire_tap10  tap10  vss 10f
Cwire_tap11  tap11  vss 10f
Cwire_tap12  tap12  vss 10f
Cwire_tap13  tap13  vss 10f
Cwire_tap14  tap14  vss 10f
Cwire_tap15  tap15  vss 10f

.ends lectern_bandgap
