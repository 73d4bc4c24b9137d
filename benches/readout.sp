* ingtot readout at half the photoelectron amplitude

.include readout.inc
