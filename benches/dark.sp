* ingtot amplitude, width, noise and jitter under dark current

.include channel.inc

* Noise input at the anode
inoise 0 in dc 0 ac 1

* Shot noise of the dark current, 2 q I_dark, into the anode
* The resistor's current noise is copied into the anode. tc1 makes its value follow absolute
* temperature from 27 C, so that 4 k T / R stays at its 27 C value at every corner, and the copy's
* gain scales that to 2 q I_dark. It carries no DC current.
.param shot_gain={sqrt(2*1.602177e-19*idark*1k/(4*1.380649e-23*300.15))}
rshot shot 0 1k tc1=3.331667e-3
vshot shot 0 0
fshot 0 in vshot {shot_gain}

.control
set wr_singlescale
set wr_vecnames
foreach dark 0 50u 100u
  * Comparator held idle
  alterparam idark=$dark
  alterparam vth_idle=1
  reset
  tran 0.05n 400n
  wrdata dark_idle_{$dark}.txt v(tot_out) v(tia_out)
  meas tran base_idle avg v(tia_out) from=40n to=95n
  meas tran top_idle max v(tia_out) from=100n to=400n
  let threshold = base_idle + (top_idle - base_idle)/2
  alterparam vth_idle=0
  alterparam vth_level=$&threshold

  * Photoelectron at half that amplitude above the baseline
  reset
  tran 0.05n 400n
  wrdata dark_{$dark}.txt v(tot_out) v(tia_out)

  * Output noise, 10 kHz to 1 GHz, at rest
  noise v(tia_out) inoise dec 20 10k 1g 1
  print onoise_total > dark_noise_{$dark}.txt
  print all > dark_contributors_{$dark}.txt
end
.endc
