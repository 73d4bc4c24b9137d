# Channel macro layout

source [file join [file dirname [info script]] lib.tcl]
foreach name {fe_core pz_filter tia discriminator bias_gen test_inject} { addpath ../$name }

# Read a drawn block's outline and the boxes of its ports
proc read_block {name ports} {
  global block
  lassign [outline $name] x1 y1 x2 y2
  set block($name,width) [expr {$x2 - $x1}]
  set block($name,height) [expr {$y2 - $y1}]
  foreach port $ports { set block($name,pin,$port) [port_box $name $port] }
}

# Place a read block by its lower-left corner, turned h (mirrored left to right), v (upside down) or not
proc place_block {name x y {turn ""}} {
  global block
  set block($name,x) $x
  set block($name,y) $y
  set block($name,turn) $turn
  box_um $x $y $x $y
  getcell $name {*}$turn
  select clear
}

# Find a placed block's port box in the macro, as x1 y1 x2 y2
proc pin_box {name port} {
  global block
  lassign $block($name,pin,$port) x1 y1 x2 y2
  if {$block($name,turn) eq "h"} {
    lassign [list [expr {$block($name,width) - $x2}] [expr {$block($name,width) - $x1}]] x1 x2
  } elseif {$block($name,turn) eq "v"} {
    lassign [list [expr {$block($name,height) - $y2}] [expr {$block($name,height) - $y1}]] y1 y2
  }
  set x $block($name,x)
  set y $block($name,y)
  return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# Find the middle of a placed block's port
proc pin_x {name port} { lassign [pin_box $name $port] x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}] }
proc pin_y {name port} { lassign [pin_box $name $port] x1 y1 x2 y2; return [expr {($y1 + $y2) / 2.0}] }

# Find a placed block's edge: left, right, bottom or top
proc block_edge {name side} {
  global block
  switch $side {
    left { return $block($name,x) }
    right { return [expr {$block($name,x) + $block($name,width)}] }
    bottom { return $block($name,y) }
    top { return [expr {$block($name,y) + $block($name,height)}] }
  }
}

# Run a wire through Manhattan points on m3 or m4
proc wire3 {args} { path m3 0.2 {*}$args }
proc wire4 {args} { path m4 0.2 {*}$args }

# Run a wire through Manhattan points, vertical runs on m4 and horizontal ones on m3, with a via at
# each corner
proc route {args} {
  foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
    if {$x2 eq ""} { break }
    if {$x1 == $x2} { wire4 $x1 $y1 $x2 $y2 } else { wire3 $x1 $y1 $x2 $y2 }
  }
  foreach {x y} [lrange $args 2 end-2] { m3_to_m4 $x $y }
}

