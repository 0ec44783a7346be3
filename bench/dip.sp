lectern_bandgap dip: vref through a 10 us supply dip to 1.0 V
* ----------------------------------------------------------------------------
* dip.sp  vref and supply current through a supply dip
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

* supply held, dipped and brought back
.param vdip = 1.0
Vsup  sup  0    pwl(0 {vdd} 40u {vdd} 41u {vdip} 51u {vdip} 52u {vdd} 300u {vdd})
Rsup  sup  vdd  1

.include bench/op_search.spice

* The current is averaged over the last 10 us before the dip, from the
* transient, because a failed operating point would pass unnoticed.
* The step is held to 0.1 us so that the 1 us edges are resolved.
.control
set wr_singlescale
set wr_vecnames

if vref_op > 1.1 & vref_op < 1.3
  save v(vdd) v(vref) v(xdut.xstartup.kick) i(vsup)
  tran 20n 300u 0 0.1u
  meas tran vref_held avg v(vref) from=30u to=40u
  meas tran idd       avg i(vsup) from=30u to=40u
  let idd_settled_ua = -idd*1e6
  if vref_held > 1.1 & vref_held < 1.3
    echo "idd_settled_ua = $&idd_settled_ua"
    wrdata dip.dat v(vdd) v(vref) v(xdut.xstartup.kick)
  else
    echo "error: vref is $&vref_held V before the dip, not near 1.2 V; no figure is taken"
  end
else
  echo "error: vref is $&vref_op V, not near 1.2 V; no figure is taken"
end
.endc
.end
