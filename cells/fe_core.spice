* Front-end core

.subckt fe_core in vref n ib_cc ib_ota drive gate fo fo_rg sum_hi sum_lo sum_en vdd vss
xconveyor in m drive gate fo_rg pb pl vdd vss conveyor
xota in vref fo ib_ota vdd vss lf_ota
xmirror m n ib_cc pb pl vdd vss copy_mirror
xsum m pb ib_cc sum_en sum_hi sum_lo vdd vss sum_copy
.ends fe_core
