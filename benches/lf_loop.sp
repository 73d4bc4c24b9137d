* ingtot low-frequency loop gain

.include loops.inc

* Open between the follower and Rg
.control
set loop = lf driver = fo load = fo_rg start = 100 stop = 1g
set sensors = ( "100p" )
.endc
.include middlebrook.inc
