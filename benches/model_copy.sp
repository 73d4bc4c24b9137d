* Model bench: copy block run
* The model bench puts the corner's header and the cell netlists ahead of this deck.

.include fixture.inc

* Front-end core with its copy node held by a swept source
xfront in vref core_n ib_cc ib_ota booster_gate booster_gate follower follower vdd vss fe_core
vhold core_n 0 dc 0.69
xbias ib_cc ib_ota ib_tia ib_disc vcm vcm_gate vcm_gate vdd vss bias_gen
cwire_in in vss 50f

* Copy current against its node voltage, at rest and with anode current
.control
set wr_singlescale
set wr_vecnames
foreach anode 0 300u
  alterparam idark = $anode
  reset
  dc vhold 0 0.8 0.01
  let pulled = -i(vhold)
  wrdata copy_{$anode}.txt pulled
end
.endc
