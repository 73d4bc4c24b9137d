* ingtot readout at the ends of the vref range and across the dark current range

.include channel.inc
.param npe_a=1 t_a=100n npe_b=0.3 t_b=600n

* Cases: vref at 1.0 and 1.2 V without dark current, then 0, 50 and 100 uA at 1.1 V
.control
set wr_singlescale
set wr_vecnames
set vrefs = ( 1.0 1.2 1.1 1.1 1.1 )
set darks = ( 0 0 0 50u 100u )
foreach case 1 2 3 4 5
  * Threshold pass, comparator idle
  alterparam vref_level=$vrefs[$case]
  alterparam idark=$darks[$case]
  alterparam vth_idle=1
  reset
  tran 0.05n 400n
  meas tran base_nominal avg v(tia_out) from=40n to=95n
  meas tran top_nominal max v(tia_out) from=100n to=400n
  let threshold = base_nominal + (top_nominal - base_nominal)/2
  alterparam vth_idle=0
  alterparam vth_level=$&threshold

  * Readout at that threshold
  reset
  tran 0.05n 800n
  wrdata readout_{$case}.txt v(tot_out) v(tia_out) v(in) v(vref)
end
.endc
