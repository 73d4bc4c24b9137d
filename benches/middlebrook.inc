* Middlebrook double injection at one loop break

.control
set wr_singlescale
set wr_vecnames

* One run for each sensor capacitance
foreach capacitance $sensors
  alter csense $capacitance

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
  wrdata loop_{$capacitance}.txt driver_v load_v probe_i

  * Probe off for the next run
  alter iprobe_$loop acmag=0
end
.endc
