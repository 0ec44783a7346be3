lectern_bandgap psrr: supply rejection at 1 kHz
* ----------------------------------------------------------------------------
* psrr.sp  supply rejection at code 8
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    {vdd} ac 1
Rsup  sup  vdd  1

.include bench/op_search.spice

.control

if vref_op > 1.1 & vref_op < 1.3
  ac dec 20 10 10meg
  set wr_singlescale
  set wr_vecnames
  wrdata psrr_spectrum.dat vdb(vref)
  meas ac vref_db find vdb(vref) at=1k
  meas ac worst_db max vdb(vref) from=10 to=1meg
  let psrr_1k_db = -vref_db
  let psrr_worst_db = -worst_db
  echo "psrr_1k_db = $&psrr_1k_db"
  echo "psrr_worst_to_1meg_db = $&psrr_worst_db"
else
  echo "error: vref is $&vref_op V, not near 1.2 V; no figure is taken"
end
.endc
.end
