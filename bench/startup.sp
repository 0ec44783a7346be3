lectern_bandgap startup: settling after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp  vref settling and kick pulses after a supply ramp
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

.param tramp = {ramp_us*1e-6}
.param tstop = {ramp_us*1e-6 + 400e-6}

Vsup  sup  0    pwl(0 0 {tramp} {vdd})
Rsup  sup  vdd  1

.tran 20n {tstop} 0 {tramp/50 + 0.2u}

* The first microsecond is run once more with every node saved, for the
* node peak; the settling run saves only what settle.py reads.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran 10n 1u
wrdata nodes_1us.dat all
delete all
save v(vdd) v(vref) v(xdut.xstartup.kick)
run
wrdata settle.dat v(vdd) v(vref) v(xdut.xstartup.kick)
.endc
.end
