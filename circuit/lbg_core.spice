* ----------------------------------------------------------------------------
* lbg_core.spice  matched bandgap core and input pair
* ----------------------------------------------------------------------------
* Typed out by circuit/lbg_core.py; edit the script, not this file.

.subckt lbg_core vss vref tail x tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15

* Q1 cell
* 25 devices average the 1.66 % Is mismatch of each W0p68L0p68 device to
* 0.33 %. The pnp area loads no loop node.
XQ1_0    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_1    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_2    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_3    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_4    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_5    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_6    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_7    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_8    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_9    vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_10   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_11   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_12   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_13   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_14   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_15   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_16   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_17   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_18   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_19   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_20   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_21   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_22   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_23   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1_24   vss   vss   a     sky130_fd_pr__pnp_05v5_W0p68L0p68

* Q8 cells
XQ8_0    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_1    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_2    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_3    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_4    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_5    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_6    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_7    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_8    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_9    vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_10   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_11   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_12   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_13   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_14   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_15   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_16   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_17   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_18   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_19   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_20   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_21   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_22   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_23   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_24   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_25   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_26   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_27   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_28   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_29   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_30   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_31   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_32   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_33   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_34   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_35   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_36   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_37   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_38   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_39   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_40   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_41   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_42   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_43   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_44   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_45   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_46   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_47   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_48   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_49   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_50   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_51   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_52   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_53   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_54   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_55   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_56   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_57   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_58   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_59   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_60   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_61   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_62   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_63   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_64   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_65   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_66   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_67   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_68   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_69   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_70   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_71   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_72   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_73   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_74   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_75   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_76   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_77   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_78   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_79   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_80   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_81   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_82   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_83   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_84   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_85   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_86   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_87   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_88   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_89   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_90   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_91   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_92   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_93   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_94   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_95   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_96   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_97   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_98   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_99   vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_100  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_101  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_102  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_103  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_104  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_105  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_106  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_107  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_108  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_109  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_110  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_111  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_112  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_113  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_114  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_115  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_116  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_117  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_118  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_119  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_120  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_121  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_122  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_123  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_124  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_125  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_126  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_127  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_128  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_129  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_130  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_131  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_132  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_133  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_134  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_135  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_136  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_137  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_138  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_139  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_140  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_141  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_142  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_143  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_144  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_145  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_146  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_147  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_148  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_149  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_150  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_151  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_152  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_153  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_154  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_155  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_156  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_157  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_158  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_159  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_160  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_161  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_162  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_163  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_164  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_165  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_166  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_167  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_168  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_169  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_170  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_171  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_172  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_173  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_174  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_175  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_176  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_177  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_178  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_179  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_180  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_181  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_182  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_183  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_184  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_185  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_186  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_187  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_188  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_189  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_190  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_191  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_192  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_193  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_194  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_195  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_196  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_197  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_198  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8_199  vss   vss   c     sky130_fd_pr__pnp_05v5_W0p68L0p68

