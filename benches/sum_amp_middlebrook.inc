* Middlebrook double injection at several loop breaks and line loads
* Set before inclusion: $loops, $drivers and $loads (one entry a loop), $line_loads (sum_hi DC) with
* $load_names (quoted, so that they stay words), $start and $stop. Writes loop_<loop>_<load name>.txt.

.control
set wr_singlescale
set wr_vecnames

* One run for each line load
* Walk the parallel lists by shifting them, since vectors do not outlive the plot of each analysis.
set load_values = ( $line_loads )
foreach load_name $load_names
  alterparam idc_hi = $load_values[1]
  shift load_values
  reset

  * Each loop in turn
  set loop_drivers = ( $drivers )
  set loop_loads = ( $loads )
  foreach loop $loops
    set driver = $loop_drivers[1]
    set load = $loop_loads[1]
    shift loop_drivers
    shift loop_loads

    * Voltage injection
    alter vprobe_$loop acmag=1
    alter iprobe_$loop acmag=0
    ac dec 40 $start $stop
    let driver_v = v($driver)
    let load_v = v($load)
    set voltage_plot = $curplot

    * Current injection
    alter vprobe_$loop acmag=0
    alter iprobe_$loop acmag=1
    ac dec 40 $start $stop
    let probe_i = i(vprobe_$loop)
    let driver_v = {$voltage_plot}.driver_v
    let load_v = {$voltage_plot}.load_v
    wrdata loop_{$loop}_{$load_name}.txt driver_v load_v probe_i

    * Probe off for the next loop
    alter iprobe_$loop acmag=0
  end
end
.endc
