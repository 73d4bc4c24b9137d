* ingtot input impedance, magnitude and phase to 1 GHz

.include channel.inc
.include zin.inc

* Idle channel: the comparator stays below the fixture's threshold, as below half the amplitude.

* Complex impedance, sensor excluded
.control
ac dec 20 10k 1g
let sensor = @csense[capacitance]
let zmacro = 1/(1/v(in) - j(2*pi*frequency*sensor))
wrdata zin_phase.txt zmacro
.endc
