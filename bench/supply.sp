lectern_bandgap supply: idle current from a transient
* ----------------------------------------------------------------------------
* supply.sp  supply current after start-up, code 8
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    pwl(0 0 10u {vdd})
Rsup  sup  vdd  1

.control
set num_threads=1
tran 100n 300u

* The operating point is not used: a failed one silently turns into a
* transient, so the current is averaged once the reference has settled.
meas tran vref_end avg v(vref) from=250u to=300u
meas tran idd      avg i(vsup) from=250u to=300u
let idd_ua = -idd*1e6

if vref_end > 1.1 & vref_end < 1.3
  echo "idd_ua = $&idd_ua"
else
  echo "error: vref is $&vref_end V, not near 1.2 V; no figure is taken"
end
.endc
.end