* R1
* Every ratio resistor is a 3.55 kOhm unit (w 5.73, l 10) drawn as its own instance,
* so the layout can interdigitate R1, R2a and R2b. R2a is 0.62 of R2b, so Q1 runs at
* 1.6 times Q8's current and the drop across R1 is VT ln 13. The loop's offset gain
* falls from 11.5 with equal branches to 9.4, and the pair's and the mirror's share
* of the spread with it. The two branches draw 11 uA together at tt, as equal ones did.
* R1 is three strings of 14 units, 2400 um2, for 0.5 mV at vref.
XR1_0_0  b       r1_0_1  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_1  r1_0_1  r1_0_2  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_2  r1_0_2  r1_0_3  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_3  r1_0_3  r1_0_4  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_4  r1_0_4  r1_0_5  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_5  r1_0_5  r1_0_6  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_6  r1_0_6  r1_0_7  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_7  r1_0_7  r1_0_8  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_8  r1_0_8  r1_0_9  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_9  r1_0_9  r1_0_10 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_10 r1_0_10 r1_0_11 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_11 r1_0_11 r1_0_12 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_12 r1_0_12 r1_0_13 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_0_13 r1_0_13 c       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_0  b       r1_1_1  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_1  r1_1_1  r1_1_2  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_2  r1_1_2  r1_1_3  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_3  r1_1_3  r1_1_4  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_4  r1_1_4  r1_1_5  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_5  r1_1_5  r1_1_6  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_6  r1_1_6  r1_1_7  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_7  r1_1_7  r1_1_8  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_8  r1_1_8  r1_1_9  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_9  r1_1_9  r1_1_10 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_10 r1_1_10 r1_1_11 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_11 r1_1_11 r1_1_12 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_12 r1_1_12 r1_1_13 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_1_13 r1_1_13 c       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_0  b       r1_2_1  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_1  r1_2_1  r1_2_2  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_2  r1_2_2  r1_2_3  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_3  r1_2_3  r1_2_4  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_4  r1_2_4  r1_2_5  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_5  r1_2_5  r1_2_6  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_6  r1_2_6  r1_2_7  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_7  r1_2_7  r1_2_8  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_8  r1_2_8  r1_2_9  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_9  r1_2_9  r1_2_10 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_10 r1_2_10 r1_2_11 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_11 r1_2_11 r1_2_12 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_12 r1_2_12 r1_2_13 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR1_2_13 r1_2_13 c       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10

* R2b
XR2B_0   vref    r2b_1   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_1   r2b_1   r2b_2   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_2   r2b_2   r2b_3   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_3   r2b_3   r2b_4   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_4   r2b_4   r2b_5   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_5   r2b_5   r2b_6   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_6   r2b_6   r2b_7   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_7   r2b_7   r2b_8   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_8   r2b_8   r2b_9   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_9   r2b_9   r2b_10  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_10  r2b_10  r2b_11  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_11  r2b_11  r2b_12  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_12  r2b_12  r2b_13  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_13  r2b_13  r2b_14  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_14  r2b_14  r2b_15  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_15  r2b_15  r2b_16  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_16  r2b_16  r2b_17  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_17  r2b_17  r2b_18  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_18  r2b_18  r2b_19  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_19  r2b_19  r2b_20  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_20  r2b_20  r2b_21  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_21  r2b_21  r2b_22  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_22  r2b_22  r2b_23  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_23  r2b_23  r2b_24  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_24  r2b_24  r2b_25  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_25  r2b_25  r2b_26  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_26  r2b_26  r2b_27  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_27  r2b_27  r2b_28  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_28  r2b_28  r2b_29  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_29  r2b_29  r2b_30  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_30  r2b_30  r2b_31  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_31  r2b_31  r2b_32  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_32  r2b_32  r2b_33  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_33  r2b_33  r2b_34  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2B_34  r2b_34  b       vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10

* R2a body
* 19 units and two tap segments put the best code at 9, 10 and 9 (tt, slow_cold,
* fast_hot) and vref at code 8 at 1.227 V at tt. The code of least TC sits near
* 1.230 V, so a lower best code would take code 8 over the 1.23 V window.
XR2A_0   a       r2a_1   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_1   r2a_1   r2a_2   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_2   r2a_2   r2a_3   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_3   r2a_3   r2a_4   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_4   r2a_4   r2a_5   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_5   r2a_5   r2a_6   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_6   r2a_6   r2a_7   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_7   r2a_7   r2a_8   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_8   r2a_8   r2a_9   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_9   r2a_9   r2a_10  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_10  r2a_10  r2a_11  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_11  r2a_11  r2a_12  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_12  r2a_12  r2a_13  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_13  r2a_13  r2a_14  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_14  r2a_14  r2a_15  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_15  r2a_15  r2a_16  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_16  r2a_16  r2a_17  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_17  r2a_17  r2a_18  vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XR2A_18  r2a_18  r2a_fine vss   sky130_fd_pr__res_xhigh_po w=5.73 l=10
XRF_0    r2a_fine r2a_fine_1 vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRF_1    r2a_fine_1 r2a_top vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6

