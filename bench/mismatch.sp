lectern_bandgap mismatch: vref at code 8, one sample
* ----------------------------------------------------------------------------
* mismatch.sp  untrimmed vref of one mismatch sample
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    {vdd}
Rsup  sup  vdd  1

.control
set num_threads=1
op
let vref_mv = v(vref)*1000

if vref_mv > 1100 & vref_mv < 1300
  echo "vref_mv = $&vref_mv"
else
  echo "error: vref is $&vref_mv mV, not near 1.2 V; no figure is taken"
end
.endc
.end
