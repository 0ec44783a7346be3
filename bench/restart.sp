lectern_bandgap restart: start from the zero-current state
* ----------------------------------------------------------------------------
* restart.sp  vref settling from the zero state, supply up
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    {vdd}
Rsup  sup  vdd  1

* zero-current state: output and mirror low, bias rails off
.ic v(vref)=0 v(xdut.x)=0 v(xdut.tail)=0 v(xdut.pbias)={vdd}

.save v(vdd) v(vref)
.tran 20n 400u 0 0.5u uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata settle.dat v(vdd) v(vref)
.endc
.end
