# Shared layout procedures
#
# Lengths are in um. Each placed kit device is recorded in the array `device`: its centre (x, y),
# its outline's half sizes (hx, hy) and the parameters it was generated with.

# Snap a length to the 5 nm grid
proc on_grid {value} { return [format %.3f [expr {round($value * 200.0) / 200.0 + 0.0}]] }

# Set the box and paint
proc box_um {x1 y1 x2 y2} { box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um }
proc rect {layer x1 y1 x2 y2} { box_um $x1 $y1 $x2 $y2; paint $layer }

# Draw a wire of half width `half` through Manhattan points x1 y1 x2 y2 ...
proc path {layer half args} {
  foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
    if {$x2 eq ""} { break }
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
      [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
  }
}

# Label a port on metal over the box
proc pin {name layer x1 y1 x2 y2} { rect $layer $x1 $y1 $x2 $y2; label $name c $layer }

# Drop kit vias centred at (x, y)
proc via1 {x y} { box_um [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]; sky130::via1_draw }
proc via2 {x y} { box_um [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]; sky130::via2_draw }
proc via3 {x y} { box_um [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]; sky130::via3_draw }
proc via4 {x y} { box_um [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]; sky130::via4_draw }

# Paint a via over a box, cut array included
proc via_box {kind x1 y1 x2 y2} { box_um $x1 $y1 $x2 $y2; sky130::${kind}_draw }

# Hop on m4 between two m3 points in line, over whatever m3 lies between
proc hop {x1 y1 x2 y2} {
  via3 $x1 $y1
  via3 $x2 $y2
  path m4 0.2 $x1 $y1 $x2 $y2
}

# Devices

# Place a kit device by its outline: place NAME TYPE XSIDE X YSIDE Y ?-turn ANGLE? PARAMETERS...
# XSIDE is centre, left or right, YSIDE centre, bottom or top. -turn turns the device clockwise.
# gencell puts the new cell at the box corner, and `move by` does not parse here, so the cell is moved by direction.
proc place {name type xside x yside y args} {
  global device
  set angle 0
  if {[lindex $args 0] eq "-turn"} {
    set angle [lindex $args 1]
    set args [lrange $args 2 end]
  }
  box 0 0 0 0
  magic::gencell sky130::$type $name {*}$args
  select cell $name
  if {$angle != 0} { clockwise $angle }
  lassign [box values] x1 y1 x2 y2
  select clear
  set device($name) [dict create x [expr {($x1 + $x2) / 400.0}] y [expr {($y1 + $y2) / 400.0}] \
    hx [expr {($x2 - $x1) / 400.0}] hy [expr {($y2 - $y1) / 400.0}] type $type {*}$args]

  # Centre on the point, or centre at the origin and step out to the edges
  set centred [expr {$xside eq "centre" && $yside eq "centre"}]
  set x0 [expr {$centred ? $x : 0.0}]
  set y0 [expr {$centred ? $y : 0.0}]
  move_device $name [expr {$x0 - [param $name x]}] [expr {$y0 - [param $name y]}]

  # Record the centre exactly, so that later coordinates round as the move did
  dict set device($name) x $x0
  dict set device($name) y $y0
  if {!$centred} {
    set hx [param $name hx]
    set hy [param $name hy]
    set dx [dict get [dict create centre $x left [expr {$x + $hx}] right [expr {$x - $hx}]] $xside]
    set dy [dict get [dict create centre $y bottom [expr {$y + $hy}] top [expr {$y - $hy}]] $yside]
    move_device $name $dx $dy
  }
  return $name
}

# Move a placed device by (dx, dy)
proc move_device {name dx dy} {
  global device
  select cell $name
  if {$dx > 0} { move e [on_grid $dx]um } elseif {$dx < 0} { move w [on_grid [expr {-$dx}]]um }
  if {$dy > 0} { move n [on_grid $dy]um } elseif {$dy < 0} { move s [on_grid [expr {-$dy}]]um }
  select clear
  dict set device($name) x [expr {[param $name x] + $dx}]
  dict set device($name) y [expr {[param $name y] + $dy}]
}

# Read a placed device's parameter or centre
proc param {name key} { global device; return [dict get $device($name) $key] }

# Find a placed device's outline edge: left, right, bottom or top
proc edge {name side} {
  switch $side {
    left { return [expr {[param $name x] - [param $name hx]}] }
    right { return [expr {[param $name x] + [param $name hx]}] }
    bottom { return [expr {[param $name y] - [param $name hy]}] }
    top { return [expr {[param $name y] + [param $name hy]}] }
  }
}

