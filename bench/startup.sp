lectern_bandgap startup: settling after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  vref settling after a supply ramp of ramp_us
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

.param tramp = {ramp_us*1e-6}
.param tstop = {ramp_us*1e-6 + 400e-6}

Vsup  sup  0    pwl(0 0 {tramp} {vdd})
Rsup  sup  vdd  1

.save v(vdd) v(vref)
.tran 20n {tstop} 0 {tramp/50 + 0.2u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(vdd) v(vref)
.endc
.end
