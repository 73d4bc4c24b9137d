* ingtot mismatch yield of the readout

.include readout.inc