# Join m3 to m4 at a point
proc m3_to_m4 {x y} {
  via3 $x $y
  rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Drop a supply stack from an m2 rail to the m5 strap above it
# The stack sits in the rail's last 3 um, which every block keeps free of m3 and m4.
proc rail_stack {x y} {
  via_box via2 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
  rect m3 [expr {$x - 0.8}] [expr {$y - 0.45}] [expr {$x + 0.8}] [expr {$y + 0.45}]
  via_box via3 [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
  rect m4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
  via_box via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Strap a supply across the macro at height y, as a labelled m5 port
proc supply_strap {net y width} {
  global straps
  lappend straps($net) $y
  rect m5 0 [expr {$y - 0.9}] $width [expr {$y + 0.9}]
  label $net c metal5
  port make
  port use [expr {$net eq "vdd" ? "power" : "ground"}]
  port class bidirectional
}

# Tie a block's rail to its own strap at both ends
proc strap_rail {name net width} {
  lassign [pin_box $name $net] x1 y1 x2 y2
  set y [expr {($y1 + $y2) / 2.0}]
  rail_stack [expr {$x1 + 1.5}] $y
  rail_stack [expr {$x2 - 1.5}] $y
  supply_strap $net $y $width
}

# Label a macro pin on m4 at an edge
proc macro_pin {name x y1 y2 class} {
  rect m4 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
  label $name c metal4
  port make
  port class $class
  port use signal
}

proc draw_ingtot {} {
  global block

  # Set the channels
  # Left channel, m4 lines: in, vref, ib_ota. Right channel: n, ib_cc, then the sum pins.
  set x_in 2.5
  set x_vref 5.5
  set x_ib_ota 8.5
  set left 14.0
  set x_n 351.5
  set x_ib_cc 353.5
  set x_sum [dict create sum_lo 355.5 sum_hi 357.0 sum_en 358.5]
  set width 361.0
  set gap 4.0

  # Place the front-end core at the bottom
  place_block fe_core $left 4.0
  set y_row [expr {[block_edge fe_core top] + $gap}]

  # Place the signal row over the core's right end: comparator, amplifier, canceller
  # The comparator and the amplifier are mirrored, so that each one's input faces the block that drives it.
  set x_pz [expr {[block_edge fe_core right] - 2.0 - $block(pz_filter,width)}]
  set x_tia [expr {$x_pz - $gap - $block(tia,width)}]
  set x_disc [expr {$x_tia - $gap - $block(discriminator,width)}]
  place_block pz_filter $x_pz $y_row
  place_block tia $x_tia $y_row h
  place_block discriminator $x_disc $y_row h
  set y_bias [expr {[block_edge tia top] + $gap}]

  # Place the reference upside down, its bias outputs facing the signal row
  place_block bias_gen $left $y_bias v
  set y_test [expr {[block_edge bias_gen top] + $gap}]

  # Place the injector at the top, its pins on the top edge
  place_block test_inject $left $y_test
  set height [expr {[block_edge test_inject top] + 2.0}]
  set top [expr {$height - 0.2}]

  # Strap the supplies
  lassign [pin_box fe_core vss] x1 y1 x2 y2
  set x [expr {($x1 + $x2) / 2.0}]
  rect m3 $x1 $y1 $x2 [expr {$y1 + 1.5}]
  via_box via3 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y1 + 1.4}]
  rect m4 $x1 $y1 $x2 [expr {$y1 + 1.6}]
  via_box via4 [expr {$x - 0.6}] [expr {$y1 + 0.2}] [expr {$x + 0.6}] [expr {$y1 + 1.4}]
  supply_strap vss [expr {$y1 + 0.8}] $width
  lassign [pin_box fe_core vdd] x1 y1 x2 y2
  set x [expr {($x1 + $x2) / 2.0}]
  via_box via3 [expr {$x1 + 0.2}] [expr {$y2 - 1.4}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
  rect m4 $x1 [expr {$y2 - 1.6}] $x2 $y2
  via_box via4 [expr {$x - 0.6}] [expr {$y2 - 1.4}] [expr {$x + 0.6}] [expr {$y2 - 0.2}]
  supply_strap vdd [expr {$y2 - 0.8}] $width
  strap_rail pz_filter vss $width
  strap_rail tia vss $width
  strap_rail discriminator vss $width
  foreach name {pz_filter tia discriminator bias_gen test_inject} { strap_rail $name vdd $width }
  foreach name {bias_gen test_inject} { strap_rail $name vss $width }

  # Join each supply's straps with an m4 trunk, vdd at the left edge and vss at the right
  global straps
  foreach {net x} [list vdd 0.9 vss [expr {$width - 0.9}]] {
    set ys [lsort -real $straps($net)]
    rect m4 [expr {$x - 0.6}] [expr {[lindex $ys 0] - 0.8}] [expr {$x + 0.6}] [expr {[lindex $ys end] + 0.8}]
    foreach y $ys { via_box via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}] }
  }

  # Join the core's loop-break pairs at its left edge
  lassign [pin_box fe_core drive] x1 y1 x2 y2
  lassign [pin_box fe_core gate] x3 y3 x4 y4
  rect m3 [expr {$left - 0.8}] $y1 $left $y4
  lassign [pin_box fe_core fo] x1 y1 x2 y2
  lassign [pin_box fe_core fo_rg] x3 y3 x4 y4
  rect m3 [expr {$left - 0.8}] $y1 $left $y4

  # Run in from the bottom edge to the core and up to the injector
  macro_pin in $x_in 0 2.0 input
  wire4 $x_in 0.5 $x_in [expr {$y_test - 2.0}]
  set y [pin_y fe_core in]
  m3_to_m4 $x_in $y
  wire3 $x_in $y $left $y
  set x [pin_x test_inject in]
  set y [expr {$y_test - 2.0}]
  m3_to_m4 $x_in $y
  wire3 $x_in $y $x $y $x [expr {$y_test + 0.5}]

  # Run vref from the top edge to the core
  macro_pin vref $x_vref [expr {$height - 2.0}] $height input
  route $x_vref $top $x_vref [pin_y fe_core vref] $left [pin_y fe_core vref]

  # Run ib_ota from the reference down the left channel to the core
  set x [pin_x bias_gen ib_ota]
  set y_turn [expr {$y_bias - 13.0}]
  set y [pin_y fe_core ib_ota]
  m3_to_m4 $x [expr {$y_bias + 0.5}]
  route $x [expr {$y_bias + 0.5}] $x $y_turn $x_ib_ota $y_turn $x_ib_ota $y $left $y

  # Run ib_cc from the reference down the right channel to the core
  set x [pin_x bias_gen ib_cc]
  set y_cc [expr {$y_bias - 1.0}]
  set y [pin_y fe_core ib_cc]
  m3_to_m4 $x [expr {$y_bias + 0.5}]
  route $x [expr {$y_bias + 0.5}] $x $y_cc $x_ib_cc $y_cc $x_ib_cc $y [block_edge fe_core right] $y

  # Run n from the core up the right channel to the canceller
  set y1 [pin_y fe_core n]
  set y2 [pin_y pz_filter n]
  route [block_edge fe_core right] $y1 $x_n $y1 $x_n $y2 [block_edge pz_filter right] $y2

  # Join x from the canceller to the amplifier's input
  set x_gap [expr {[block_edge tia right] + 2.5}]
  set y1 [pin_y tia x]
  set y2 [pin_y pz_filter x]
  wire3 [block_edge tia right] $y1 $x_gap $y1 $x_gap $y2 [block_edge pz_filter left] $y2

  # Run ib_tia from the reference to the amplifier
  set x [pin_x bias_gen ib_tia]
  set x_down [expr {[block_edge tia right] + 1.2}]
  set y_tia [expr {$y_bias - 3.0}]
  set y [pin_y tia ib_tia]
  m3_to_m4 $x [expr {$y_bias + 0.5}]
  route $x [expr {$y_bias + 0.5}] $x $y_tia $x_down $y_tia $x_down $y [block_edge tia right] $y

  # Run vcm from the reference's right edge to the canceller and the amplifier
  set x_vcm [expr {[block_edge bias_gen right] + 2.5}]
  set y_source [pin_y bias_gen vcm]
  set y_pz [expr {[block_edge pz_filter top] + 4.0}]
  wire3 [block_edge bias_gen right] $y_source $x_vcm $y_source
  m3_to_m4 $x_vcm $y_source
  wire4 $x_vcm $y_source $x_vcm $y_pz
  m3_to_m4 $x_vcm $y_pz
  set x [pin_x pz_filter vcm]
  wire3 $x_vcm $y_pz $x $y_pz $x [block_edge pz_filter top]
  set y [pin_y tia vcm]
  m3_to_m4 $x_vcm $y
  wire3 $x_vcm $y [block_edge tia right] $y

  # Close the vcm buffer's loop at the reference's edge
  lassign [pin_box bias_gen vcm_drive] x1 y1 x2 y2
  lassign [pin_box bias_gen vcm_gate] x3 y3 x4 y4
  rect m3 $x2 [expr {min($y1, $y3)}] [expr {$x2 + 0.8}] [expr {max($y2, $y4)}]

  # Join the amplifier's output to its feedback and to the comparator
  set x_strap [expr {[block_edge tia left] - 0.6}]
  lassign [pin_box tia out] x1 y1 x2 y2
  lassign [pin_box tia amp_out] x3 y3 x4 y4
  set y_inp [pin_y discriminator inp]
  rect m3 $x_strap [expr {min($y1, $y3)}] [block_edge tia left] [expr {max($y2, $y4)}]
  wire3 $x_strap [expr {($y1 + $y2) / 2.0}] $x_strap $y_inp [block_edge discriminator right] $y_inp

  # Run tia_out up the gap between the comparator and the amplifier
  set x_out [expr {[block_edge discriminator right] + 3.3}]
  set y [pin_y tia out]
  m3_to_m4 $x_strap $y
  wire4 $x_strap $y $x_out $y $x_out $top
  macro_pin tia_out $x_out [expr {$height - 2.0}] $height output

  # Run vth and ib_disc up the same gap
  set x_vth [expr {[block_edge discriminator right] + 1.3}]
  set x_disc [expr {[block_edge discriminator right] + 2.3}]
  set y [pin_y discriminator inm]
  route [block_edge discriminator right] $y $x_vth $y $x_vth $top
  macro_pin vth $x_vth [expr {$height - 2.0}] $height input
  set y [pin_y discriminator ib_disc]
  set y_disc [expr {$y_bias - 2.0}]
  set x [pin_x bias_gen ib_disc]
  route [block_edge discriminator right] $y $x_disc $y $x_disc $y_disc $x $y_disc $x [expr {$y_bias + 0.5}]
  m3_to_m4 $x [expr {$y_bias + 0.5}]

  # Run tot_out over the empty row beside the comparator and up over the reference
  # Up the left channel, its edges reached vref, ib_ota, the injection plate and in (4.2 % of A1 on
  # tia_out at tt, extracted macro). Along the gap under the injector they reached in through the
  # injection capacitor's bottom plates (5.8 %). This way passes over no node of the front end.
  set y [pin_y discriminator out]
  set x_rise [expr {[block_edge discriminator left] - 3.8}]
  set y_over [expr {$y_row + 38.0}]
  set x_tot [expr {[block_edge test_inject right] - 6.0}]
  wire3 [block_edge discriminator left] $y $x_rise $y
  m3_to_m4 $x_rise $y
  wire4 $x_rise $y $x_rise $y_over $x_tot $y_over $x_tot $top
  macro_pin tot_out $x_tot [expr {$height - 2.0}] $height output

  # Run pz_en from the canceller to the top edge
  set x [pin_x pz_filter pz_en]
  set y [block_edge pz_filter top]
  m3_to_m4 $x [expr {$y - 0.5}]
  wire4 $x [expr {$y - 0.5}] $x $top
  macro_pin pz_en $x [expr {$height - 2.0}] $height input

  # Run the sum pins from the core up the right channel to the top edge
  # sum_en is the outermost, so that its edge passes no bias line.
  dict for {name x} $x_sum {
    set y [pin_y fe_core $name]
    route [block_edge fe_core right] $y $x $y $x $top
    macro_pin $name $x [expr {$height - 2.0}] $height [expr {$name eq "sum_en" ? "input" : "output"}]
  }

  # Bring the injector's pins to the top edge
  foreach name {test_in test_en} {
    set x [pin_x test_inject $name]
    m3_to_m4 $x [expr {[block_edge test_inject top] - 0.5}]
    wire4 $x [expr {[block_edge test_inject top] - 0.5}] $x $top
    macro_pin $name $x [expr {$height - 2.0}] $height input
  }

  # Mark the outline for the LEF
  # The property is read in lambda, half of the internal units that the box reports.
  box_um 0 0 $width $height
  property FIXED_BBOX [lmap value [box values] { expr {$value / 2} }]
  return [list $width $height]
}

# Read the drawn blocks
read_block fe_core {in gate drive fo_rg fo vref ib_ota n ib_cc sum_hi sum_lo sum_en vdd vss}
read_block pz_filter {n x vcm pz_en vdd vss}
read_block tia {x ib_tia vcm out amp_out vdd vss}
read_block discriminator {inp inm ib_disc out vdd vss}
read_block bias_gen {ib_cc ib_ota ib_tia ib_disc vcm vcm_drive vcm_gate vdd vss}
read_block test_inject {in test_in test_en vdd vss}

# Draw the macro and its LEF
load ingtot
if {[catch {draw_ingtot} result]} { puts "TRACE $::errorInfo"; quit -noprompt }
lassign $result width height
save ingtot
gds write ingtot.gds
lef write ingtot.lef -hide
puts "ingtot: [format %.2f $width] x [format %.2f $height] um"

quit -noprompt
