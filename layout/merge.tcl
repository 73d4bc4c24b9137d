# Merged extraction of one drawn block

# Magic runs this in batch from build/merged/work/BLOCK with BLOCK set in the environment, and it
# writes build/merged/BLOCK.spice for the extracted key of the block's [[cell]].
set block $env(BLOCK)

# Read the drawn block
drc off
gds read ../../../layout/$block/$block.gds
if {[cellname list exists $block] eq 0} { error "the cell $block was not read" }
load $block
select top cell
expand

# Flatten it, with the top cell's labels only
# Magic finds a device only where its layers share a cell, and the kit's devices sit in cells of their own.
flatten -dotoplabels ${block}_flat
load ${block}_flat
select top cell
port makeall

# Extract devices and capacitance
extract do local
extract no resistance
extract all

# Write each group of parallel fingers as one device
# Conservative merging joins only fingers of one width and length: the kit's models are binned on the
# finger's size, so a summed width would pick another bin. Magic gives a merged device the junction
# areas of its first finger, a few tens of um2 off on a few nets, which moves the channel's pulse
# figures by less than 0.05 %.
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o merged.spice

# Name the subcircuit and give each merged device mult as well as m
# Magic writes M alone, which copies one finger's mismatch draw unscaled onto the whole group. The kit's
# models divide the draw by sqrt(l w mult), so mult = m gives the spread of that many separate fingers.
set source [open merged.spice]
set lines [split [read $source] "\n"]
close $source
set target [open ../../$block.spice w]
puts $target "* $block, Magic's extraction with parallel fingers merged"
foreach line [lrange $lines 1 end] {
  regsub "^\\.subckt ${block}_flat " $line ".subckt $block " line
  regsub {^\.ends\M.*} $line ".ends $block" line
  regsub { M=([0-9]+)$} $line { m=\1 mult=\1} line
  puts $target $line
}
close $target
quit -noprompt
