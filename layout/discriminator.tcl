# Discriminator layout

source [file join [file dirname [info script]] lib.tcl]

# Wiring

# Take an m1 terminal up to its track
proc rise_from {x y yt} {
  via1 $x $y
  rise $x $y $yt
}

# Join stripes with one m2 bar at height y
proc strap_at {name stripes y} { strap $name $stripes [expr {$y - [param $name y]}] }

# Find the diffusion's bottom and top of a device drawn without pads on one side
proc diffusion {name side} {
  global device
  if {[dict exists $device($name) botc] && [param $name botc] == 0} {
    set bottom [expr {[ring_y $name -1] + 0.475}]
  } else {
    set bottom [expr {[ring_y $name 1] - 0.475 - [param $name w]}]
  }
  return [expr {$side < 0 ? $bottom : $bottom + [param $name w]}]
}

# Tie a lifted NMOS ring down to the vss rail
proc ring_down {name xs} {
  set y [ring_y $name -1]
  foreach x $xs {
    via1 $x $y
    stub $x 0.5 $y
  }
}

# Tie a PMOS ring and its source stripes up to the vdd rail
proc ring_up {name stripes x rail} {
  stripes_to_ring $name $stripes 1
  via1 $x [ring_y $name 1]
  rise $x [ring_y $name 1] $rail
}

# Join a diode's drain stripe k to its gate bar, and rise from there to its track
proc tie_diode {name k yt} {
  set yg [gate_y $name 1]
  set x [stripe $name $k]
  set xg [finger $name 1]
  set yd [expr {[diffusion $name 1] - 0.4}]
  via1 $xg $yg
  via1 $x $yd
  stub $x $yd $yg
  rect m2 [expr {min($x, $xg) - 0.14}] [expr {$yg - 0.18}] [expr {max($x, $xg) + 0.14}] [expr {$yg + 0.18}]
  rise $x $yg $yt
  return $yd
}

