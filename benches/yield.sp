* ingtot mismatch yield of the readout

* Keep only the windows that decide firing and quiet
* The photoelectron peaks about 10 ns after it arrives, and the channel is within 1 mV of its baseline
* 100 ns after the 0.3 photoelectron at 600 ns, so the threshold pass ends at 200 ns and the sample at
* 700 ns. The other readout benches keep their 400 ns and 1 us.
.control
set threshold_end = 200n
set readout_end = 700n
.endc

.include readout.inc

* Photoelectron amplitude of the sample at its threshold
.control
meas tran top_sample max v(tia_out) from=100n to=400n
let amplitude_sample_mv = 1000*(top_sample - base_sample)
print amplitude_sample_mv
.endc

* Comparator offset of the sample
* Sweep the threshold pin through the sample's own baseline at rest, coarse and then fine around
* the trip point, because each step solves the whole channel.
.control
let sweep_low = base_sample - 0.03
let sweep_high = base_sample + 0.03
dc vvth $&sweep_low $&sweep_high 2m
let level = v(vdd)/2
meas dc coarse_trip when v(tot_out)=level fall=1
let sweep_low = coarse_trip - 0.003
let sweep_high = coarse_trip + 0.003
dc vvth $&sweep_low $&sweep_high 0.1m
let level = v(vdd)/2
meas dc vth_trip when v(tot_out)=level fall=1
meas dc base_rest find v(tia_out) at=$&vth_trip
let comparator_offset_mv = 1000*(vth_trip - base_rest)
print comparator_offset_mv
.endc
