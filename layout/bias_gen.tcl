# Bias generator layout

source [file join [file dirname [info script]] lib.tcl]

# Wiring

# Draw an m2 bar at height y
proc bar {y x1 x2} { rect m2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}] }

# Draw an m2 drop between two heights
proc drop {x y1 y2} { rect m2 [expr {$x - 0.18}] [expr {min($y1, $y2)}] [expr {$x + 0.18}] [expr {max($y1, $y2)}] }

# Core array

# Draw the beta multiplier's core units on the vss rail
# One row of single-finger units, each in its own ring, the rings shared by neighbours. XMref sits at
# the centroid of the 16 wide units, XMfollower_leg beside the last of them, a dummy at each end.
proc draw_core {} {
  global core
  set pitch 13.43
  set x0 1.0
  set yc 7.285
  set pattern {D W W W W W W W W R W W W W W W W W F D}
  set core(y) $yc
  set core(names) {}
  set wide 0
  for {set i 0} {$i < [llength $pattern]} {incr i} {
    set kind [lindex $pattern $i]
    set name [dict get {D core_dummy W core_wide R core_ref F core_follower_leg} $kind]
    if {$kind eq "W"} { append name [incr wide] }
    if {$kind eq "D"} { append name $i }
    place $name sky130_fd_pr__nfet_01v8_lvt left [expr {$x0 + $i * $pitch}] bottom 0.235 \
      w 12 l 12 nf 1 guard 1 viagb 100
    via1 [param $name x] [ring_y $name -1]
    lappend core(names) [list $name $kind]
  }
  set core(right) [edge $name right]

  # Join the rings' bottom metal, which stops short of each corner
  rect m1 [expr {$x0 + 0.15}] 0.385 [expr {$core(right) - 0.15}] 0.615

  # Set the lines over the fingers
  set y_vn [gate_y core_ref 1]
  set y_vp [expr {$yc + 1.5}]
  set y_degen [expr {$yc - 2.0}]
  set y_low [expr {$yc - 4.5}]
  set y_high [expr {$yc + 4.5}]
  set core(y_vn) $y_vn
  set core(y_vp) $y_vp
  set core(y_degen) $y_degen

  # Tie each unit to its lines
  foreach entry $core(names) {
    lassign $entry name kind
    set xs [stripe $name 0]
    set xd [stripe $name 1]
    switch $kind {
      D {
        tie_gate $name 1 -1
        foreach x [list $xs $xd] { via1 $x $y_low; drop $x 0.5 $y_low }
      }
      W {
        gate_bar $name 1 1 1
        via1 [finger $name 1] $y_vn
        via1 $xs $y_degen
        via1 $xd $y_vp
      }
      R {
        gate_bar $name 1 1 1
        via1 [finger $name 1] $y_vn
        via1 $xs $y_low
        drop $xs 0.5 $y_low
        via1 $xd $y_high
        drop $xd $y_high $y_vn
      }
      F {
        gate_bar $name 1 1 1
        via1 [finger $name 1] $y_vn
        via1 $xs $y_low
        drop $xs 0.5 $y_low
        via1 $xd $y_high
        set core(x_follower_leg) $xd
        set core(y_follower_leg) $y_high
      }
    }
  }
  set x_first [finger core_wide1 1]
  bar $y_vn [expr {$x_first - 0.3}] $core(right)
  bar $y_vp [expr {[stripe core_wide1 1] - 0.18}] [expr {[stripe core_wide16 1] + 0.18}]
  bar $y_degen [expr {[stripe core_wide1 0] - 0.18}] $core(right)
}

