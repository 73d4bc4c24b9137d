* Summing amplifier loop gains, high-gain half
* The high-gain line carries 7 channels' DC (259 uA) and then one channel's standing current alone
* (12 uA); the low-gain half runs closed.

.include sum_amp_fixture.inc

* Include the cell file by hand, since sum_amp_open is not a library cell of its own
.include ../cells/sum_amp.spice

* Amplifier, every high-gain loop opened at its break pair
xdut sum_hi sum_lo out_hi out_lo vref ib n_hi servo_hi hold_hi amp_hi n_lo n_lo sum_lo out_lo vdd vss
+ sum_amp_open

* Probes: voltage in series, current into the driving side
vprobe_servo servo_hi n_hi dc 0 ac 0
iprobe_servo 0 n_hi dc 0 ac 0
vprobe_hold hold_hi sum_hi dc 0 ac 0
iprobe_hold 0 sum_hi dc 0 ac 0
vprobe_tia out_hi amp_hi dc 0 ac 0
iprobe_tia 0 amp_hi dc 0 ac 0

.control
set loops = ( servo hold tia )
set drivers = ( n_hi sum_hi amp_hi )
set loads = ( servo_hi hold_hi out_hi )
set load_names = ( "259u" "12u" )
set line_loads = ( 259e-6 12e-6 )
set start = 100
set stop = 10g
.endc
.include sum_amp_middlebrook.inc
