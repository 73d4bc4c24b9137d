* ingtot output noise against the photoelectron amplitude

.include channel.inc

* Noise input at the anode
inoise 0 in dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* Photoelectron amplitude
tran 0.05n 400n
meas tran base avg v(tia_out) from=40n to=95n
meas tran top max v(tia_out) from=100n to=400n
let amplitude = top - base
set amplitude_value = $&amplitude

* Output noise, 10 kHz to 1 GHz
noise v(tia_out) inoise dec 20 10k 1g 1
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
print onoise_total
let noise_to_amplitude = onoise_total/$amplitude_value
print noise_to_amplitude
print all > contributors.txt
.endc
