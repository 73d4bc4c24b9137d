* Summing amplifier pulses, linearity and channel steps
* The lines are fed by ideal sources in place of the channels' output stages, since this bench measures
* sum_amp alone; each figure is printed as name = number.

.include sum_amp_fixture.inc
xdut sum_hi sum_lo out_hi out_lo vref ib vdd vss sum_amp

.control
set wr_singlescale
set wr_vecnames
set loads = ( "light" "heavy" )
set high_dc = ( 12u 259u )
set low_dc = ( 1.5u 32u )

* Pulse figures of one output: amplitude (mV) and FWHM (ns)
* Keep the reference amplitudes in the const plot, which outlives each analysis, and walk the parallel lists
* by shifting them.
* High gain, 1 to 20 photoelectrons, at each load
set high_values = ( $high_dc )
set low_values = ( $low_dc )
foreach load $loads
  alterparam idc_hi = $high_values[1]
  alterparam idc_lo = $low_values[1]
  shift high_values
  shift low_values
  alterparam npe_lo = 0
  setplot const
  let single = 0
  foreach count 1 2 5 10 20
    alterparam npe_hi = $count
    reset
    tran 0.05n 400n
    meas tran base avg v(out_hi) from=50n to=95n
    meas tran top max v(out_hi) from=100n to=400n
    let half = (base + top) / 2
    meas tran up when v(out_hi)=$&half rise=1 td=100n
    meas tran down when v(out_hi)=$&half fall=1 td=100n
    meas tran low min v(out_hi) from=100n to=400n
    let amplitude = 1000 * (top - base)
    let width = 1e9 * (down - up)
    if $count = 1
      let single = amplitude
    end
    let error = 100 * (amplitude / ($count * single) - 1)
    let undershoot = 100 * (base - low) / (top - base)
    echo "hi_{$load}_{$count}pe_baseline_v = $&base"
    echo "hi_{$load}_{$count}pe_mv = $&amplitude"
    echo "hi_{$load}_{$count}pe_fwhm_ns = $&width"
    echo "hi_{$load}_{$count}pe_linearity_pct = $&error"
    echo "hi_{$load}_{$count}pe_undershoot_pct = $&undershoot"
    wrdata hi_{$load}_{$count}pe.txt v(out_hi) v(out_lo) v(sum_hi)
  end
end

* Low gain, 10 to 400 photoelectrons, against the gain at 10
set high_values = ( $high_dc )
set low_values = ( $low_dc )
foreach load $loads
  alterparam idc_hi = $high_values[1]
  alterparam idc_lo = $low_values[1]
  shift high_values
  shift low_values
  alterparam npe_hi = 0
  setplot const
  let ten = 0
  foreach count 10 20 50 100 150 200 225 250 275 300 350 400
    alterparam npe_lo = $count
    reset
    tran 0.05n 400n
    meas tran base avg v(out_lo) from=50n to=95n
    meas tran top max v(out_lo) from=100n to=400n
    let half = (base + top) / 2
    meas tran up when v(out_lo)=$&half rise=1 td=100n
    meas tran down when v(out_lo)=$&half fall=1 td=100n
    let amplitude = 1000 * (top - base)
    let width = 1e9 * (down - up)
    if $count = 10
      let ten = amplitude
    end
    echo "lo_{$load}_{$count}pe_baseline_v = $&base"
    echo "lo_{$load}_{$count}pe_mv = $&amplitude"
    echo "lo_{$load}_{$count}pe_fwhm_ns = $&width"
    if $count >= 10
      let error = 100 * (10 * amplitude / ($count * ten) - 1)
      echo "lo_{$load}_{$count}pe_linearity_pct = $&error"
    end
    wrdata lo_{$load}_{$count}pe.txt v(out_hi) v(out_lo) v(sum_lo)
  end
end

* Channel steps: 37 uA ramped on and off over 1 us, on 6 x 37 uA and on 12 uA
alterparam npe_hi = 0
alterparam npe_lo = 0
alterparam idc_lo = 1.5u
alterparam step_hi = 37u
set step_dc = ( 222u 12u )
set step_names = ( "six" "one" )
foreach name $step_names
  alterparam idc_hi = $step_dc[1]
  shift step_dc
  reset
  tran 2n 8u
  meas tran base avg v(out_hi) from=0.5u to=0.95u
  meas tran top max v(out_hi) from=1u to=8u
  meas tran low min v(out_hi) from=1u to=8u
  let rise = 1000 * (top - base)
  let fall = 1000 * (base - low)
  echo "step_{$name}_up_mv = $&rise"
  echo "step_{$name}_down_mv = $&fall"
  wrdata step_{$name}.txt v(out_hi) v(sum_hi) v(xdut.xamplifier.xhigh.hold)
end

* Supply current at rest, light and heavy loads
alterparam step_hi = 0
alterparam idc_hi = 12u
alterparam idc_lo = 1.5u
reset
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_light_ua = $&supply_ua"
alterparam idc_hi = 259u
alterparam idc_lo = 32u
reset
op
let supply_ua = -1e6 * i(vsupply)
echo "supply_heavy_ua = $&supply_ua"
.endc