# Find source and drain stripe k of a MOS, 0 at the left
proc stripe {name k} {
  set pitch [expr {[param $name l] + 0.29}]
  return [expr {[param $name x] + ($k - [param $name nf] / 2.0) * $pitch}]
}

# Find the middle of finger f, 1 at the left
proc finger {name f} { return [expr {([stripe $name [expr {$f - 1}]] + [stripe $name $f]) / 2.0}] }

# Find the guard ring's centre line, bottom (-1) or top (1), or its side, left (-1) or right (1)
proc ring_y {name side} { return [expr {[param $name y] + $side * ([param $name hy] - 0.265)}] }
proc ring_x {name side} { return [expr {[param $name x] + $side * ([param $name hx] - 0.265)}] }

# Join stripes with one m2 bar at height dy from the device centre
proc strap {name stripes dy} {
  set y [expr {[param $name y] + $dy}]
  set xs {}
  foreach k $stripes { set x [stripe $name $k]; via1 $x $y; lappend xs $x }
  rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.18}] [expr {$y - 0.18}] \
    [expr {[tcl::mathfunc::max {*}$xs] + 0.18}] [expr {$y + 0.18}]
}

# Find the centre line of the gate pads, bottom (-1) or top (1)
# The pads sit 0.51 um inside the guard ring's centre line, 0.7275 um for the 3.3 V native device.
# The result is snapped, since the native device's pads sit 2.5 nm off the grid and a via box that
# rounds below its minimum is refused.
proc gate_y {name side} {
  set inset [expr {[string match *nvt* [param $name type]] ? 0.7275 : 0.51}]
  return [on_grid [expr {[ring_y $name $side] - $side * $inset}]]
}

# Join the gate pads of fingers f1 to f2 with one m1 bar, bottom (-1) or top (1)
# The bar overlaps the pads of both the NMOS and the PMOS generators and keeps 0.2 um from the stripes.
proc gate_bar {name f1 f2 side {half 0.0925}} {
  set y [gate_y $name $side]
  rect m1 [expr {[stripe $name [expr {$f1 - 1}]] + 0.1}] [expr {$y - $half}] \
    [expr {[stripe $name $f2] - 0.1}] [expr {$y + $half}]
  return $y
}

# Tie the gate pad of finger f to the guard ring on the same side
proc tie_gate {name f side} {
  set x1 [expr {[stripe $name [expr {$f - 1}]] + 0.2}]
  set x2 [expr {[stripe $name $f] - 0.2}]
  set yp [expr {[param $name y] + $side * ([param $name w] / 2.0 + 0.3)}]
  set yr [ring_y $name $side]
  rect m1 $x1 [expr {min($yp, $yr)}] $x2 [expr {max($yp, $yr)}]
}

# Find the centre of a snake resistor's end contact, first (-1) or last (1)
# The snake's fingers sit at the width plus 0.48 um. An odd count ends at the top, an even one at the
# bottom. The 0.35 um generator puts its 2.16 um end contacts inside the length l of the end fingers,
# and the wider ones put them 1.08 um inside the outline.
proc resistor_end {name side} {
  set count [param $name nx]
  set x [expr {[param $name x] + $side * ($count - 1) / 2.0 * ([param $name w] + 0.48)}]
  set top [expr {$side > 0 && $count % 2 == 1}]
  if {[param $name w] < 0.5} {
    set reach [expr {[param $name l] / 2.0 - 1.08}]
    set y [expr {[param $name y] + ($top ? $reach : -$reach)}]
  } else {
    set y [expr {$top ? [edge $name top] - 1.08 : [edge $name bottom] + 1.08}]
  }
  return [list $x $y]
}

# Put metal 1 on a snake resistor's end contact
# The kit draws the ends of a snake on li only.
proc resistor_contact {name side} {
  lassign [resistor_end $name $side] x y
  box_um [expr {$x - 0.085}] [expr {$y - 0.85}] [expr {$x + 0.085}] [expr {$y + 0.85}]
  sky130::mcon_draw
  return [list $x $y]
}

# Wiring in tracks

# Draw an m2 track at height y
proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.19}] $x2 [expr {$y + 0.19}] }

# Draw an m2 stub between two heights
proc stub {x y1 y2} { rect m2 [expr {$x - 0.14}] [expr {min($y1, $y2)}] [expr {$x + 0.14}] [expr {max($y1, $y2)}] }

