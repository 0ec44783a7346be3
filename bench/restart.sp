lectern_bandgap restart: start from the zero-current state
* ----------------------------------------------------------------------------
* restart.sp  vref settling from the zero state, supply up
* ----------------------------------------------------------------------------

.include circuit/lectern_bandgap.spice
.include bench/fixture.spice

Vsup  sup  0    {vdd}
Rsup  sup  vdd  1

* zero-current state
* Without uic the operating point is solved with these nodes held and every
* other node at its consistent value, and the holds are let go at t = 0.
* Output, x and the pbias diode are off, and the start-up's sense node is
* held low so that its kick starts in the run, not in the operating point.
.ic v(vref)=0 v(xdut.x)=0 v(xdut.pbias)={vdd} v(xdut.xstartup.sense)=0

* With no current in R2a its tap string sits at VREF. Left free, the operating
* point can put the string near -90 V, a false root of the resistor bodies
* (design notes 1.5 and 3.11).
.ic v(xdut.tap0)=0 v(xdut.tap1)=0 v(xdut.tap2)=0 v(xdut.tap3)=0
.ic v(xdut.tap4)=0 v(xdut.tap5)=0 v(xdut.tap6)=0 v(xdut.tap7)=0
.ic v(xdut.tap8)=0 v(xdut.tap9)=0 v(xdut.tap10)=0 v(xdut.tap11)=0
.ic v(xdut.tap12)=0 v(xdut.tap13)=0 v(xdut.tap14)=0 v(xdut.tap15)=0

* The step is held to 0.1 us. With 0.5 us one mismatch sample's tap string
* jumped to a false root near -220 V as VREF overshot, and the loop then
* cycled through the start-up. 150 us of record still shows a miss of the
* 100 us limit.
.tran 20n 150u 0 0.1u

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
