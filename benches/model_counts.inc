* Model bench: one run at each photoelectron count
* The model bench sets counts, stop and prefix.

.control
set wr_singlescale
set wr_vecnames
foreach count $counts
  alterparam npe_a=$count
  reset
  tran 0.05n $stop
  wrdata {$prefix}_{$count}.txt v(tot_out) v(tia_out)
end
.endc
