* Photoelectron and 0.3 of one at the threshold set by threshold.inc

.param npe_a=1 t_a=100n npe_b=0.3 t_b=600n

.control
* End the run at 1 us unless the deck sets readout_end
if $?readout_end = 0
  set readout_end = 1u
end

* Same sample at that threshold
reset
tran 0.05n $readout_end
meas tran base_sample avg v(tia_out) from=40n to=95n
meas tran vth_applied avg v(vth) from=40n to=95n
wrdata readout.txt v(tot_out) v(tia_out)
.endc
