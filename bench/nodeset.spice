* ----------------------------------------------------------------------------
* nodeset.spice  first guess of the working point, top instance xdut
* ----------------------------------------------------------------------------

.nodeset v(vref)=1.2 v(xdut.x)=0.41 v(xdut.tail)=1.06 v(xdut.pbias)=0.9
.nodeset v(xdut.xcore.a)=0.71 v(xdut.xcore.b)=0.71 v(xdut.xcore.c)=0.64
.nodeset v(xdut.xcore.d1)=0.39 v(xdut.xcore.s3)=0.05 v(xdut.xcore.s4)=0.05
.nodeset v(xdut.xbias.nb)=0.62 v(xdut.xamp.cz)=1.2

* tap string
* The string below the closed switch carries no current. Left to Newton, it
* can settle thousands of volts away, where the body's voltage coefficient and
* its temperature correction cancel (design note 1.5).
.nodeset v(xdut.tap0)=1.2 v(xdut.tap1)=1.2 v(xdut.tap2)=1.2 v(xdut.tap3)=1.2
.nodeset v(xdut.tap4)=1.2 v(xdut.tap5)=1.2 v(xdut.tap6)=1.2 v(xdut.tap7)=1.2
.nodeset v(xdut.tap8)=1.2 v(xdut.tap9)=1.2 v(xdut.tap10)=1.2 v(xdut.tap11)=1.2
.nodeset v(xdut.tap12)=1.2 v(xdut.tap13)=1.2 v(xdut.tap14)=1.2 v(xdut.tap15)=1.2
