* ingtot readout with pole-zero cancellation bypassed

.include readout.inc
.param pz_on=0
