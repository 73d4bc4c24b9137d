* ingtot operating point of every MOS, without and with dark current

* Run the channel in its pixel, so that the summing amplifier's devices are printed too.
.include pixel.inc

.control
set filetype=ascii

* Every MOS of the expanded netlist
* Read the names back from the listing at run time, so that renamed or added devices need no edit here.
* The listing warns that it cuts long model lines; the instance lines it is read for are short.
listing e > listing.txt
set devices = ( `grep -o ' : m[.][^ ]*' listing.txt | cut -c 4-` )

* One operating point for each dark current
foreach idark 0 100u
  alterparam idark=$idark
  reset
  op
  write op_idark_{$idark}.raw
  foreach device $devices
    print @{$device}[id] @{$device}[gm] @{$device}[vdsat] @{$device}[vds] >> mos_idark_{$idark}.txt
  end
end
.endc
