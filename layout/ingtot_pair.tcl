# Abutted macro pair layout
# Magic loses layers of subcells on a second GDS write in one session, so the pair is written by a run
# of its own.

source [file join [file dirname [info script]] lib.tcl]
foreach name {fe_core pz_filter tia discriminator bias_gen test_inject} { addpath ../$name }

# Copy a pin of the macro into the pair, once for each side
proc copy_pin {name layer offset sides} {
  lassign [port_box ingtot $name] x1 y1 x2 y2
  load ingtot_pair
  foreach side $sides {
    set dx [expr {$side eq "b" ? $offset : 0}]
    box_um [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2
    paint $layer
    label [expr {$side eq "" ? $name : "${name}_$side"}] c $layer
  }
  return [list $x1 $y1 $x2 $y2]
}

# Place two macros side by side
lassign [outline ingtot] x1 y1 width height
load ingtot_pair
box 0 0 0 0
getcell ingtot
box_um $width 0 $width 0
getcell ingtot

# Label each macro's pins, and one strap of each supply across both
foreach name {in vref vth test_in test_en pz_en sum_en tia_out tot_out sum_hi sum_lo} { copy_pin $name m4 $width {a b} }
foreach name {vdd vss} {
  lassign [copy_pin $name m5 0 {""}] x1 y1 x2 y2
  box_um $x1 $y1 [expr {$x2 + $width}] $y2
  paint m5
}

save ingtot_pair
gds write ingtot_pair.gds
quit -noprompt
