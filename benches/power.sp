* ingtot idle power

.include channel.inc

.tran 0.2n 300n
.meas tran supply_current avg i(vsupply) from=100n to=300n
.meas tran power_mw param='-supply_current*vdd*1000'
