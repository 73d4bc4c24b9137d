* Model bench: copy block run
* The model bench puts the corner's header, the cell netlists, held (the corner's vcm), the anode
* currents and the held levels of the AC runs ahead of this deck.

.include fixture.inc

* Channel outputs that no block drives here
* Left floating they make every operating point singular and fall back to a transient one.
vquiet_out tia_out 0 0
vquiet_tot tot_out 0 0

* Front-end core with its copy node held by a swept source
xfront in vref core_n ib_cc ib_ota booster_gate booster_gate follower follower sum_hi sum_lo sum_en vdd vss fe_core
vhold core_n 0 dc {held} ac 1
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_gate vcm_gate vdd vss bias_gen
.include wire_values.inc
cwire_in in vss {wire_in}

.control
set wr_singlescale
set wr_vecnames

* Copy current against its node voltage at each anode current
foreach anode $anodes
  alterparam idark = $anode
  reset
  dc vhold 0 0.8 0.01
  let pulled = -i(vhold)
  wrdata copy_{$anode}.txt pulled
end

* Admittance of the copy node held at each level, at rest and at the largest anode current
foreach anode 0 $largest
  alterparam idark = $anode
  reset
  foreach level $levels
    alter vhold dc = $level
    ac dec 10 1meg 1g
    let admittance = -i(vhold)
    wrdata copy_ac_{$anode}_{$level}.txt admittance
  end
end
.endc
