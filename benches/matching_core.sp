* fe_core copy ratio and anode offset among its neighbours

.include core.inc

.control
op
let anode_offset = (v(in) - v(vref)) * 1000
echo "anode_offset_mv = $&anode_offset"

* Step the dark current for the copy ratio
dc idark 0 20u 20u
let copy_ratio = (i(vcopy)[0] - i(vcopy)[1]) / 20u
echo "copy_ratio = $&copy_ratio"
.endc
