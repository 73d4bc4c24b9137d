* ingtot input impedance

.include channel.inc
.include zin.inc

* Share of the anode voltage at the booster gate
.control
let alpha = mag(v(xdut.xchannel.xfront.xconveyor.booster)/v(in))
meas ac alpha_10meg find alpha at=10meg
.endc
