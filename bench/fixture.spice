* ----------------------------------------------------------------------------
* fixture.spice  reference under test, trim straps and ADC load
* ----------------------------------------------------------------------------

* trim pins at code 8, strapped through 1 kOhm
Rtrim3  vdd    trim3  1k
Rtrim2  trim2  0      1k
Rtrim1  trim1  0      1k
Rtrim0  trim0  0      1k

* ADC sampling capacitor
Cload   vref   0      5p

XDUT    vdd 0 vref trim3 trim2 trim1 trim0  lectern_bandgap