# Rise on m3 between two m2 shapes
# The line is as wide as the via2 pads, so that short rises leave no notch.
proc rise {x y1 y2} {
  via2 $x $y1
  via2 $x $y2
  rect m3 [expr {$x - 0.19}] [expr {min($y1, $y2)}] [expr {$x + 0.19}] [expr {max($y1, $y2)}]
}

# Take a terminal to its track: a via, an m2 stub to height ys, and a rise to yt
proc leg {x y ys yt} {
  via1 $x $y
  stub $x $y $ys
  rise $x $ys $yt
}

# List the source stripes of a matched row, the dummies' outer stripes included
proc row_sources {nf} {
  set stripes {0}
  for {set k 1} {$k < $nf} {incr k 2} { lappend stripes $k }
  return [lappend stripes $nf]
}

# Run stripes into the guard ring on the side without gate pads
# Without pads the diffusion ends 0.475 um inside the ring's centre line.
proc stripes_to_ring {name stripes side} {
  set yr [ring_y $name $side]
  set yd [expr {$yr - $side * 0.6}]
  foreach k $stripes {
    set x [stripe $name $k]
    rect m1 [expr {$x - 0.115}] [expr {min($yr, $yd)}] [expr {$x + 0.115}] [expr {max($yr, $yd)}]
    via1 $x $yr
  }
}

# Tie a stripe into the guard ring on the side without gate pads
proc stripe_to_ring {name k side} {
  set x [stripe $name $k]
  rect m1 [expr {$x - 0.115}] [expr {min([param $name y], [ring_y $name $side])}] \
    [expr {$x + 0.115}] [expr {max([param $name y], [ring_y $name $side])}]
}

# Join an inverter of one-finger devices: sources to their rings, drains, and gates on m1
# The NMOS has its gate pads on top and the PMOS below; the gates join on a line left of the NMOS source
# stripe, and the drain via sits 0.1 um low, clear of the NMOS gate pad. Returns the drain and gate lines' x.
proc join_inverter {nmos pmos} {
  stripe_to_ring $nmos 0 -1
  stripe_to_ring $pmos 0 1
  set x_drain [stripe $nmos 1]
  set y_drain [expr {[param $nmos y] - 0.1}]
  via1 $x_drain $y_drain
  via1 $x_drain [param $pmos y]
  path m2 0.14 $x_drain $y_drain $x_drain [param $pmos y]
  set y_n [gate_bar $nmos 1 1 1]
  set y_p [gate_bar $pmos 1 1 -1]
  set x_gate [expr {[stripe $nmos 0] - 0.45}]
  path m1 0.0925 [finger $nmos 1] $y_n $x_gate $y_n $x_gate $y_p [finger $pmos 1] $y_p
  return [list $x_drain $x_gate]
}

# Find the centre of strip k's end contact, bottom (-1) or top (1), in a straight resistor array, 0 at the left
proc strip_end {name k side} {
  set x [expr {[param $name x] + ($k - ([param $name nx] - 1) / 2.0) * ([param $name w] + 0.48)}]
  return [list $x [expr {[param $name y] + $side * ([param $name l] / 2.0 + 1.0)}]]
}

# Drop a via1 on a strip's end contact, widening its metal for the via
proc strip_via {name k side} {
  lassign [strip_end $name $k $side] x y
  rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
  via1 $x $y
  return [list $x $y]
}

# Cells

# Draw one block in a cell of its own
proc block {name} {
  load $name
  draw_$name
  save $name
}

# Write a drawn cell and its subcells, and its GDS
proc write_cell {name} {
  save $name
  writeall force
  gds write $name.gds
}

# Draw a block as the top cell of the run and write it
proc draw_cell {name} {
  cellname rename (UNNAMED) $name
  load $name
  draw_$name
  write_cell $name
}

# Read a drawn cell's outline as x1 y1 x2 y2
proc outline {cell} {
  load $cell
  select top cell
  lassign [box values] x1 y1 x2 y2
  select clear
  return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# Read the box of a port label in a drawn cell as x1 y1 x2 y2
# The first label of that name is taken; a port drawn in several pieces has one label each.
proc port_box {cell port} {
  load $cell
  select clear
  box 0 0 0 0
  findlabel $port
  lassign [box values] x1 y1 x2 y2
  if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} { error "no port $port in $cell" }
  return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}
