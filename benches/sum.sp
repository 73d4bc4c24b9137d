* ingtot pixel sum at two gains

.include pixel.inc

.control
set wr_singlescale
set wr_vecnames

* Pulses at each count
set counts = ( 1 2 5 10 20 50 75 100 150 )
foreach count $counts
  alterparam npe_a=$count
  reset
  tran 0.05n 500n
  wrdata sum_{$count}.txt v(out_hi) v(out_lo) i(vmeter_hi) i(vmeter_lo)
end

* Enable and disable with dark current on every channel
alterparam npe_a=0
alterparam idark=100u
alterparam idark_others=100u
alterparam t_sum=1u
alterparam sum_on=0
alterparam sum_next=1
reset
tran 5n 12u
wrdata step_on.txt v(out_hi) v(out_lo) i(vmeter_hi) i(vmeter_lo)
alterparam sum_on=1
alterparam sum_next=0
reset
tran 5n 12u
wrdata step_off.txt v(out_hi) v(out_lo) i(vmeter_hi) i(vmeter_lo)
.endc
