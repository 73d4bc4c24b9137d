* ingtot transimpedance loop gain

.include loops.inc

.control
set wr_singlescale
set wr_vecnames

* Sensor of 100 pF
foreach probe main

  * Voltage injection
  alter vprobe_tia acmag=1
  alter iprobe_tia acmag=0
  ac dec 40 1k 10g
  let driver_v = v(amp_out)
  let load_v = v(tia_out)
  set voltage_plot = $curplot

  * Current injection
  alter vprobe_tia acmag=0
  alter iprobe_tia acmag=1
  ac dec 40 1k 10g
  let probe_i = i(vprobe_tia)
  let driver_v = {$voltage_plot}.driver_v
  let load_v = {$voltage_plot}.load_v
  wrdata loop_{$probe}.txt driver_v load_v probe_i
end
.endc
