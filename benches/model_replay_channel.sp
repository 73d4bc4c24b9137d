* Model replay: the channel on transistors with a sensor on its copy current
* The replay bench puts the corner's header, the cell netlists and the counts ahead of this deck.

.include fixture.inc
.include neighbours.inc

* What the macro adds to the blocks of neighbours.inc
xinject test_in test_en in vdd vss test_inject

.control
set wr_singlescale
set wr_vecnames
foreach count $counts
  alterparam npe_a=$count
  reset
  tran 0.05n $stop
  wrdata {$prefix}_{$count}.txt v(tot_out) v(tia_out) i(vcopy) v(n)
end
.endc
