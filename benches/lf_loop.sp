* ingtot low-frequency loop gain

.include loops.inc

* Open between the follower and Rg
.control
set loop = lf driver = fo load = fo_rg start = 100 stop = 1g
set sensors = ( "100p" )
.endc
.include middlebrook.inc

* Amplifier output level and gain near DC
.control
op
let ota_output_v = v(xdut.xfront.xota.out)
print ota_output_v
alter vprobe_lf acmag=1
ac lin 3 1 3
let ota_gain = mag(v(xdut.xfront.xota.out)/(v(in)-v(vref)))
let ota_gain_db = db(ota_gain[0])
print ota_gain_db
.endc