# Place the level and degeneration resistors as one row of equal segments, a dummy at each end
# Magic extracts a 1.41 um snake of n segments of s um as n s - 0.93 n + 2.13 um, so 18 segments of
# 8.19 um give XRdegen's 132.8 um and 7 of 8.13 um give XRlevel's 52.5 um.
proc draw_resistors {} {
  global core
  set type sky130_fd_pr__res_high_po_1p41
  set pitch 1.89
  set x [expr {$core(right) + 1.0}]
  set yc $core(y)
  place res_dummy_left $type left $x centre $yc w 1.41 l 8.19 nx 1 guard 0
  place res_degen $type left [expr {$x + $pitch}] centre $yc w 1.41 l 8.19 nx 18 snake 1 guard 0
  place res_level $type left [expr {$x + 19 * $pitch}] centre $yc w 1.41 l 8.13 nx 7 snake 1 guard 0
  place res_dummy_right $type left [expr {$x + 26 * $pitch}] centre $yc w 1.41 l 8.19 nx 1 guard 0
  set core(right) [edge res_dummy_right right]

  # Short the dummies to the rail
  # A single segment has metal on its end contacts, which lie outside its body, unlike a snake's.
  foreach name {res_dummy_left res_dummy_right} {
    set x [param $name x]
    set yb [expr {$yc - 5.095}]
    set yt [expr {$yc + 5.095}]
    rect m1 [expr {$x - 0.115}] $yb [expr {$x + 0.115}] $yt
    via1 $x $yb
    drop $x 0.5 $yb
  }

  # Join degen to the wide units' sources, the far end to the rail
  lassign [resistor_contact res_degen -1] x y
  via1 $x $y
  drop $x $y $core(y_degen)
  bar $core(y_degen) [expr {$x - 5.0}] [expr {$x + 0.18}]
  lassign [resistor_contact res_degen 1] x y
  via1 $x $y
  drop $x 0.5 $y

  # Join the level resistor to vn and take vr up
  lassign [resistor_contact res_level 1] x y
  via1 $x $y
  drop $x $y $core(y_vn)
  bar $core(y_vn) [expr {$x - 50.0}] [expr {$x + 0.18}]
  lassign [resistor_contact res_level -1] x y
  via1 $x $y
  set core(x_vr) $x
  set core(y_vr) $y
}

# Decoupling

# Place the decoupling capacitor on its side at the left, over the core row, as two halves of six fingers
# Turned clockwise, stripe 0 is on top and the gate pads of the generator's top edge face right. One
# half of twelve 100 um fingers would hold n-diffusion more than 15 um from the ring (latch-up rule),
# so the halves share a ring through the middle.
proc draw_decoupler {} {
  global upper
  set params {-turn 90 w 100 l 4 nf 6 guard 1}
  place decouple_lower sky130_fd_pr__nfet_01v8_lvt left 1.0 bottom 14.5 {*}$params
  place decouple_upper sky130_fd_pr__nfet_01v8_lvt left 1.0 bottom [expr {[edge decouple_lower top] - 0.53}] {*}$params
  set cx [param decouple_lower x]

  # Tie every stripe to vss, down to the rail on m3
  set y_low [expr {[param decouple_lower y] - 3 * 4.29}]
  set y_high [expr {[param decouple_upper y] + 3 * 4.29}]
  foreach x {10 30 50 70 90} {
    foreach name {decouple_lower decouple_upper} {
      for {set k 0} {$k <= 6} {incr k} {
        set y [expr {[param $name y] + (3 - $k) * 4.29}]
        via1 $x $y
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
      }
    }
    drop $x $y_low $y_high
    rise $x 0.5 $y_low
  }

  # Join the gate pads of both halves on the right side
  set upper(x_damp) [on_grid [expr {$cx + 50.2975}]]
  rect m1 [expr {$cx + 50.205}] [expr {$y_low + 0.1}] [expr {$cx + 50.39}] [expr {$y_high - 0.1}]
}

# Common-mode buffer and start-up

# Tie a dummy finger's gate pad to the ring over its outer stripe
# The kit's tie between the stripes leaves a notch against the ring's corner metal.
proc tie_dummy {name f side} {
  if {$f == 1} {
    set x1 [expr {[stripe $name 0] - 0.115}]
    set x2 [expr {[stripe $name 1] - 0.2}]
  } else {
    set x1 [expr {[stripe $name [expr {$f - 1}]] + 0.2}]
    set x2 [expr {[stripe $name $f] + 0.115}]
  }
  set yp [expr {[param $name y] + $side * ([param $name w] / 2.0 + 0.3)}]
  set yr [ring_y $name $side]
  rect m1 $x1 [expr {min($yp, $yr)}] $x2 [expr {max($yp, $yr)}]
}

