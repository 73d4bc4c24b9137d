* Input impedance measurement

* Test current into the anode
iprobe 0 in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10k 100meg
let sensor = @csense[capacitance]
let zmacro = mag(1/(1/v(in) - j(2*pi*frequency*sensor)))
meas ac zin_ohm find zmacro at=10meg
meas ac zin_peak_ohm max zmacro from=10k to=100meg
wrdata zin.txt zmacro
.endc
