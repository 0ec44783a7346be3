res_xhigh_po temperature and noise check
* ----------------------------------------------------------------------------
* res_xhigh_po.sp  one-resistor kit check of res_xhigh_po
* ----------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* KLU gives wrong noise results, so the Sparse solver is selected for the whole run.
.options sparse

* kit resistor, substrate and r1 at ground
Idrive   0 top     dc 1u ac 1
XR1      top 0 0   sky130_fd_pr__res_xhigh_po w=1.41 l=60

* control resistor
* A plain resistor of the same body value carries the card's body coefficients,
* so the run shows what a kept coefficient and full thermal noise look like.
Icontrol 0 control dc 1u ac 1
Rcontrol control 0 rbody_control r=88538.8
.model rbody_control r tc1=-2.47e-3 tc2=2.7e-6 tnom=25

.control
set num_threads=1

* resistance over temperature
foreach temperature -40 25 27 125
  option temp=$temperature
  op
  let resistance = v(top)/1u
  let control    = v(control)/1u
  echo "RESULT resistance plot=$curplot temp=$temperature kit_ohm=$&resistance control_ohm=$&control"
end

* voltage noise across each drive at 27 C
option temp=27
noise v(top) idrive dec 1 100 10k
setplot previous
let hz = frequency[0]
let density = onoise_spectrum[0]
echo "RESULT noise plot=$curplot element=kit hz=$&hz v_rthz=$&density"
let hz = frequency[1]
let density = onoise_spectrum[1]
echo "RESULT noise plot=$curplot element=kit hz=$&hz v_rthz=$&density"
let hz = frequency[2]
let density = onoise_spectrum[2]
echo "RESULT noise plot=$curplot element=kit hz=$&hz v_rthz=$&density"

noise v(control) icontrol dec 1 100 10k
setplot previous
let hz = frequency[0]
let density = onoise_spectrum[0]
echo "RESULT noise plot=$curplot element=control hz=$&hz v_rthz=$&density"
let hz = frequency[1]
let density = onoise_spectrum[1]
echo "RESULT noise plot=$curplot element=control hz=$&hz v_rthz=$&density"
let hz = frequency[2]
let density = onoise_spectrum[2]
echo "RESULT noise plot=$curplot element=control hz=$&hz v_rthz=$&density"
.endc

.end