# Drop a vss drop from (x, y) to the vss track
proc to_vss {x y} {
  global upper
  via1 $x $y
  drop $x $upper(vss) $y
}

proc draw_buffer {} {
  global core upper
  set bottom 16.5
  set nmos sky130_fd_pr__nfet_01v8_lvt

  # Set the vss bar and the channel tracks under the PMOS rows
  set upper(vss) 15.6
  foreach {net y} {vcm 35.3 vg 36.1 start 36.9 vp_follower 37.7 vp 38.5 vcm_drive 39.3} { set upper($net) $y }

  # Place the damping resistor beside the capacitor's gate pads
  place damp sky130_fd_pr__res_high_po_2p85 left 105.0 centre 25.0 w 2.85 l 1 nx 1 guard 0
  set x [param damp x]
  via1 $x 26.5
  rise $x 26.5 $upper(vcm)
  via1 $x 23.5
  via1 $upper(x_damp) 23.5
  bar 23.5 $upper(x_damp) $x

  # Place the follower gate capacitor
  place gate_decouple $nmos left 110.0 bottom $bottom w 10 l 4 nf 2 guard 1 botc 0 viagb 100
  stripes_to_ring gate_decouple {0 1 2} -1
  gate_bar gate_decouple 1 2 1
  set x [finger gate_decouple 1]
  via1 $x [gate_y gate_decouple 1]
  rise $x [gate_y gate_decouple 1] $upper(vg)

  # Place the start-up sense and kick devices
  place start_sense $nmos left 123.0 bottom $bottom w 4 l 4 nf 1 guard 1 viagb 100
  to_vss [stripe start_sense 0] 18.5
  via1 [stripe start_sense 1] 20.5
  rise [stripe start_sense 1] 20.5 $upper(start)
  gate_bar start_sense 1 1 -1
  set x [finger start_sense 1]
  via1 $x [gate_y start_sense -1]
  rise $x $core(y_vn) [gate_y start_sense -1]

  place start_kick sky130_fd_pr__nfet_01v8 left 131.0 bottom $bottom w 1 l 1 nf 1 guard 1 viagb 100
  set y [param start_kick y]
  to_vss [stripe start_kick 0] $y
  via1 [stripe start_kick 1] $y
  rise [stripe start_kick 1] $y $upper(vp)
  set yg [gate_bar start_kick 1 1 1]
  set x [finger start_kick 1]
  via1 $x $yg
  bar $yg 130.72 [expr {$x + 0.18}]
  rise 130.9 $yg $upper(start)

  # Place the vcm sink
  place sink $nmos left 137.0 bottom $bottom w 12 l 2 nf 2 guard 1 viagb 100
  foreach k {0 2} { to_vss [stripe sink $k] 18.5 }
  set y [expr {[param sink y] + 3.0}]
  via1 [stripe sink 1] $y
  rise [stripe sink 1] $y $upper(vcm)
  gate_bar sink 1 2 -1
  set x [finger sink 1]
  via1 $x [gate_y sink -1]
  rise $x $core(y_vn) [gate_y sink -1]

  # Place the follower and its replica side by side
  place follower $nmos left 282.0 bottom $bottom w 16 l 2 nf 4 guard 1 viagb 100
  place replica $nmos left 294.0 bottom $bottom w 16 l 2 nf 2 guard 1 viagb 100
  set y_low [expr {[param follower y] - 3.0}]
  set y_high [expr {[param follower y] + 3.0}]
  strap follower {1 3} -3.0
  strap follower {0 2 4} 3.0
  rise [stripe follower 1] $y_low $upper(vcm_drive)
  rise [stripe follower 0] $y_high $upper(vcm)
  set yg [gate_bar follower 1 4 1]
  set x [finger follower 2]
  via1 $x $yg
  rise $x $yg $upper(vg)
  strap replica {0 2} -3.0
  bar $y_low [stripe replica 2] $core(x_vr)
  rise $core(x_vr) $core(y_vr) $y_low
  via1 [stripe replica 1] $y_high
  rise [stripe replica 1] $y_high $upper(vg)
  set yg [gate_bar replica 1 2 1]
  set x [finger replica 1]
  via1 $x $yg
  rise $x $yg $upper(vg)

  # Tie the rings to the vss track, and the bar to the rail
  foreach name {gate_decouple start_sense start_kick sink follower replica} {
    to_vss [param $name x] [ring_y $name -1]
  }
  bar $upper(vss) 104.0 321.0
  foreach x {112.0 180.0 265.0} { rise $x 0.5 $upper(vss) }

  # Take vr and vp_follower up from the core row
  via1 $core(x_vr) $core(y_vr)
  rise $core(x_follower_leg) $core(y_follower_leg) $upper(vp_follower)
}