* R2a tap string
* Segments of 0.95 kOhm with their heads give about 2.9 mV a code. The switch on tapK
* shorts the segments beyond it, so VREF rises with K.
XRT_0    r2a_top tap15   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_1    tap15   tap14   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_2    tap14   tap13   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_3    tap13   tap12   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_4    tap12   tap11   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_5    tap11   tap10   vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_6    tap10   tap9    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_7    tap9    tap8    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_8    tap8    tap7    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_9    tap7    tap6    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_10   tap6    tap5    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_11   tap5    tap4    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_12   tap4    tap3    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_13   tap3    tap2    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_14   tap2    tap1    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6
XRT_15   tap1    tap0    vss   sky130_fd_pr__res_xhigh_po w=5.73 l=2.6

* feed-forward capacitors
* Equal on both branches. While VREF rises from zero the pnp carry nanoamps, so
* each node follows VREF through its capacitor against the pair's gate capacitance;
* a larger capacitor on node b lifted it over node a, and the loop pulled VREF back
* into the start-up in some mismatch samples.
XCFA    a     vref  sky130_fd_pr__cap_mim_m3_1 w=27 l=27  ; 1.5 pF, flattens the R2a divider
XCFB    b     vref  sky130_fd_pr__cap_mim_m3_1 w=27 l=27  ; 1.5 pF, as on node a

