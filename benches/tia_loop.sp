* ingtot transimpedance loop gain

.include loops.inc

* Open between the amplifier output and the feedback network
.control
set loop = tia driver = amp_out load = tia_out start = 1k stop = 10g
set sensors = ( "100p" )
.endc
.include middlebrook.inc
