* ingtot vcm buffer loop gain

.include loops.inc

* Open between the follower drain and the shunt gate
.control
set loop = vcm driver = vcm_drive load = vcm_gate start = 10 stop = 10g
set sensors = ( "100p" )
.endc
.include middlebrook.inc

* Output impedance at vcm
* With every probe at zero the channel is closed. Reach vcm by its flattened name, since the channel has no vcm port.
izout 0 vcm dc 0 ac 0
.control
alter izout acmag=1
ac dec 40 $start $stop
let vcm_zout_peak_ohm = vecmax(mag(v(vcm)))
print vcm_zout_peak_ohm
alter izout acmag=0
.endc