* input pair
* 5 uA a side and 8000 um2 for 1.6 mV at vref, wells at tail. Every finger is its
* own instance with the sa, sb and junctions of its place on the strip, as
* layout/lde.py places it (balanced Thue-Morse order). BSIM4's own sum
* over nf would assume equal spacing.
XM1_0   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=4.57 sb=171.49
XM1_1   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=8.85 sb=167.21
XM1_2   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=30.25 sb=145.81
XM1_3   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=34.53 sb=141.53
XM1_4   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=47.37 sb=128.69
XM1_5   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=51.65 sb=124.41
XM1_6   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=55.93 sb=120.13
XM1_7   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=60.21 sb=115.85
XM1_8   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=81.61 sb=94.45
XM1_9   d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=85.89 sb=90.17
XM1_10  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=98.73 sb=77.33
XM1_11  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=103.01 sb=73.05
XM1_12  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=107.29 sb=68.77
XM1_13  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=111.57 sb=64.49
XM1_14  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=132.97 sb=43.09
XM1_15  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=137.25 sb=38.81
XM1_16  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=150.09 sb=25.97
XM1_17  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=154.37 sb=21.69
XM1_18  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=158.65 sb=17.41
XM1_19  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=162.93 sb=13.13
XM1_20  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=4.57 sb=171.49
XM1_21  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=8.85 sb=167.21
XM1_22  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=30.25 sb=145.81
XM1_23  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=34.53 sb=141.53
XM1_24  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=47.37 sb=128.69
XM1_25  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=51.65 sb=124.41
XM1_26  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=55.93 sb=120.13
XM1_27  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=60.21 sb=115.85
XM1_28  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=81.61 sb=94.45
XM1_29  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=85.89 sb=90.17
XM1_30  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=98.73 sb=77.33
XM1_31  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=103.01 sb=73.05
XM1_32  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=107.29 sb=68.77
XM1_33  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=111.57 sb=64.49
XM1_34  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=132.97 sb=43.09
XM1_35  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=137.25 sb=38.81
XM1_36  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=150.09 sb=25.97
XM1_37  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=154.37 sb=21.69
XM1_38  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=158.65 sb=17.41
XM1_39  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=162.93 sb=13.13
XM1_40  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=4.57 sb=171.49
XM1_41  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=8.85 sb=167.21
XM1_42  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=30.25 sb=145.81
XM1_43  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=34.53 sb=141.53
XM1_44  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=47.37 sb=128.69
XM1_45  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=51.65 sb=124.41
XM1_46  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=55.93 sb=120.13
XM1_47  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=60.21 sb=115.85
XM1_48  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=81.61 sb=94.45
XM1_49  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=85.89 sb=90.17
XM1_50  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=98.73 sb=77.33
XM1_51  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=103.01 sb=73.05
XM1_52  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=107.29 sb=68.77
XM1_53  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=111.57 sb=64.49
XM1_54  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=132.97 sb=43.09
XM1_55  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=137.25 sb=38.81
XM1_56  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=150.09 sb=25.97
XM1_57  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=154.37 sb=21.69
XM1_58  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=158.65 sb=17.41
XM1_59  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=162.93 sb=13.13
XM1_60  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=4.57 sb=171.49
XM1_61  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=8.85 sb=167.21
XM1_62  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=30.25 sb=145.81
XM1_63  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=34.53 sb=141.53
XM1_64  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=47.37 sb=128.69
XM1_65  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=51.65 sb=124.41
XM1_66  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=55.93 sb=120.13
XM1_67  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=60.21 sb=115.85
XM1_68  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=81.61 sb=94.45
XM1_69  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=85.89 sb=90.17
XM1_70  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=98.73 sb=77.33
XM1_71  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=103.01 sb=73.05
XM1_72  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=107.29 sb=68.77
XM1_73  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=111.57 sb=64.49
XM1_74  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=132.97 sb=43.09
XM1_75  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=137.25 sb=38.81
XM1_76  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=150.09 sb=25.97
XM1_77  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=154.37 sb=21.69
XM1_78  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=158.65 sb=17.41
XM1_79  d1   b    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=162.93 sb=13.13
XM2_0   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=13.13 sb=162.93
XM2_1   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=17.41 sb=158.65
XM2_2   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=21.69 sb=154.37
XM2_3   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=25.97 sb=150.09
XM2_4   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=38.81 sb=137.25
XM2_5   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=43.09 sb=132.97
XM2_6   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=64.49 sb=111.57
XM2_7   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=68.77 sb=107.29
XM2_8   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=73.05 sb=103.01
XM2_9   x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=77.33 sb=98.73
XM2_10  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=90.17 sb=85.89
XM2_11  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=94.45 sb=81.61
XM2_12  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=115.85 sb=60.21
XM2_13  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=120.13 sb=55.93
XM2_14  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=124.41 sb=51.65
XM2_15  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=128.69 sb=47.37
XM2_16  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=141.53 sb=34.53
XM2_17  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=145.81 sb=30.25
XM2_18  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=167.21 sb=8.85
XM2_19  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=171.49 sb=4.57
XM2_20  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=13.13 sb=162.93
XM2_21  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=17.41 sb=158.65
XM2_22  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=21.69 sb=154.37
XM2_23  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=25.97 sb=150.09
XM2_24  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=38.81 sb=137.25
XM2_25  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=43.09 sb=132.97
XM2_26  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=64.49 sb=111.57
XM2_27  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=68.77 sb=107.29
XM2_28  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=73.05 sb=103.01
XM2_29  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=77.33 sb=98.73
XM2_30  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=90.17 sb=85.89
XM2_31  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=94.45 sb=81.61
XM2_32  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=115.85 sb=60.21
XM2_33  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=120.13 sb=55.93
XM2_34  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=124.41 sb=51.65
XM2_35  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=128.69 sb=47.37
XM2_36  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=141.53 sb=34.53
XM2_37  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=145.81 sb=30.25
XM2_38  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=167.21 sb=8.85
XM2_39  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=171.49 sb=4.57
XM2_40  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=13.13 sb=162.93
XM2_41  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=17.41 sb=158.65
XM2_42  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=21.69 sb=154.37
XM2_43  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=25.97 sb=150.09
XM2_44  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=38.81 sb=137.25
XM2_45  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=43.09 sb=132.97
XM2_46  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=64.49 sb=111.57
XM2_47  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=68.77 sb=107.29
XM2_48  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=73.05 sb=103.01
XM2_49  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=77.33 sb=98.73
XM2_50  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=90.17 sb=85.89
XM2_51  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=94.45 sb=81.61
XM2_52  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=115.85 sb=60.21
XM2_53  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=120.13 sb=55.93
XM2_54  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=124.41 sb=51.65
XM2_55  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=128.69 sb=47.37
XM2_56  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=141.53 sb=34.53
XM2_57  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=145.81 sb=30.25
XM2_58  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=167.21 sb=8.85
XM2_59  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=171.49 sb=4.57
XM2_60  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=13.13 sb=162.93
XM2_61  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=17.41 sb=158.65
XM2_62  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=21.69 sb=154.37
XM2_63  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=25.97 sb=150.09
XM2_64  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=38.81 sb=137.25
XM2_65  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=43.09 sb=132.97
XM2_66  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=64.49 sb=111.57
XM2_67  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=68.77 sb=107.29
XM2_68  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=73.05 sb=103.01
XM2_69  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=77.33 sb=98.73
XM2_70  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=90.17 sb=85.89
XM2_71  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=94.45 sb=81.61
XM2_72  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=115.85 sb=60.21
XM2_73  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=120.13 sb=55.93
XM2_74  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=124.41 sb=51.65
XM2_75  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=128.69 sb=47.37
XM2_76  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=141.53 sb=34.53
XM2_77  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=145.81 sb=30.25
XM2_78  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=167.21 sb=8.85
XM2_79  x    a    tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 as=3.5 ad=3.5 ps=25.28 pd=25.28 sa=171.49 sb=4.57