proc draw_discriminator {} {

  # Set the rows, the tracks and the rails
  # Devices with gate pads or drain vias near their bottom sit 2 um up, clear of the vss rail; the rest
  # ring onto it.
  # The tracks run above the devices, under the vdd rail.
  set gap 1.5
  set start 2.0
  set lifted 2.0
  set on_rail 0.235
  foreach {net y} {inm 24.8 l0 25.4 ib_disc 26.0 l2 26.6 l3 27.2} { set t($net) $y }
  foreach net {a second_b} { set t($net) $t(l0) }
  foreach net {out b} { set t($net) $t(ib_disc) }
  foreach net {fp second} { set t($net) $t(l2) }
  foreach net {fm c} { set t($net) $t(l3) }
  set height 28.8
  set rail [expr {$height - 0.5}]
  set native {sky130_fd_pr__nfet_03v3_nvt w 20 l 0.9 nf 10 guard 1 viagb 100}

  # Place the followers, dummy A A B B B B A A dummy
  # Fingers 2-3 and 8-9 are XMfollower_p (A), 4-7 XMfollower_m (B). The shared stripes and the dummies
  # sit on vdd, the followers' common drain.
  set name disc_follower
  place $name {*}[lrange $native 0 0] left $start bottom $lifted {*}[lrange $native 1 end]
  set y [param $name y]
  strap $name {0 1 3 5 7 9 10} 9.0
  strap $name {2 8} 7.5
  strap $name {4 6} 6.0
  foreach f {1 10} {
    gate_bar $name $f $f 1
    via1 [finger $name $f] [gate_y $name 1]
    stub [finger $name $f] [expr {$y + 9.0}] [gate_y $name 1]
  }
  rise [stripe $name 10] [expr {$y + 9.0}] $rail
  rise [stripe $name 2] [expr {$y + 7.5}] $t(fp)
  rise [stripe $name 6] [expr {$y + 6.0}] $t(fm)
  ring_down $name [list [stripe $name 0] [param $name x] [stripe $name 10]]

  # Bring inp in along the bottom gate pads, short and at the far end from the inverters
  set yg [gate_y $name -1]
  gate_bar $name 2 3 -1
  gate_bar $name 8 9 -1
  foreach f {2 9} { via1 [finger $name $f] $yg }
  rect m2 0.3 [expr {$yg - 0.18}] [expr {[finger $name 9] + 0.18}] [expr {$yg + 0.18}]
  via2 0.6 $yg
  pin inp metal3 0 [expr {$yg - 0.5}] 1.2 [expr {$yg + 0.5}]

  # Take inm from the top gate pads to the left edge
  gate_bar $name 4 7 1
  set x [finger $name 5]
  via1 $x [gate_y $name 1]
  stub $x [gate_y $name 1] $t(inm)
  track $t(inm) 0.3 [expr {$x + 0.14}]
  via2 0.6 $t(inm)
  pin inm metal3 0 [expr {$t(inm) - 0.8}] 1.2 [expr {$t(inm) + 0.2}]
  set left [expr {[edge $name right] + $gap}]

  # Place the follower sinks, A B B A
  # Stripes 0 and 4 are fp, 2 is fm, 1 and 3 the shared vss.
  set name disc_sink
  place $name sky130_fd_pr__nfet_01v8 left $left bottom $on_rail w 12 l 2 nf 4 guard 1 botc 0 viagb 100
  stripes_to_ring $name {1 3} -1
  set top [diffusion $name 1]
  strap_at $name {0 4} [expr {$top - 0.6}]
  rise [stripe $name 0] [expr {$top - 0.6}] $t(fp)
  rise_from [stripe $name 2] [expr {$top - 1.8}] $t(fm)
  gate_bar $name 1 4 1
  rise_from [finger $name 2] [gate_y $name 1] $t(ib_disc)
  set left [expr {[edge $name right] + $gap}]

  # Place the reference
  set name disc_bias
  place $name sky130_fd_pr__nfet_01v8 left $left bottom $on_rail w 8 l 2 nf 1 guard 1 botc 0 viagb 100
  stripes_to_ring $name {0} -1
  gate_bar $name 1 1 1
  set yg [gate_y $name 1]
  tie_diode $name 1 $t(ib_disc)
  set left [expr {[edge $name right] + $gap}]

  # Place the tail
  set name disc_tail
  place $name sky130_fd_pr__nfet_01v8 left $left bottom $on_rail w 16 l 2 nf 2 guard 1 botc 0 viagb 100
  stripes_to_ring $name {1} -1
  gate_bar $name 1 2 1
  rise_from [finger $name 1] [gate_y $name 1] $t(ib_disc)
  set y_tail 5.0
  strap_at $name {0 2} $y_tail
  set x_tail [stripe $name 0]
  track $t(ib_disc) 0.3 [expr {[finger $name 1] + 0.19}]
  via2 0.6 $t(ib_disc)
  pin ib_disc metal3 0 [expr {$t(ib_disc) - 0.2}] 1.2 [expr {$t(ib_disc) + 0.8}]
  set left [expr {[edge $name right] + $gap}]

  # Place the input pair, dummy A A B B B B A A dummy
  # Fingers 2-3 and 8-9 are XMpair_p (A), 4-7 XMpair_m (B). The shared stripes and the dummies sit on tail.
  set name disc_pair
  place $name {*}[lrange $native 0 0] left $left bottom $lifted {*}[lrange $native 1 end]
  set y [param $name y]
  strap_at $name {0 1 3 5 7 9 10} $y_tail
  rect m2 [expr {$x_tail - 0.18}] [expr {$y_tail - 0.18}] [stripe $name 0] [expr {$y_tail + 0.18}]
  strap $name {2 8} 7.5
  strap $name {4 6} 6.0
  rise [stripe $name 8] [expr {$y + 7.5}] $t(a)
  rise [stripe $name 4] [expr {$y + 6.0}] $t(b)
  ring_down $name [list [stripe $name 0] [param $name x] [stripe $name 10]]

  # Tie the dummy gates to tail from below
  set yg [gate_y $name -1]
  foreach f {1 10} {
    gate_bar $name $f $f -1
    via1 [finger $name $f] $yg
    stub [finger $name $f] $yg $y_tail
  }

  # Join the A gates below the pair and bring fp down to them
  gate_bar $name 2 3 -1
  gate_bar $name 8 9 -1
  foreach f {2 9} { via1 [finger $name $f] $yg }
  rect m2 [expr {[finger $name 2] - 0.18}] [expr {$yg - 0.18}] [expr {[finger $name 9] + 0.18}] [expr {$yg + 0.18}]
  rise [finger $name 2] $yg $t(fp)

  # Take the B gates up to fm
  gate_bar $name 4 7 1
  rise_from [finger $name 6] [gate_y $name 1] $t(fm)
  set left [expr {[edge $name right] + $gap}]

  # Draw the fp and fm tracks
  track $t(fp) [expr {[stripe disc_follower 2] - 0.19}] [expr {[finger $name 2] + 0.19}]
  track $t(fm) [expr {[stripe disc_follower 6] - 0.19}] [expr {[finger $name 6] + 0.19}]

  # Place the diode loads, a | b
  # Stripe 0 is a, 2 is b, 1 the shared vdd; each gate pad joins its own drain below.
  set pmos {sky130_fd_pr__pfet_01v8_lvt l 1.5 nf 2 guard 1 topc 0 viagt 100}
  set name disc_load
  place $name {*}[lrange $pmos 0 0] left $left bottom $lifted w 6 {*}[lrange $pmos 1 end]
  ring_up $name {1} [stripe $name 1] $rail
  set yg [gate_y $name -1]
  set yd [expr {[diffusion $name -1] + 0.4}]
  foreach {f k net} {1 0 a 2 2 b} {
    gate_bar $name $f $f -1
    set xs [stripe $name $k]
    via1 [finger $name $f] $yg
    via1 $xs $yd
    stub $xs $yd $yg
    rect m2 [expr {min($xs, [finger $name $f]) - 0.14}] [expr {$yg - 0.18}] \
      [expr {max($xs, [finger $name $f]) + 0.14}] [expr {$yg + 0.18}]
    rise $xs $yd $t($net)
  }
  set x_a [stripe disc_pair 8]
  set x_b [stripe disc_pair 4]
  set left [expr {[edge $name right] + $gap}]

  # Place the copies, second | c
  # Finger 1 is XMcopy_p (gate a, drain second), finger 2 XMcopy_m (gate b, drain c).
  set name disc_copy
  place $name {*}[lrange $pmos 0 0] left $left bottom $lifted w 12 {*}[lrange $pmos 1 end]
  ring_up $name {1} [stripe $name 1] $rail
  set yg [gate_y $name -1]
  gate_bar $name 1 1 -1
  gate_bar $name 2 2 -1
  rise_from [finger $name 1] $yg $t(a)
  rise_from [finger $name 2] $yg $t(b)
  set ym [expr {([diffusion $name -1] + [diffusion $name 1]) / 2.0}]
  rise_from [stripe $name 0] $ym $t(second)
  rise_from [stripe $name 2] $ym $t(c)
  track $t(a) [expr {$x_a - 0.19}] [expr {[finger $name 1] + 0.19}]
  track $t(b) [expr {$x_b - 0.19}] [expr {[finger $name 2] + 0.19}]
  set x_second [stripe $name 0]
  set x_c [stripe $name 2]
  set left [expr {[edge $name right] + $gap}]

  # Place XMturn and XMpull, c | second
  # Stripe 0 is c, the diode's drain, 2 is second, 1 the shared vss; both gates are c.
  set name disc_turn
  place $name sky130_fd_pr__nfet_01v8 left $left bottom $on_rail w 4 l 2 nf 2 guard 1 botc 0 viagb 100
  stripes_to_ring $name {1} -1
  gate_bar $name 1 2 1
  set xs [stripe $name 0]
  set yd [tie_diode $name 0 $t(c)]
  rise_from [stripe $name 2] $yd $t(second)
  track $t(c) [expr {$x_c - 0.19}] [expr {$xs + 0.19}]
  set left [expr {[edge $name right] + $gap}]

  # Place the inverters, each NMOS beside its PMOS
  # Sources run into the rings on the side without gate pads; each drain leaves 0.9 um to the right,
  # clear of the gate's rise.
  set nmos {sky130_fd_pr__nfet_01v8 l 0.15 nf 1 guard 1 botc 0 viagb 100}
  set pmos {sky130_fd_pr__pfet_01v8 l 0.15 nf 1 guard 1 topc 0 viagt 100}
  foreach {stage wn wp input output} {1 0.5 1 second second_b 2 1 2 second_b out} {
    set n disc_inv${stage}n
    set p disc_inv${stage}p
    place $n {*}[lrange $nmos 0 0] left $left bottom $lifted w $wn {*}[lrange $nmos 1 end]
    set left [expr {[edge $n right] + $gap}]
    place $p {*}[lrange $pmos 0 0] left $left bottom $lifted w $wp {*}[lrange $pmos 1 end]
    set left [expr {[edge $p right] + $gap}]

    # Tie the sources
    stripes_to_ring $n {0} -1
    ring_down $n [list [stripe $n 0]]
    ring_up $p {0} [expr {[param $p x] - 0.8}] $rail

    # Wire the gates and drains
    gate_bar $n 1 1 1
    rise_from [finger $n 1] [gate_y $n 1] $t($input)
    gate_bar $p 1 1 -1
    rise_from [finger $p 1] [gate_y $p -1] $t($input)
    foreach name [list $n $p] {
      set xs [stripe $name 1]
      set ym [expr {([diffusion $name -1] + [diffusion $name 1]) / 2.0}]
      set xo [expr {[param $name x] + 0.9}]
      via1 $xs $ym
      rect m2 [expr {$xs - 0.14}] [expr {$ym - 0.18}] [expr {$xo + 0.14}] [expr {$ym + 0.18}]
      rise $xo $ym $t($output)
    }
    set x_in($stage) [finger $n 1]
    set x_in_end($stage) [finger $p 1]
    set x_out($stage) [expr {[param $n x] + 0.9}]
    set x_out_end($stage) [expr {[param $p x] + 0.9}]
  }

  # Draw the output-side tracks
  # second reaches the first inverter from the copy and the pull; second_b joins the stages.
  set width [expr {$left + 1.5}]
  track $t(second) [expr {$x_second - 0.19}] [expr {$x_in_end(1) + 0.19}]
  track $t(second_b) [expr {$x_out(1) - 0.19}] [expr {$x_in_end(2) + 0.19}]
  track $t(out) [expr {$x_out(2) - 0.19}] [expr {$width - 0.3}]
  via2 [expr {$width - 0.6}] $t(out)
  pin out metal3 [expr {$width - 1.2}] [expr {$t(out) - 0.5}] $width [expr {$t(out) + 0.5}]

  # Draw the rails
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 [expr {$height - 1}] $width $height
}

# Draw the block
draw_cell discriminator
quit -noprompt
