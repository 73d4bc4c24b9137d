* ingtot booster loop gain

.include loops.inc

* Open between the booster drain and the common-gate gate
.control
set loop = booster driver = drive load = gate start = 1k stop = 10g
set sensors = ( "100p" "68p" )
.endc
.include middlebrook.inc
