* Front-end core

.subckt fe_core in vref n ib_cc ib_ota drive gate fo fo_rg vdd vss
xconveyor in m drive gate fo_rg pb pl vdd vss conveyor
xota in vref fo ib_ota vdd vss lf_ota
xmirror m n ib_cc pb pl vdd vss copy_mirror
.ends fe_core
