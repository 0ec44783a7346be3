* ----------------------------------------------------------------------------
* lbg_core_wires.spice  estimated wire loads inside the schematic core
* ----------------------------------------------------------------------------

* The drawn core's extraction carries these nets' wiring, so only the
* schematic configuration includes this file. The top's own loads cover the
* routes between the blocks.
Cwire_core_vref   vref        0  50f
Cwire_core_tail   xdut.tail   0  5f
Cwire_core_x      xdut.x      0  3f
Cwire_core_tap0   xdut.tap0   0  20f
Cwire_core_tap1   xdut.tap1   0  20f
Cwire_core_tap2   xdut.tap2   0  20f
Cwire_core_tap3   xdut.tap3   0  20f
Cwire_core_tap4   xdut.tap4   0  20f
Cwire_core_tap5   xdut.tap5   0  20f
Cwire_core_tap6   xdut.tap6   0  20f
Cwire_core_tap7   xdut.tap7   0  20f
Cwire_core_tap8   xdut.tap8   0  20f
Cwire_core_tap9   xdut.tap9   0  20f
Cwire_core_tap10  xdut.tap10  0  20f
Cwire_core_tap11  xdut.tap11  0  20f
Cwire_core_tap12  xdut.tap12  0  20f
Cwire_core_tap13  xdut.tap13  0  20f
Cwire_core_tap14  xdut.tap14  0  20f
Cwire_core_tap15  xdut.tap15  0  20f
