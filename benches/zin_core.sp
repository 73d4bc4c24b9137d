* fe_core input impedance among its neighbours

.include core.inc
.include zin.inc

* Share of the anode voltage at the booster gate
.control
let alpha = mag(v(xfront.xconveyor.booster)/v(in))
meas ac alpha_10meg find alpha at=10meg
.endc
