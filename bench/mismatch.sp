lectern_bandgap mismatch: vref at code 8, one sample
* ----------------------------------------------------------------------------
* mismatch.sp  untrimmed vref of one mismatch sample
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    {vdd}
Rsup  sup  vdd  1

.include bench/op_search.spice

.control
let vref_mv = v(vref)*1000
let x_v = v(xdut.x)

if vref_mv > 1100 & vref_mv < 1300 & x_v > 0.2 & x_v < 1.0
  echo "vref_mv = $&vref_mv"
else
  echo "error: vref is $&vref_mv mV and x $&x_v V, not a working point; no figure is taken"
end
.endc
.end