* load mirror
* lvt keeps x below 0.5 V at fast_hot, and 1280 um2 keeps the flicker low. Strips
* of one device each, in the order of layout/lde.py, one instance a finger as for the pair.
XM3_0   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM3_1   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM3_2   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM3_3   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57
XM3_4   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM3_5   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM3_6   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM3_7   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57
XM3_8   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM3_9   d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM3_10  d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM3_11  d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57
XM3_12  d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM3_13  d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM3_14  d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM3_15  d1   d1   s3   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57
XM4_0   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM4_1   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM4_2   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM4_3   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57
XM4_4   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM4_5   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM4_6   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM4_7   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57
XM4_8   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM4_9   x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM4_10  x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM4_11  x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57
XM4_12  x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=4.57 sb=17.41
XM4_13  x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=8.85 sb=13.13
XM4_14  x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=13.13 sb=8.85
XM4_15  x    d1   s4   vss  sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=1 as=2.8 ad=2.8 ps=20.28 pd=20.28 sa=17.41 sb=4.57

* mirror degeneration
* Two strings of twelve units a side, 21 kOhm, cut the mirror's gm to a third of the
* pair's and drop 0.11 V. The mirror's current then follows the resistor ratio, so
* each side has 1380 um2: 0.13 % a sigma. Mirror and degeneration give 0.9 mV at vref.
* One element a string: ngspice runs each body as a behavioural element, and a node
* between two bodies can settle at 1e15 V, where the card's voltage coefficient turns
* them negative. LVS merges the layout's series units.
XRS3_0   s3      vss     vss   sky130_fd_pr__res_xhigh_po w=5.73 l=120
XRS3_1   s3      vss     vss   sky130_fd_pr__res_xhigh_po w=5.73 l=120
XRS4_0   s4      vss     vss   sky130_fd_pr__res_xhigh_po w=5.73 l=120
XRS4_1   s4      vss     vss   sky130_fd_pr__res_xhigh_po w=5.73 l=120

.ends lbg_core
