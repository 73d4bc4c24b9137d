* ingtot TOT against threshold at 10 photoelectrons

.include channel.inc
.include threshold.inc

* Threshold at each multiple of the amplitude above the baseline
.control
alterparam npe_a=10
foreach multiple 0.25 0.5 1 2 4
  let level = $base_value + $multiple*$amplitude_value
  alterparam vth_level=$&level
  reset
  tran 0.05n 600n
  wrdata threshold_{$multiple}.txt v(tot_out) v(tia_out)
end
.endc
