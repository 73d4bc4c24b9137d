* ingtot input impedance

.include channel.inc
.include zin.inc
