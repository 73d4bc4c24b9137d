* Model bench: front-end block run
* The model bench puts the corner's header and the cell netlists ahead of this deck.

.include fixture.inc
.include neighbours.inc

* Test current into the anode, sensor attached
iprobe 0 in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 100k 1g
let sensor = @csense[capacitance]
let sensor_y = j(2*pi*frequency*sensor)
let zmacro = 1/(1/v(in) - sensor_y)
let gain_cc = -i(vcopy) / (1 - sensor_y*v(in))
wrdata frontend.txt zmacro gain_cc
.endc
