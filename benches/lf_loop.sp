* ingtot low-frequency loop gain

.include loops.inc

* Open between the follower and Rg
.control
set loop = lf driver = fo load = fo_rg start = 100 stop = 1g
set sensors = ( "100p" )
.endc
.include middlebrook.inc

* Follower output level and loop gain near DC
* The follower side of the loop break is probed, because a net inside the drawn core is not reached
* through the open channel after extraction.
.control
op
let follower_output_v = v(fo)
print follower_output_v
alter vprobe_lf acmag=1
ac lin 3 1 3
let lf_gain = mag(v(fo)/(v(in)-v(vref)))
let lf_gain_db = db(lf_gain[0])
print lf_gain_db
.endc
