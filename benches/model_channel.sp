* Model bench: the channel on transistors at each photoelectron count
* The model bench puts the corner's header, the cell netlists and the counts ahead of this deck.

.include channel.inc

.control
set wr_singlescale
set wr_vecnames
foreach count $counts
  alterparam npe_a=$count
  reset
  tran 0.05n $stop
  wrdata channel_{$count}.txt v(tot_out) v(tia_out)
end
.endc
