* ingtot booster loop gain

.include loops.inc

.control
set wr_singlescale
set wr_vecnames

* Sensor of 100 pF, then 68 pF
foreach capacitance 100p 68p
  alter csense $capacitance

  * Voltage injection
  alter vprobe_booster acmag=1
  alter iprobe_booster acmag=0
  ac dec 40 1k 10g
  let driver_v = v(drive)
  let load_v = v(gate)
  set voltage_plot = $curplot

  * Current injection
  alter vprobe_booster acmag=0
  alter iprobe_booster acmag=1
  ac dec 40 1k 10g
  let probe_i = i(vprobe_booster)
  let driver_v = {$voltage_plot}.driver_v
  let load_v = {$voltage_plot}.load_v
  wrdata loop_{$capacitance}.txt driver_v load_v probe_i
end
.endc