# PMOS mirror

# Strap a PMOS row's sources to its ring and tie its end dummies, returning the gate bar's height
# The sources are stripe 0, every odd stripe and the last; they drop to the ring at the stripes given.
proc strap_sources {name dy drops} {
  set last [param $name nf]
  strap $name [row_sources $last] $dy
  foreach k $drops {
    set x [stripe $name $k]
    drop $x [expr {[param $name y] + $dy}] [ring_y $name 1]
    via1 $x [ring_y $name 1]
  }
  tie_dummy $name 1 1
  tie_dummy $name $last 1
  return [gate_bar $name 2 [expr {$last - 1}] -1]
}

# Place the diode row under the rail and the output row below it, on one centre line
# Diode row: dummy, XMdiode (A) and XMcopy (B) as A B B A in units of two fingers, dummy. Output row:
# dummy, XMout_cc (A), XMout_ota (B), XMout_tia (C) and XMout_disc (D) as A B C D D C B A, dummy.
proc draw_mirror {height} {
  global core upper
  set pmos sky130_fd_pr__pfet_01v8_lvt
  set xm 187.285
  place diode_row $pmos centre $xm top [expr {$height - 0.235}] w 12 l 16 nf 10 guard 1 viagt 100 viagb 100
  place output_row $pmos centre $xm bottom 40.0 w 12 l 8 nf 18 guard 1 viagt 100 viagb 100

  # Strap the diode row
  set yg_diode [strap_sources diode_row 3.5 {0 5 10}]
  strap diode_row {2 8} -3.5
  strap diode_row {4 6} -1.5

  # Strap the output row
  set yg_output [strap_sources output_row 4.0 {0 9 18}]

  # Bridge the output row's ring to the diode row's ring
  foreach x {125.0 195.0 250.0} {
    via1 $x [ring_y output_row 1]
    via1 $x [ring_y diode_row -1]
    drop $x [ring_y output_row 1] [ring_y diode_row -1]
  }

  # Take each output up to its pad on the top edge
  foreach {port stripes dy} {ib_cc {2 16} -3.5 ib_ota {4 14} -2.3 ib_tia {6 12} -1.1 ib_disc {8 10} 0.1} {
    strap output_row $stripes $dy
    set x [stripe output_row [lindex $stripes 0]]
    set y [expr {[param output_row y] + $dy}]
    via2 $x $y
    rect m3 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $height
    pin $port metal3 [expr {$x - 0.5}] [expr {$height - 1.0}] [expr {$x + 0.5}] $height
  }

  # Run vp from the core row up through both gate bars to the diode drains
  set x [stripe diode_row 8]
  via1 $x $yg_output
  via2 $x $yg_output
  via1 $x $yg_diode
  via2 $x $yg_diode
  rise $x $core(y_vp) [expr {[param diode_row y] - 3.5}]
  via2 $x $upper(vp)
  bar $upper(vp) [stripe start_kick 1] [expr {$x + 0.18}]
  set upper(x_vp) $x

  # Run vg from the copy's drains down to its track
  set x [stripe diode_row 6]
  rise $x $upper(vg) [expr {[param diode_row y] - 1.5}]
  bar $upper(vg) [finger gate_decouple 1] [expr {[stripe replica 1] + 0.18}]
}

