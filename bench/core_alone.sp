lbg_core alone: PTAT drop across R1 with vref held
* ----------------------------------------------------------------------------
* core_alone.sp  the matched core on its own, vref held at its typical value
* ----------------------------------------------------------------------------

* vref comes from a source of 100 Ohm, near the amplifier's closed-loop
* output resistance at 1 kHz, held at the reference's typical 1.2274 V.
* The tail gets the 10 uA of M5. With the loop open, x would run to a rail
* on M6's gate alone, so it sees a 1 MOhm kit resistor to vss. Code 8 is
* closed through a copy of lbg_trim's switch.
Vsup   vdd    0      {vdd}
Vhold  hold   0      1.2274
Rhold  hold   vref   100
Itail  vdd    tail   10u
XRx    x      0      0  sky130_fd_pr__res_xhigh_po w=0.35 l=147
XSW8   tap8   0      vref vref  sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4 as=12.9 ad=8.4 ps=91.72 pd=61.12 sa=0.29 sb=0.29 sd=0.28

Xcore  0 vref tail x tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 lbg_core

.control
set num_threads=1
op
let dvbe_mv   = 1000 * (v(xcore.b) - v(xcore.c))
let r2b_r1    = (v(vref) - v(xcore.b)) / (v(xcore.b) - v(xcore.c))
let ab_mv     = 1000 * (v(xcore.a) - v(xcore.b))
let x_v       = v(x)
let tail_v    = v(tail)
let vref_v    = v(vref)

if vref_v > 1.1 & vref_v < 1.3 & dvbe_mv > 0
  echo "dvbe_mv = $&dvbe_mv"
  echo "r2b_r1 = $&r2b_r1"
  echo "ab_mv = $&ab_mv"
  echo "x_v = $&x_v"
  echo "tail_v = $&tail_v"
else
  echo "error: vref is $&vref_v V and the drop across R1 $&dvbe_mv mV; no figure is taken"
end
.endc
.end
