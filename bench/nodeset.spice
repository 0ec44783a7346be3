* ----------------------------------------------------------------------------
* nodeset.spice  first guess of the working point, top instance xdut
* ----------------------------------------------------------------------------

.nodeset v(vref)=1.2 v(xdut.x)=0.52 v(xdut.tail)=1.14 v(xdut.pbias)=0.9
.nodeset v(xdut.xcore.a)=0.75 v(xdut.xcore.b)=0.75 v(xdut.xcore.c)=0.69
.nodeset v(xdut.xcore.d1)=0.53 v(xdut.xcore.s3)=0.11 v(xdut.xcore.s4)=0.11
.nodeset v(xdut.xbias.nb)=0.62 v(xdut.xamp.cz)=1.2