# Follower bias mirror, shunt and start-up pull-up
# The mirror row is XMfollower_bias (B) and XMfollower_diode (A) as B A B, in units of two fingers.
proc draw_follower_bias {height width} {
  global core upper
  set top [expr {$height - 0.235}]
  place follower_mirror sky130_fd_pr__pfet_01v8 left 272.0 top $top w 16 l 4 nf 6 guard 1 viagt 100 viagb 100
  set y [param follower_mirror y]
  strap follower_mirror {0 2 4 6} 5.0
  foreach k {0 6} {
    set x [stripe follower_mirror $k]
    drop $x [expr {$y + 5.0}] [ring_y follower_mirror 1]
    via1 $x [ring_y follower_mirror 1]
  }
  set yg [gate_bar follower_mirror 1 6 -1]

  # Join the diode's drain to the gates
  set x [stripe follower_mirror 3]
  via1 $x [expr {$y - 5.0}]
  via1 $x $yg
  drop $x $yg [expr {$y - 5.0}]

  # Bring vp_follower up to the gates
  set x [finger follower_mirror 1]
  via1 $x $yg
  rise $x $upper(vp_follower) $yg
  bar $upper(vp_follower) $core(x_follower_leg) [expr {$x + 0.18}]

  # Take vcm_drive down to its bar and out to the right edge
  strap follower_mirror {1 5} -2.0
  set x [stripe follower_mirror 5]
  rise $x $upper(vcm_drive) [expr {$y - 2.0}]
  bar $upper(vcm_drive) [stripe follower 1] $width
  via2 [expr {$width - 0.5}] $upper(vcm_drive)
  pin vcm_drive metal3 [expr {$width - 1.0}] [expr {$upper(vcm_drive) - 0.5}] $width [expr {$upper(vcm_drive) + 0.5}]

  # Place the shunt right of the mirror
  place shunt sky130_fd_pr__pfet_01v8_lvt left 301.0 top $top w 12 l 0.35 nf 1 guard 1 viagt 100
  set y [param shunt y]
  set x [stripe shunt 0]
  via1 $x [expr {$y + 5.0}]
  drop $x [expr {$y + 5.0}] [ring_y shunt 1]
  via1 $x [ring_y shunt 1]
  set x [stripe shunt 1]
  via1 $x [expr {$y - 5.0}]
  rise $x $upper(vcm) [expr {$y - 5.0}]
  bar $upper(vcm) [param damp x] $width
  via2 [expr {$width - 0.5}] $upper(vcm)
  pin vcm metal3 [expr {$width - 1.0}] [expr {$upper(vcm) - 0.5}] $width [expr {$upper(vcm) + 0.5}]
  gate_bar shunt 1 1 1
  set yg [gate_bar shunt 1 1 -1]
  via1 [param shunt x] $yg
  bar $yg [param shunt x] $width
  via2 [expr {$width - 0.5}] $yg
  pin vcm_gate metal3 [expr {$width - 1.0}] [expr {$yg - 0.5}] $width [expr {$yg + 0.5}]

  # Place the start-up pull-up under the shunt, its gate on vss
  place start_up sky130_fd_pr__pfet_01v8_lvt left 298.0 bottom 40.0 w 0.42 l 20 nf 1 guard 1 viagt 100
  set y [param start_up y]
  set x [stripe start_up 0]
  via1 $x $y
  via1 $x [ring_y start_up 1]
  via1 $x [ring_y follower_mirror -1]
  drop $x $y [ring_y follower_mirror -1]
  set x [stripe start_up 1]
  via1 $x $y
  rise $x $upper(start) $y
  bar $upper(start) [stripe start_sense 1] [expr {$x + 0.18}]
  set yg [gate_bar start_up 1 1 -1]
  set x [finger start_up 1]
  via1 $x $yg
  rise $x $upper(vss) $yg
}

# Name an inner net for the benches' probes
proc name_net {name layer x y} {
  box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  label $name c $layer
}

# Draw the cell
cellname rename (UNNAMED) bias_gen
load bias_gen
draw_core
draw_resistors
set width [expr {$core(right) + 1.0}]
set height 70.115
draw_decoupler
draw_buffer
draw_mirror $height
draw_follower_bias $height $width

# Draw the rails and name the probed nets
pin vss metal2 0 0 $width 1
pin vdd metal2 0 [expr {$height - 1}] $width $height
name_net vn metal2 [expr {$core(x_vr) + 5.0}] $core(y_vn)
name_net vp metal2 [expr {$upper(x_vp) - 2.0}] $upper(vp)
name_net start metal2 200.0 $upper(start)

# Write the views
write_cell bias_gen
quit -noprompt
