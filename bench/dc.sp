lectern_bandgap dc: vref and headroom at code 8
* ----------------------------------------------------------------------------
* dc.sp  operating point and headroom at code 8
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    {vdd}
Rsup  sup  vdd  1

.include bench/op_search.spice

.control
let vref_v    = v(vref)
let vds_pair1 = v(xdut.tail) - v(xdut.xcore.d1)
let vds_pair2 = v(xdut.tail) - v(xdut.x)
let vds_tail  = v(vdd) - v(xdut.tail)
let x_v       = v(xdut.x)

if vref_v > 1.1 & vref_v < 1.3
  echo "vref_v = $&vref_v"
  echo "vds_pair_b_v = $&vds_pair1"
  echo "vds_pair_a_v = $&vds_pair2"
  echo "vds_tail_v = $&vds_tail"
  echo "x_v = $&x_v"
else
  echo "error: vref is $&vref_v V, not near 1.2 V; no figure is taken"
end
.endc
.end
