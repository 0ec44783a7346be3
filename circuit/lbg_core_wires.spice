* ----------------------------------------------------------------------------
* lbg_core_wires.spice  estimated wire loads inside the schematic core
* ----------------------------------------------------------------------------

* The drawn core's extraction carries these nets' wiring, so only the
* schematic configuration includes this file. The top's own loads cover the
* routes between the blocks. Values are the drawn core's extracted
* capacitance between its named nets, rounded, with the pair's n-well on
* tail to the substrate, which the MOS cards leave out.

* core nets
Cwire_core_tail_vss   xdut.tail     0             2175f
Cwire_core_a_tail     xdut.xcore.a  xdut.tail     334f
Cwire_core_b_tail     xdut.xcore.b  xdut.tail     334f
Cwire_core_b_d1       xdut.xcore.b  xdut.xcore.d1 219f
Cwire_core_a_x        xdut.xcore.a  xdut.x        212f
Cwire_core_c_vss      xdut.xcore.c  0             196f
Cwire_core_tail_x     xdut.tail     xdut.x        105f
Cwire_core_d1_tail    xdut.xcore.d1 xdut.tail     97f
Cwire_core_d1_x       xdut.xcore.d1 xdut.x        93f
Cwire_core_d1_s3      xdut.xcore.d1 xdut.xcore.s3 84f
Cwire_core_a_vref     xdut.xcore.a  vref          71f
Cwire_core_d1_vss     xdut.xcore.d1 0             69f
Cwire_core_d1_s4      xdut.xcore.d1 xdut.xcore.s4 69f
Cwire_core_b_vref     xdut.xcore.b  vref          64f
Cwire_core_s3_vss     xdut.xcore.s3 0             48f
Cwire_core_a_b        xdut.xcore.a  xdut.xcore.b  48f
Cwire_core_b_x        xdut.xcore.b  xdut.x        46f
Cwire_core_a_vss      xdut.xcore.a  0             44f
Cwire_core_s3_s4      xdut.xcore.s3 xdut.xcore.s4 44f
Cwire_core_a_d1       xdut.xcore.a  xdut.xcore.d1 42f
Cwire_core_s4_vss     xdut.xcore.s4 0             40f
Cwire_core_vref_vss   vref          0             37f
Cwire_core_b_vss      xdut.xcore.b  0             37f

* taps
Cwire_core_tap0       xdut.tap0     0             4f
Cwire_core_tap1       xdut.tap1     0             4f
Cwire_core_tap2       xdut.tap2     0             4f
Cwire_core_tap3       xdut.tap3     0             4f
Cwire_core_tap4       xdut.tap4     0             4f
Cwire_core_tap5       xdut.tap5     0             4f
Cwire_core_tap6       xdut.tap6     0             4f
Cwire_core_tap7       xdut.tap7     0             4f
Cwire_core_tap8       xdut.tap8     0             4f
Cwire_core_tap9       xdut.tap9     0             4f
Cwire_core_tap10      xdut.tap10    0             4f
Cwire_core_tap11      xdut.tap11    0             4f
Cwire_core_tap12      xdut.tap12    0             4f
Cwire_core_tap13      xdut.tap13    0             4f
Cwire_core_tap14      xdut.tap14    0             4f
Cwire_core_tap15      xdut.tap15    0             4f
