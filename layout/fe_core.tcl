# Front-end core layout

source [file join [file dirname [info script]] lib.tcl]

# Matched rows

# Split a row's unit pattern into drain stripe lists
proc row_drains {pattern} {
  set lists [dict create A {} B {} C {}]
  for {set i 0} {$i < [llength $pattern]} {incr i} {
    dict lappend lists [lindex $pattern $i] [expr {2 * $i + 2}]
  }
  return $lists
}

# Run an m2 drop with a via1 on the ring it crosses
proc row_drop {name k y1 y2 side} {
  set x [stripe $name $k]
  via1 $x [ring_y $name $side]
  rect m2 [expr {$x - 0.18}] [expr {min($y1, $y2)}] [expr {$x + 0.18}] [expr {max($y1, $y2)}]
}

proc draw_rows {} {
  set width 118.5
  set height 24.85
  set xp [expr {1.5 + 58.085}]
  set yp 17.25
  set yn 6.1

  # Place the rows in units of two fingers, dummies at both ends
  # PMOS: MPB (A, drain in) and the subtraction source (B, drain n), 2:1. NMOS: the mirror input (A, drain
  # and gate m), the copy (B, drain n) and the high-gain sum copy (C), 4:2:1. Each group has its centroid at
  # its middle. The NMOS row ends under the PMOS row's right end.
  set unit_p {A B A A B A}
  set unit_n {A B A C A B A}
  place rows_p sky130_fd_pr__pfet_01v8 centre $xp centre $yp w 8 l 2 nf 50 guard 1 viagb 100 viagt 100
  place rows_n sky130_fd_pr__nfet_01v8 right [expr {$xp + 58.085}] centre $yn w 5 l 1.5 nf 44 guard 1 viagb 100 viagt 100
  set drains_p [row_drains [concat $unit_p $unit_p $unit_p $unit_p]]
  set drains_n [row_drains [concat $unit_n $unit_n $unit_n]]

  # Draw the rails
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 [expr {$height - 1}] $width $height

  # Strap the PMOS row
  strap rows_p [row_sources 50] 2.5
  strap rows_p [dict get $drains_p A] -1.0
  strap rows_p [dict get $drains_p B] -2.2
  gate_bar rows_p 2 49 -1
  tie_gate rows_p 1 1
  tie_gate rows_p 50 1
  foreach k {3 13 25 37 47} { row_drop rows_p $k [expr {$yp + 2.5}] [expr {$height - 0.5}] 1 }

  # Strap the NMOS row
  strap rows_n [row_sources 44] -1.5
  strap rows_n [dict get $drains_n A] 1.6
  strap rows_n [dict get $drains_n B] 0.8
  strap rows_n [dict get $drains_n C] -0.4
  gate_bar rows_n 2 43 1
  tie_gate rows_n 1 -1
  tie_gate rows_n 44 -1
  foreach k {3 15 29 41} { row_drop rows_n $k [expr {$yn - 1.5}] 0.5 -1 }

  # Place the low-gain sum copy beside the row's left end
  place rows_copy_low sky130_fd_pr__nfet_01v8 right [expr {[edge rows_n left] - 1.5}] centre $yn w 3.75 l 1.5 nf 1 guard 1 botc 0 viagb 100
  via1 [stripe rows_copy_low 0] [expr {$yn - 1.5}]
  row_drop rows_copy_low 0 [expr {$yn - 1.5}] 0.5 -1
  set xg [finger rows_copy_low 1]
  set yg [gate_bar rows_copy_low 1 1 1]
  via1 $xg $yg
  rect m2 [expr {$xg - 0.18}] [expr {$yn + 1.42}] [expr {$xg + 0.18}] $yg

  # Take both sum copies' drains and m down to the bottom edge
  # drain_low runs under the NMOS row's left end to a drop clear of the other two.
  set xd [stripe rows_copy_low 1]
  set xdl 55.0
  via1 $xd [expr {$yn - 0.4}]
  via2 $xd [expr {$yn - 0.4}]
  path m3 0.25 $xd [expr {$yn - 0.4}] $xd 2.5 $xdl 2.5 $xdl 0.25
  rect m3 [expr {$xdl - 0.25}] 0 [expr {$xdl + 0.25}] 0.25
  pin drain_low metal3 [expr {$xdl - 0.5}] 0 [expr {$xdl + 0.5}] 1.2
  foreach {port k dy} {drain_high 22 -0.4 m 24 1.6} {
    set x [stripe rows_n $k]
    via2 $x [expr {$yn + $dy}]
    rect m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$yn + $dy}]
    pin $port metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.2
  }

  # Join the mirror gate line to its drains
  set xg [expr {[stripe rows_n 2] + 0.9}]
  via1 $xg [expr {$yn + 2.8}]
  rect m2 [expr {$xg - 0.18}] [expr {$yn + 1.5}] [expr {$xg + 0.18}] [expr {$yn + 2.95}]

  # Bring in and m out to the left edge
  set xl [stripe rows_p 2]
  rect m2 0 [expr {$yp - 1.25}] $xl [expr {$yp - 0.75}]
  via2 1.0 [expr {$yp - 1.0}]
  pin in metal3 0 [expr {$yp - 1.5}] 1.5 [expr {$yp - 0.5}]
  set xl [stripe rows_n 2]
  rect m2 0 [expr {$yn + 1.42}] $xl [expr {$yn + 1.78}]
  via2 1.0 [expr {$yn + 1.6}]
  pin m metal3 0 [expr {$yn + 1.1}] 1.5 [expr {$yn + 2.1}]

  # Join both copy drains to n at the right edge
  set xv [expr {$width - 0.7}]
  rect m2 [stripe rows_p [lindex [dict get $drains_p B] end]] [expr {$yp - 2.38}] [expr {$xv + 0.18}] [expr {$yp - 2.02}]
  rect m2 [stripe rows_n [lindex [dict get $drains_n B] end]] [expr {$yn + 0.62}] [expr {$xv + 0.18}] [expr {$yn + 0.98}]
  via2 $xv [expr {$yp - 2.2}]
  via2 $xv [expr {$yn + 0.8}]
  rect m3 [expr {$xv - 0.25}] [expr {$yn + 0.5}] [expr {$xv + 0.25}] [expr {$yp - 1.9}]
  pin n metal3 [expr {$width - 1.5}] [expr {$yn + 0.3}] $width [expr {$yn + 1.3}]

  # Take the source gate line pb down to the bottom edge
  set xb [expr {[stripe rows_p 1] + 0.6}]
  set yb [expr {$yp - 4.3}]
  via1 $xb $yb
  via2 $xb $yb
  rect m3 [expr {$xb - 0.25}] 0 [expr {$xb + 0.25}] $yb
  pin pb metal3 [expr {$xb - 0.5}] 0 [expr {$xb + 0.5}] 1.2
}

# Input stage of the current conveyor

# Drop a via1 column on each stripe
proc stripe_vias {name stripes y1 y2} {
  foreach k $stripes {
    set x [stripe $name $k]
    via_box via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
  }
}

# List the stripes from k1 to k2 in steps of two
proc every_other {k1 k2} {
  set ks {}
  for {set k $k1} {$k <= $k2} {incr k 2} { lappend ks $k }
  return $ks
}

# Draw the block with its lower-left corner at (0, 0)
proc draw_input_stage {} {
  set x0 1.0
  set y0 0.235

  # Place the booster and both resistors on the vss rail
  # A cell's outline lies 0.265 um outside its ring's centre line, so each bottom ring runs along the rail.
  place in_mb sky130_fd_pr__nfet_01v8 left $x0 bottom $y0 w 10 l 0.5 nf 40 guard 1 botc 0 viagb 100
  set xrl [expr {$x0 + 2 * [param in_mb hx] + 1.5}]
  place in_rlimit sky130_fd_pr__res_high_po_1p41 left $xrl bottom $y0 w 1.41 l 5.6 guard 1 viagb 100
  set xrg [expr {$xrl + 2 * [param in_rlimit hx] + 1.5}]

  # The snake's bends extract 3.51 um short of six segments, so each segment is 7.75 um for l = 43 um.
  place in_rg sky130_fd_pr__res_high_po_0p35 left $xrg bottom $y0 w 0.35 l 7.75 nx 6 snake 1 guard 1 viagb 100

  # Place the common gate above the booster
  set y [expr {$y0 + 2 * [param in_mb hy] + 1.5}]
  place in_cg sky130_fd_pr__pfet_01v8_lvt left $x0 bottom $y w 5 l 0.35 nf 32 guard 1 viagt 100

  # Stack the four load cells
  set y [expr {$y + 2 * [param in_cg hy] + 1.5}]
  foreach i {1 2 3 4} {
    place in_load$i sky130_fd_pr__pfet_01v8_lvt left $x0 bottom $y w 2 l 2 nf 20 guard 1 botc 0 viagb 100
    set y [expr {$y + 2 * [param in_load$i hy] + 1.5}]
  }

  # Place the coupling capacitor as four units on a fixed grid
  # The grid is that of 70 um units, which abut in columns and keep 0.44 um between rows (capm spacing).
  # The generator stops at 30 um unless told otherwise, and the kit's rules set no maximum.
  set xc 51.6
  set yc 4.3
  set cw 71.86
  set ch 70.84
  set side 70
  foreach {name column row} {in_cc1 0 0 in_cc2 1 0 in_cc3 0 1 in_cc4 1 1} {
    place $name sky130_fd_pr__cap_mim_m3_1 left [expr {$xc + $column * $cw}] bottom [expr {$yc + $row * $ch}] \
      w $side l $side wmax 70 lmax 70
  }
  set ytop [expr {$yc + 2 * $ch - 0.44}]
  set hb [expr {$ytop + 2.5}]
  set wb [expr {$xc + 2 * $cw + 2.28}]

  # Place the limit capacitor under the vdd rail
  place in_limit_cap sky130_fd_pr__pfet_01v8_lvt left $x0 bottom 0 w 100 l 4 nf 6 guard 1 viagt 100
  move_device in_limit_cap 0 [expr {$hb - 0.235 - 2 * [param in_limit_cap hy]}]

  # Draw the rails
  pin vss metal2 0 0 $wb 1
  pin vdd metal2 0 [expr {$hb - 1}] $wb $hb

  # Tie the resistor rings to vss
  via1 [param in_rlimit x] [ring_y in_rlimit -1]
  foreach dx {-1.5 1.5} { via1 [expr {[param in_rg x] + $dx}] [ring_y in_rg -1] }

  # Strap the booster's sources to the rail and its drains to drive
  stripes_to_ring in_mb [every_other 0 40] -1
  set yd [expr {[ring_y in_mb -1] + 0.475}]
  stripe_vias in_mb [every_other 1 39] [expr {$yd + 5.6}] [expr {$yd + 6.9}]
  set xdv [expr {$xrl - 0.1}]
  rect m2 0 [expr {$yd + 5.45}] [expr {$xdv + 0.3}] [expr {$yd + 7.05}]
  pin drive metal3 0 [expr {$yd + 5.45}] 1.6 [expr {[ring_y in_mb 1] + 0.7}]
  via_box via2 0.3 [expr {$yd + 5.7}] 1.3 [expr {$yd + 6.8}]

  # Run drive down to the limit resistor
  set xrlc [param in_rlimit x]
  set yrlc [param in_rlimit y]
  rect m2 [expr {$xdv - 0.3}] 1.35 [expr {$xdv + 0.3}] [expr {$yd + 5.5}]
  rect m2 [expr {$xdv - 0.3}] 1.35 [expr {$xrlc + 0.3}] 1.95
  via1 $xrlc 1.65

  # Bring out both ends of the gate resistor
  set ylo [expr {[param in_rg y] - [param in_rg hy] + 0.83}]
  foreach side {-1 1} {
    set xt [lindex [resistor_contact in_rg $side] 0]
    via1 $xt [expr {$ylo + 0.5}]
    rect m2 [expr {$xt - 0.2}] [expr {$ylo + 0.35}] [expr {$xt + 0.2}] [expr {$ylo + 1.75}]
    via2 $xt [expr {$ylo + 1.5}]
    set xhead($side) $xt
  }
  set yfo [expr {$ylo + 1.5}]
  rect m3 0 [expr {$yfo - 0.3}] [expr {$xhead(-1) + 0.3}] [expr {$yfo + 0.3}]
  pin fo_rg metal3 0 [expr {$yfo - 0.6}] 1.6 [expr {$yfo + 0.6}]

  # Join the booster gate, Rg and the bottom plates
  set ybo [gate_bar in_mb 1 [param in_mb nf] 1 0.115]
  set xb [finger in_mb 40]
  via1 $xb $ybo
  rect m2 [expr {$xb - 0.2}] [expr {$ybo - 0.18}] [expr {$xb + 1.5}] [expr {$ybo + 0.18}]
  via2 [expr {$xb + 1.3}] $ybo
  rect m3 [expr {$xb + 1.0}] [expr {$ybo - 0.3}] [expr {$xc + 1.0}] [expr {$ybo + 0.3}]
  rect m3 [expr {$xhead(1) - 0.3}] [expr {$yfo - 0.3}] [expr {$xhead(1) + 0.3}] [expr {$ybo + 0.3}]

  # Run limit up from the resistor's top end
  set xlim [expr {$xrg - 0.75}]
  via1 $xrlc [expr {$yrlc + 4.25}]
  rect m2 [expr {$xrlc - 0.2}] [expr {$yrlc + 4.05}] [expr {$xlim + 0.25}] [expr {$yrlc + 4.45}]
  rect m2 [expr {$xlim - 0.25}] [expr {$yrlc + 4.05}] [expr {$xlim + 0.25}] [expr {$ybo + 2.05}]
  via2 $xlim [expr {$ybo + 1.75}]

  # Join the common gate's gate pads to the gate pad
  gate_bar in_cg 1 [param in_cg nf] 1 0.115
  set ygc [gate_bar in_cg 1 [param in_cg nf] -1 0.115]
  for {set f 1} {$f <= 32} {incr f 2} { via1 [finger in_cg $f] $ygc }
  set xcg [expr {[stripe in_cg 32] + 0.3}]
  rect m2 0 [expr {$ygc - 1.2}] $xcg [expr {$ygc + 0.18}]
  pin gate metal3 0 [expr {$ygc - 1.2}] 1.6 [expr {$ygc + 0.15}]
  via_box via2 0.3 [expr {$ygc - 1.0}] 1.3 [expr {$ygc - 0.1}]

  # Strap the common gate's drains to m
  set ycc [param in_cg y]
  stripe_vias in_cg [every_other 1 31] [expr {$ycc - 2.12}] [expr {$ycc - 0.52}]
  rect m2 [expr {[stripe in_cg 1] - 0.2}] [expr {$ycc - 2.17}] 49.5 [expr {$ycc - 0.47}]

  # Strap the common gate's sources to in
  stripe_vias in_cg [every_other 0 32] [expr {$ycc + 0.48}] [expr {$ycc + 2.23}]
  rect m2 0 [expr {$ycc + 0.43}] $xcg [expr {$ycc + 2.28}]
  rect m3 0 [expr {$ycc + 0.43}] $xcg [expr {$ycc + 2.28}]
  pin in metal3 0 [expr {$ycc + 0.28}] 1.6 [expr {$ycc + 2.48}]
  via_box via2 0.3 [expr {$ycc + 0.63}] 10.5 [expr {$ycc + 2.08}]
  via_box via3 11.5 [expr {$ycc + 0.68}] 22.0 [expr {$ycc + 2.03}]

  # Tie the common gate's ring to the first load's ring
  set yr0 [ring_y in_cg 1]
  set yr1 [ring_y in_load1 -1]
  for {set k 0} {$k <= 32} {incr k 4} { via1 [stripe in_cg $k] $yr0 }
  rect m2 1.5 [expr {$yr0 - 0.2}] 48.0 [expr {$yr1 + 0.4}]

  # Strap each load to vdd, drive and pl
  set xdr 28.7
  set xpl 50.4
  foreach i {1 2 3 4} {
    set name in_load$i
    set rb [ring_y $name -1]
    set yl [expr {$rb + 0.475}]
    stripes_to_ring $name [every_other 0 20] -1
    rect m2 1.5 [expr {$rb - 0.4}] 48.0 [expr {$rb + 0.4}]
    stripe_vias $name [every_other 1 19] [expr {$yl + 0.6}] [expr {$yl + 1.2}]
    rect m2 [expr {[stripe $name 0] - 0.2}] [expr {$yl + 0.55}] [expr {[stripe $name 20] + 0.2}] [expr {$yl + 1.25}]
    via_box via2 [expr {$xdr - 0.14}] [expr {$yl + 0.6}] [expr {$xdr + 0.14}] [expr {$yl + 1.2}]
    set ygl [gate_bar $name 1 [param $name nf] 1 0.115]
    set xf [finger $name 20]
    via1 $xf $ygl
    rect m2 [expr {$xf - 0.2}] [expr {$ygl - 0.18}] [expr {$xpl + 0.2}] [expr {$ygl + 0.18}]
    foreach xv {3.7 15.7} {
      via_box via2 [expr {$xv + 0.2}] [expr {$rb - 0.25}] [expr {$xv + 1.8}] [expr {$rb + 0.25}]
    }
    set ydtop [expr {$yl + 1.25}]
  }

  # Run drive from the booster up through the loads
  via_box via2 [expr {$xdr - 0.14}] [expr {$yd + 5.8}] [expr {$xdr + 0.14}] [expr {$yd + 6.7}]
  rect m3 [expr {$xdr - 0.3}] [expr {$yd + 5.5}] [expr {$xdr + 0.3}] $ydtop

  # Strap the limit capacitor's stripes to vdd
  set ylc [param in_limit_cap y]
  for {set j 0} {$j < 5} {incr j} {
    set yj [expr {$ylc - 43.0 + $j * 21.0}]
    stripe_vias in_limit_cap {0 1 2 3 4 5 6} [expr {$yj + 0.2}] [expr {$yj + 1.8}]
    rect m2 [expr {[stripe in_limit_cap 0] - 0.2}] $yj [expr {[stripe in_limit_cap 6] + 0.2}] [expr {$yj + 2.0}]
    foreach xv {3.7 15.7} {
      via_box via2 [expr {$xv + 0.2}] [expr {$yj + 0.3}] [expr {$xv + 1.8}] [expr {$yj + 1.7}]
    }
  }
  for {set k 0} {$k <= 6} {incr k} { via1 [stripe in_limit_cap $k] [ring_y in_limit_cap 1] }

  # Run the vdd straps from the first load up to the rail
  foreach xv {3.7 15.7} {
    rect m3 $xv [expr {$yr0 - 0.2}] [expr {$xv + 2.0}] $hb
    via_box via2 [expr {$xv + 0.2}] [expr {$yr0 + 0.1}] [expr {$xv + 1.8}] [expr {$yr1 - 0.1}]
    via_box via2 [expr {$xv + 0.2}] [expr {$hb - 0.8}] [expr {$xv + 1.8}] [expr {$hb - 0.2}]
  }

  # Join both gate bars of the limit capacitor to limit
  # The top bar leaves sideways and drops below the rail before its via.
  set xgl [finger in_limit_cap 6]
  set ycb [gate_bar in_limit_cap 1 [param in_limit_cap nf] -1 0.115]
  via1 $xgl $ycb
  rect m2 [expr {$xgl - 0.2}] [expr {$ycb - 0.18}] [expr {$xlim + 0.3}] [expr {$ycb + 0.18}]
  via2 $xlim $ycb
  set ygt [gate_bar in_limit_cap 1 [param in_limit_cap nf] 1 0.115]
  set xe [expr {[param in_limit_cap x] + [param in_limit_cap hx] + 0.5}]
  rect m1 [expr {[stripe in_limit_cap 6] - 0.1}] [expr {$ygt - 0.115}] [expr {$xe + 0.15}] [expr {$ygt + 0.115}]
  rect m1 [expr {$xe - 0.15}] [expr {$ygt - 1.5}] [expr {$xe + 0.15}] [expr {$ygt + 0.115}]
  via1 $xe [expr {$ygt - 1.2}]
  rect m2 [expr {$xe - 0.2}] [expr {$ygt - 1.38}] [expr {$xlim + 0.3}] [expr {$ygt - 1.02}]
  via2 $xlim [expr {$ygt - 1.2}]
  rect m3 [expr {$xlim - 0.3}] [expr {$ybo + 1.55}] [expr {$xlim + 0.3}] [expr {$ygt - 0.9}]

  # Join the top plates on m4 and the bottom plates on one m3 sheet
  # A top plate's m4 stops 0.395 um inside its unit, and 1.855 um on the side of the bottom plate's strip.
  set hx [param in_cc1 hx]
  set hy [param in_cc1 hy]
  foreach lower {in_cc1 in_cc2} upper {in_cc3 in_cc4} {
    set x1 [expr {[param $lower x] - $hx + 0.395}]
    set x2 [expr {[param $lower x] + $hx - 1.855}]
    rect m4 $x1 [expr {[param $lower y] + $hy - 0.5}] $x2 [expr {[param $upper y] - $hy + 0.5}]
    rect m4 $x1 [expr {[param $upper y] + $hy - 0.5}] $x2 [expr {$ytop + 0.5}]
  }
  rect m3 $xc $yc [expr {$xc + 2 * $cw}] $ytop
  set xt1 [expr {$xc + 0.395}]
  rect m4 $xt1 [expr {$ytop + 0.3}] $wb $hb

  # Bring the in net to both edges
  rect m4 0 [expr {$ycc - 1.9}] [expr {$xt1 + 1.0}] [expr {$ycc + 2.9}]
  via_box via3 [expr {$wb - 1.1}] [expr {$ytop + 0.5}] [expr {$wb - 0.1}] [expr {$hb - 0.2}]
  pin in metal3 [expr {$wb - 1.2}] [expr {$ytop + 0.3}] $wb $hb

  # Run m along the bottom to the right edge
  set xm 49.3
  rect m2 [expr {$xm - 0.2}] 1.5 [expr {$xm + 0.2}] [expr {$ycc - 0.47}]
  rect m2 [expr {$xm - 0.2}] 1.5 $wb 2.0
  via_box via2 [expr {$wb - 1.0}] 1.61 [expr {$wb - 0.3}] 1.89
  pin m metal3 [expr {$wb - 1.2}] 1.1 $wb 2.3

  # Run pl along the bottom and up the right edge
  rect m2 [expr {$xpl - 0.2}] 3.1 [expr {$xpl + 0.2}] [expr {$ygl + 0.18}]
  rect m2 [expr {$xpl - 0.2}] 3.1 [expr {$wb - 0.6}] 3.6
  rect m2 [expr {$wb - 1.2}] 3.1 [expr {$wb - 0.6}] 6.2
  via_box via2 [expr {$wb - 1.04}] 5.3 [expr {$wb - 0.76}] 5.9
  pin pl metal3 [expr {$wb - 1.2}] 5.0 $wb 6.2
}

# Bias lines of the mirror copy

# Strap every stripe of a MOS capacitor to both ring sides at height dy
proc strap_to_ring {name dy} {
  set y [expr {[param $name y] + $dy}]
  set xl [ring_x $name -1]
  set xr [ring_x $name 1]
  for {set k 0} {$k <= [param $name nf]} {incr k} { via1 [stripe $name $k] $y }
  via1 $xl $y
  via1 $xr $y
  path m2 0.18 $xl $y $xr $y
}

proc draw_bias_lines {} {
  set gap 1.5
  set cap_type sky130_fd_pr__pfet_01v8_lvt

  # Place the pb filter capacitor at the left
  place bias_cap_pb $cap_type left 0 bottom 0 \
    w 100 l 4 nf 5 guard 1 viagl 100 viagr 100
  set col_left [expr {[edge bias_cap_pb right] + $gap}]
  set top [edge bias_cap_pb top]

  # Place the mirror, same orientation
  # The rings sit on the middle of the vss rail, so every ring drops its vias straight onto it.
  set nmos {w 2 l 1 nf 1 guard 1 viagb 100}
  set left $col_left
  foreach name {bias_turn bias_ref bias_turn_load} {
    place $name sky130_fd_pr__nfet_01v8 left $left bottom 0.235 {*}$nmos
    set left [expr {[edge $name right] + $gap}]
  }
  set col_right [edge bias_turn_load right]

  # Place the pl filter capacitor at the right
  place bias_cap_pl $cap_type left [expr {$col_right + $gap}] bottom 0 \
    w 100 l 4 nf 2 guard 1 viagl 100 viagr 100
  set width [edge bias_cap_pl right]

  # Place the filter resistors at the top of the column
  # Each of the three segments is 1.3 um longer than l/3, since Magic counts the snake's two
  # bends 3.9 um short and extracts l = 200 um from this drawing.
  set res {w 0.35 l 67.97 nx 3 snake 1 guard 1 viagb 100}
  set res_type sky130_fd_pr__res_high_po_0p35
  place bias_res_pb $res_type left $col_left top $top {*}$res
  place bias_res_pl $res_type right $col_right top $top {*}$res
  set pmos_top [expr {[edge bias_res_pb bottom] - $gap}]

  # Place the PMOS units under the resistors
  place bias_pb_diode sky130_fd_pr__pfet_01v8 left $col_left top $pmos_top \
    w 8 l 2 nf 1 guard 1 viagl 100 viagr 100
  place bias_pl_diode sky130_fd_pr__pfet_01v8_lvt right $col_right top $pmos_top \
    w 2 l 2 nf 1 guard 1 viagl 100 viagr 100

  # Tie the mirror sources and rings to the vss rail
  foreach name {bias_turn bias_ref bias_turn_load} {
    set y [param $name y]
    via1 [stripe $name 0] [expr {$y - 0.55}]
    path m2 0.18 [stripe $name 0] [expr {$y - 0.55}] [stripe $name 0] 0.5
    via1 [param $name x] [ring_y $name -1]
  }

  # Join the mirror gates
  set y_gate [expr {[param bias_ref y] + 1.3}]
  rect m1 [expr {[stripe bias_turn 0] + 0.1}] [expr {$y_gate - 0.095}] \
    [expr {[stripe bias_turn_load 1] - 0.1}] [expr {$y_gate + 0.085}]

  # Run ib_cc from the reference to the right edge
  set y_drain [expr {[param bias_ref y] + 0.55}]
  set y_ib [expr {[edge bias_ref top] + 0.75}]
  via1 [stripe bias_ref 1] $y_drain
  via1 [param bias_ref x] $y_gate
  path m2 0.18 [stripe bias_ref 1] $y_drain [stripe bias_ref 1] $y_ib
  path m2 0.18 [param bias_ref x] $y_gate [param bias_ref x] $y_ib [expr {$width - 0.18}] $y_ib
  via2 [expr {$width - 0.5}] $y_ib
  pin ib_cc metal3 [expr {$width - 1}] [expr {$y_ib - 0.5}] $width [expr {$y_ib + 0.5}]

  # Tie the PMOS sources and rings to the capacitor rings
  set name bias_pb_diode
  set y [expr {[param $name y] + 2}]
  via1 [stripe $name 0] $y
  via1 [ring_x $name -1] $y
  via1 [ring_x bias_cap_pb 1] $y
  path m2 0.18 [ring_x bias_cap_pb 1] $y [stripe $name 0] $y
  set name bias_pl_diode
  set y [expr {[param $name y] + 0.5}]
  via1 [stripe $name 1] $y
  via1 [ring_x $name 1] $y
  via1 [ring_x bias_cap_pl -1] $y
  path m2 0.18 [stripe $name 1] $y [ring_x bias_cap_pl -1] $y

  # Close the pb_diode line
  set xa [stripe bias_turn 1]
  via1 $xa $y_drain
  via2 $xa $y_drain
  set name bias_pb_diode
  set yg [expr {[param $name y] - [param $name w] / 2.0 - 0.3}]
  set yd [expr {[param $name y] - [param $name w] / 2.0 + 1}]
  via1 [param $name x] $yg
  via1 [stripe $name 1] $yd
  via2 $xa $yg
  path m2 0.18 [param $name x] $yg [stripe $name 1] $yg [stripe $name 1] $yd
  lassign [resistor_contact bias_res_pb -1] xr yr
  via1 $xr $yr
  via2 $xa $yr
  path m2 0.18 $xr $yr $xa $yr
  path m3 0.2 $xa $y_drain $xa $yr

  # Close the pl_diode line
  set xb [stripe bias_turn_load 1]
  via1 $xb $y_drain
  via2 $xb $y_drain
  set name bias_pl_diode
  set yg [expr {[param $name y] - [param $name w] / 2.0 - 0.3}]
  set yd [expr {[param $name y] - 0.5}]
  via1 [param $name x] $yg
  via1 [stripe $name 0] $yd
  via2 $xb $yg
  path m2 0.18 [stripe $name 0] $yd [stripe $name 0] $yg $xb $yg
  lassign [resistor_contact bias_res_pl -1] xr yr
  via1 $xr $yr
  via2 $xb $yr
  path m2 0.18 $xr $yr $xb $yr
  path m3 0.2 $xb $y_drain $xb $yr

  # Tie the resistor rings to the vss rail
  set y [ring_y bias_res_pb -1]
  set x1 [expr {[param bias_res_pb x] + 0.83}]
  set x2 [expr {[param bias_res_pl x] - 0.83}]
  set xv [param bias_ref x]
  via1 $x1 $y
  via1 $x2 $y
  path m2 0.18 $x1 $y $x2 $y
  via2 $xv $y
  via2 $xv 0.5
  path m3 0.2 $xv $y $xv 0.5

  # Join the capacitor gates
  set y_pad [expr {[param bias_cap_pb y] + [param bias_cap_pb w] / 2.0 + 0.3}]
  gate_bar bias_cap_pb 1 5 1
  gate_bar bias_cap_pl 1 2 1
  foreach {name nf} {bias_cap_pb 5 bias_cap_pl 2} {
    for {set f 1} {$f <= $nf} {incr f} { via1 [finger $name $f] $y_pad }
  }

  # Run pb and pl from the resistors to the gates
  lassign [resistor_contact bias_res_pb 1] xr yr
  via1 $xr $yr
  path m2 0.18 [finger bias_cap_pb 1] $y_pad $xr $y_pad $xr $yr
  lassign [resistor_contact bias_res_pl 1] xr yr
  via1 $xr $yr
  path m2 0.18 [finger bias_cap_pl 2] $y_pad $xr $y_pad $xr $yr

  # Strap the capacitor stripes to their rings
  foreach name {bias_cap_pb bias_cap_pl} {
    foreach dy {-40 -20 0 20 40} { strap_to_ring $name $dy }
  }

  # Draw the rails
  # The vdd rail clears the gate vias by 0.15 um and covers the top side of the capacitor rings.
  set rail [expr {$y_pad + 0.34}]
  set height [expr {$rail + 1}]
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 $rail $width $height

  # Tie the capacitor rings to the vdd rail at their top corners
  # The generator's top-side ring vias collide with its side vias at the corners, so the side
  # metal is carried up to the rail instead.
  foreach name {bias_cap_pb bias_cap_pl} {
    set y [ring_y $name 1]
    foreach side {-1 1} {
      set x [ring_x $name $side]
      rect m1 [expr {$x - 0.115}] [expr {[param $name y] + [param $name w] / 2.0}] [expr {$x + 0.115}] $y
      via1 $x $y
    }
  }

  # Bring pb and pl up to the top edge
  foreach {port name f} {pb bias_cap_pb 5 pl bias_cap_pl 1} {
    set x [finger $name $f]
    via2 $x $y_pad
    pin $port metal3 [expr {$x - 0.5}] [expr {$y_pad - 0.3}] [expr {$x + 0.5}] $height
  }
}

# Low-frequency loop amplifier layout

proc draw_lf_ota {} {

  # Set the outline, the rows and the tracks
  # Three rows sit above the capacitor: the mirror row, the bias and pair row, and the PMOS row under vdd.
  # The tracks run between the upper two rows, and the mirror row reaches them on m3 past the resistors.
  set width 103.1
  set mirror_bottom 29.145
  set mirror_ends 34.6
  set middle_bottom 38.745
  set middle_ends 46.7
  set pmos_ends 52.7
  set top [expr {$pmos_ends + 11.08}]
  set height [expr {$top + 0.235}]
  set rail [expr {$height - 0.5}]
  set bar_y 38.4
  foreach {net i} {
    fo 0 zero 0 pbias 1 diode 1 ib_ota 2 fold_in 2 out 2 casp 3 in 4 fold_out 4
    casn 5 vref 6 casn_bottom 7 casp_top 8
  } {
    set t($net) [expr {$middle_ends + 0.6 * ($i + 1)}]
  }

  # Draw the rails
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 [expr {$height - 1}] $width $height

  # Place the zero capacitor on its side
  # Turned clockwise, stripe 0 is on top and the gate pads of the generator's top edge face right.
  place ota_zero_cap sky130_fd_pr__nfet_01v8_lvt centre 51.55 centre 13.94 -turn 90 w 100 l 4 nf 6 guard 1 viagl 100 viagr 100
  set cx [param ota_zero_cap x]
  set cy [param ota_zero_cap y]

  # Tie the capacitor's stripes to vss
  foreach x {5 20 35 50 65 80 95} {
    for {set k 0} {$k <= 6} {incr k} {
      set y [expr {$cy + (3 - $k) * 4.29}]
      via1 $x $y
      rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect m2 [expr {$x - 0.18}] 0.5 [expr {$x + 0.18}] 28.0
  }

  # Draw the vss bar over the capacitor's top ring
  rect m2 0 27.2 $width 29.6
  for {set x 3} {$x < 101} {incr x 5} {
    via1 $x 0.5
    via1 $x 27.38
  }

  # Draw the vss bar under the middle row
  # It stops under the input pair, where the bar of its outer gates runs, and joins the lower bar at both ends.
  rect m2 0 37.6 31.9 [expr {$middle_bottom + 0.455}]
  rect m2 49.2 37.6 $width [expr {$middle_bottom + 0.455}]
  rect m2 0 29.6 0.8 37.6
  rect m2 97.0 29.6 100.0 37.6

  # Join the capacitor's gate_bar on its right end
  set xz [on_grid [expr {$cx + 50.2975}]]
  rect m1 [expr {$cx + 50.205}] [expr {$cy - 3 * 4.29 + 0.1}] [expr {$cx + 50.39}] [expr {$cy + 3 * 4.29 - 0.1}]
  via1 $xz 24.665
  stub $xz 24.665 25.4
  rise $xz 25.4 $t(zero)

  # Place the mirror, dummy A A B B B B A A dummy
  # Fingers 2-3 and 8-9 are XMsink_in (A), 4-7 XMsink_out (B).
  place ota_mirror sky130_fd_pr__nfet_01v8 centre 43.285 centre [expr {$mirror_bottom + 4.05}] w 6 l 8 nf 10 guard 1 viagb 100
  strap ota_mirror {0 1 3 5 7 9 10} -2.3
  foreach k {0 5 10} { stub [stripe ota_mirror $k] 29.5 [expr {[param ota_mirror y] - 2.3}] }
  foreach x {6 40 80} { via1 $x [ring_y ota_mirror -1] }
  gate_bar ota_mirror 2 9 1
  tie_gate ota_mirror 1 -1
  tie_gate ota_mirror 10 -1

  # Place the cascode pair
  foreach name {ota_casn_out ota_casn_in} x {88.55 93.01} {
    place $name sky130_fd_pr__nfet_01v8 centre $x centre [expr {$mirror_bottom + 2.55}] w 3 l 1 nf 1 guard 1 viagb 100
    gate_bar $name 1 1 1
    set xgate [expr {$x - 0.1}]
    via1 $xgate [gate_y $name 1]
    stub $xgate [gate_y $name 1] $mirror_ends
    rise $xgate $mirror_ends $t(casn)
    via1 $x [ring_y $name -1]
  }

  # Join the mirror drains to the cascode sources
  set ya [expr {[param ota_mirror y] - 1.5}]
  set yb [expr {[param ota_mirror y] - 0.7}]
  foreach k {2 8} { via1 [stripe ota_mirror $k] $ya }
  via1 [stripe ota_casn_in 0] $ya
  rect m2 [expr {[stripe ota_mirror 2] - 0.18}] [expr {$ya - 0.18}] [expr {[stripe ota_casn_in 0] + 0.18}] [expr {$ya + 0.18}]
  foreach k {4 6} { via1 [stripe ota_mirror $k] $yb }
  via1 [stripe ota_casn_out 0] $yb
  rect m2 [expr {[stripe ota_mirror 4] - 0.18}] [expr {$yb - 0.18}] [expr {[stripe ota_casn_out 0] + 0.18}] [expr {$yb + 0.18}]

  # Take the cascode drains up
  set xdiode [stripe ota_casn_in 1]
  set yg [gate_y ota_mirror 1]
  leg [stripe ota_casn_out 1] 32.6 $mirror_ends $t(out)
  leg $xdiode 32.6 $mirror_ends $t(diode)
  stub $xdiode $mirror_ends $yg

  # Join the mirror gates to the diode
  set x [finger ota_mirror 9]
  via1 $x $yg
  rect m2 [expr {$x - 0.18}] [expr {$yg - 0.19}] [expr {$xdiode + 0.14}] [expr {$yg + 0.19}]

  # Place the bias column
  foreach {name x w} {ota_sink 2.98 2 ota_ref 7.44 2 ota_turn 11.9 2 ota_casp_leg 16.36 1 ota_casn 20.82 1 ota_tail 25.28 2} {
    place $name sky130_fd_pr__nfet_01v8 centre $x centre [expr {$middle_bottom + $w / 2.0 + 1.05}] w $w l 1 nf 1 guard 1 viagb 100
    gate_bar $name 1 1 1
    set xs [stripe $name 0]
    via1 $xs [expr {$middle_bottom + 1.305}]
    stub $xs [expr {$middle_bottom + 0.355}] [expr {$middle_bottom + 1.305}]
    via1 $x [ring_y $name -1]
  }

  # Wire the bias column
  foreach name {ota_sink ota_ref ota_turn ota_casp_leg ota_casn ota_tail} {
    set xg($name) [expr {[param $name x] - 0.1}]
    set xd($name) [stripe $name 1]
    set yd($name) [expr {[param $name y] + [param $name w] / 2.0 - 0.4}]
    via1 $xg($name) [gate_y $name 1]
    stub $xg($name) [gate_y $name 1] $middle_ends
  }
  foreach name {ota_sink ota_turn ota_casp_leg ota_tail} { rise $xg($name) $middle_ends $t(ib_ota) }
  leg $xd(ota_sink) $yd(ota_sink) $middle_ends $t(fo)
  leg $xd(ota_turn) $yd(ota_turn) $middle_ends $t(pbias)
  leg $xd(ota_casp_leg) $yd(ota_casp_leg) $middle_ends $t(casp)

  # Join the diodes' gates and drains
  foreach {name net} {ota_ref ib_ota ota_casn casn_bottom} {
    via1 $xd($name) $yd($name)
    stub $xd($name) $yd($name) $middle_ends
    rect m2 [expr {$xg($name) - 0.14}] [expr {$middle_ends - 0.19}] [expr {$xd($name) + 0.14}] [expr {$middle_ends + 0.19}]
    rise $xd($name) $middle_ends $t($net)
  }

  # Place the input pair, dummy A A B B B B A A dummy
  # Fingers 2-3 and 8-9 are XMin (A), 4-7 XMin_ref (B). The dummies' gates and stripes all sit on tail,
  # because their inner stripe is a source of the pair.
  place ota_pair sky130_fd_pr__nfet_01v8 centre 40.545 centre [expr {$middle_bottom + 3.55}] w 5 l 2 nf 10 guard 1 viagb 100
  set ys [expr {[param ota_pair y] - 1.0}]
  strap ota_pair {0 1 3 5 7 9 10} -1.0
  strap ota_pair {2 8} 0.3
  strap ota_pair {4 6} 1.5
  via1 [stripe ota_tail 1] $ys
  rect m2 [expr {[stripe ota_tail 1] - 0.18}] [expr {$ys - 0.18}] [stripe ota_pair 0] [expr {$ys + 0.18}]
  via1 29.3 [ring_y ota_pair -1]
  via1 51.8 [ring_y ota_pair -1]

  # Tie the pair's dummy gates to tail
  foreach f {1 10} {
    gate_bar ota_pair $f $f 1
    set x [finger ota_pair $f]
    via1 $x [gate_y ota_pair 1]
    stub $x $ys [gate_y ota_pair 1]
  }

  # Join the A gates below the pair
  set ygate [expr {$middle_bottom - 0.745}]
  gate_bar ota_pair 2 3 -1
  gate_bar ota_pair 8 9 -1
  set xa1 [finger ota_pair 2]
  set xa2 [finger ota_pair 9]
  foreach x [list $xa1 $xa2] {
    via1 $x [gate_y ota_pair -1]
    stub $x $ygate [gate_y ota_pair -1]
  }
  track $ygate [expr {$xa1 - 0.18}] [expr {$xa2 + 0.18}]
  rise $xa1 $ygate $t(in)

  # Take the B gates up
  gate_bar ota_pair 4 7 1
  set xb [finger ota_pair 5]
  via1 $xb [gate_y ota_pair 1]
  stub $xb [gate_y ota_pair 1] $middle_ends
  rise $xb $middle_ends $t(vref)

  # Place the cascode bias resistors
  # Each segment length gives the schematic's l once the bends are counted: 75.01 and 140.19 um.
  foreach {name x l nx} {ota_rcasn 59.07 7.8 10 ota_rcasp 72.635 8.9 16} {
    place $name sky130_fd_pr__res_high_po_0p35 centre $x centre [expr {$middle_bottom + ($l + 1.66) / 2.0}] w 0.35 l $l nx $nx snake 1 guard 1 viagb 100
    via1 $x [ring_y $name -1]
  }
  set yend [expr {$middle_bottom + 1.31}]
  foreach {name side net} {ota_rcasn -1 casn_bottom ota_rcasn 1 casn ota_rcasp -1 casp_top ota_rcasp 1 casp} {
    leg [lindex [resistor_contact $name $side] 0] $yend [expr {$yend + 0.7}] $t($net)
  }

  # Place the PMOS bias devices
  set yp [expr {$top - 5.095}]
  place ota_pbias sky130_fd_pr__pfet_01v8 centre 6.625 centre $yp w 8 l 4 nf 2 guard 1 viagt 100
  place ota_casn_leg sky130_fd_pr__pfet_01v8 centre 16.23 centre $yp w 8 l 4 nf 1 guard 1 viagt 100
  place ota_casp sky130_fd_pr__pfet_01v8_lvt centre 22.19 centre [expr {$top - 2.095}] w 2 l 0.5 nf 1 guard 1 viagt 100
  foreach {name sources} {ota_pbias {0 2} ota_casn_leg 0 ota_casp 0} {
    gate_bar $name 1 [param $name nf] -1
    foreach k $sources {
      set xs [stripe $name $k]
      via1 $xs [expr {$top - 1.585}]
      stub $xs [expr {$top - 1.585}] $rail
    }
    via1 [param $name x] $rail
    set xd($name) [stripe $name 1]
    set yd($name) [expr {[param $name y] - [param $name w] / 2.0 + 0.4}]
    via1 $xd($name) $yd($name)
    stub $xd($name) $yd($name) $pmos_ends
  }

  # Wire the PMOS bias devices
  set x [finger ota_pbias 1]
  via1 $x [gate_y ota_pbias -1]
  stub $x [gate_y ota_pbias -1] $pmos_ends
  rect m2 [expr {$x - 0.14}] [expr {$pmos_ends - 0.19}] [expr {$xd(ota_pbias) + 0.14}] [expr {$pmos_ends + 0.19}]
  rise $xd(ota_pbias) $pmos_ends $t(pbias)
  set x [expr {[param ota_casn_leg x] - 1.2}]
  via1 $x [gate_y ota_casn_leg -1]
  stub $x [gate_y ota_casn_leg -1] $pmos_ends
  rise $x $pmos_ends $t(pbias)
  rise $xd(ota_casn_leg) $pmos_ends $t(casn)
  set x [param ota_casp x]
  via1 $x [gate_y ota_casp -1]
  rect m2 [expr {$x - 0.14}] [expr {$pmos_ends - 0.19}] [expr {$xd(ota_casp) + 0.14}] [expr {[gate_y ota_casp -1] + 0.18}]
  stub $xd(ota_casp) [gate_y ota_casp -1] $yd(ota_casp)
  rise $xd(ota_casp) $pmos_ends $t(casp_top)

  # Place the folding sources, dummy A A B B B B A A dummy
  # Fingers 2-3 and 8-9 are XMfold_in (A), 4-7 XMfold_out (B).
  place ota_fold sky130_fd_pr__pfet_01v8 centre 47.455 centre $yp w 8 l 4 nf 10 guard 1 viagt 100
  strap ota_fold {0 1 3 5 7 9 10} 2.6
  strap ota_fold {2 8} 0.6
  strap ota_fold {4 6} -1.4
  foreach k {0 5 10} { stub [stripe ota_fold $k] [expr {$yp + 2.6}] $rail }
  foreach x {28 67} { via1 $x $rail }
  gate_bar ota_fold 2 9 -1
  tie_gate ota_fold 1 1
  tie_gate ota_fold 10 1
  set x [finger ota_fold 7]
  via1 $x [gate_y ota_fold -1]
  stub $x [gate_y ota_fold -1] $pmos_ends
  rise $x $pmos_ends $t(pbias)

  # Join the folding nodes from the pair to the sources
  # The pair's B bar reaches over to 44 um, under the folding sources' B bar.
  rise 36.0 [expr {[param ota_pair y] + 0.3}] [expr {$yp + 0.6}]
  via2 36.0 $t(fold_in)
  track [expr {[param ota_pair y] + 1.5}] [stripe ota_pair 6] 44.18
  rise 44.0 [expr {[param ota_pair y] + 1.5}] [expr {$yp - 1.4}]
  via2 44.0 $t(fold_out)

  # Place the PMOS cascodes
  foreach name {ota_casp_in ota_casp_out} x {72.865 77.615} source {fold_in fold_out} drain {diode out} {
    place $name sky130_fd_pr__pfet_01v8_lvt centre $x centre [expr {$top - 2.595}] w 3 l 0.5 nf 2 guard 1 viagt 100
    via1 $x $rail

    # Take the sources to the fold node
    set ys [expr {$top - 1.585}]
    strap $name {0 2} 1.01
    set xs [expr {$x - 1.355}]
    rect m2 [expr {$xs - 0.14}] [expr {$ys - 0.18}] [stripe $name 0] [expr {$ys + 0.18}]
    rise $xs $ys $t($source)

    # Take the drain down
    leg $x [expr {$top - 3.485}] $pmos_ends $t($drain)

    # Take the gate_bar down beside the drain
    gate_bar $name 1 2 -1
    set xc [expr {$x + 0.445}]
    via1 $xc [gate_y $name -1]
    stub $xc [gate_y $name -1] $pmos_ends
    rect m2 [expr {$xc - 0.14}] [expr {$pmos_ends - 0.19}] [expr {$x + 1.385}] [expr {$pmos_ends + 0.19}]
    rise [expr {$x + 1.245}] $pmos_ends $t(casp)
  }

  # Place the follower
  set yr [expr {$pmos_ends + 0.5}]
  place ota_follow sky130_fd_pr__nfet_03v3_nvt centre 82.33 centre [expr {$yr + 5.29}] w 8 l 0.9 nf 1 guard 1 viagb 100
  via1 [stripe ota_follow 0] [expr {$yr + 8.8}]
  stub [stripe ota_follow 0] [expr {$yr + 8.8}] $rail
  leg [stripe ota_follow 1] [expr {$yr + 1.79}] $pmos_ends $t(fo)
  gate_bar ota_follow 1 1 -1
  leg [expr {[param ota_follow x] - 0.2}] [gate_y ota_follow -1] $pmos_ends $t(out)

  # Place the zero resistor
  # Its segments give the schematic's l of 107.01 um once the bends are counted.
  place ota_rzero sky130_fd_pr__res_high_po_0p35 centre 91.82 centre [expr {$yr + 4.74}] w 0.35 l 7.82 nx 14 snake 1 guard 1 viagb 100
  foreach {side net} {-1 out 1 zero} {
    leg [lindex [resistor_contact ota_rzero $side] 0] [expr {$yr + 1.31}] $pmos_ends $t($net)
  }

  # Tie the follower and zero resistor rings to the lower vss bar
  foreach name {ota_follow ota_rzero} x {81.26 91.82} {
    via1 $x [ring_y $name -1]
    stub $x [ring_y $name -1] $pmos_ends
    rise $x $pmos_ends $bar_y
  }

  # Draw the tracks
  foreach {net x1 x2} {
    fo 0.3 83.115  zero 97.025 102.04  pbias 6.435 54.08  diode 72.675 93.845
    ib_ota 0.3 25.37  fold_in 35.81 71.7  out 77.425 89.385  casp 16.815 79.05
    in 0.3 32.72  fold_out 43.81 76.45  casn 18.185 93.1  vref 0.3 39.59
    casn_bottom 21.275 55.525  casp_top 22.395 66.6
  } {
    track $t($net) $x1 $x2
  }

  # Label the ports on the left edge
  # The pads sit 1.3 um apart, a little off their tracks, to keep the m3 spacing.
  foreach {name offset} {fo -0.15 ib_ota -0.05 in 0.05 vref 0.15} {
    set y [expr {$t($name) + $offset}]
    via2 0.5 $t($name)
    pin $name metal3 0 [expr {$y - 0.5}] 1 [expr {$y + 0.5}]
  }
}

# Sum copies' return sources, steering pairs and slow enable

# Run a stripe out on m2 at height y to x
proc escape {name k y x} {
  set xs [stripe $name $k]
  via1 $xs $y
  rect m2 [expr {min($xs, $x) - 0.18}] [expr {$y - 0.18}] [expr {max($xs, $x) + 0.18}] [expr {$y + 0.18}]
}

# Drop a via1 and a via2 on one spot
proc via12 {x y} {
  via1 $x $y
  via2 $x $y
}

# Join a one-finger NMOS and the PMOS above it: drains on m3, gates on m1
# The NMOS has its gate pads on top and the PMOS below; the gate line runs left of the NMOS source
# stripe, across the tracks. Returns the drain and gate lines' x.
proc join_column {nmos pmos} {
  set x_drain [stripe $nmos 1]
  set y_n [expr {[param $nmos y] - 0.1}]
  set y_p [expr {[param $pmos y] + 0.1}]
  via12 $x_drain $y_n
  via12 $x_drain $y_p
  rect m3 [expr {$x_drain - 0.19}] $y_n [expr {$x_drain + 0.19}] $y_p
  set y_gn [gate_bar $nmos 1 1 1]
  set y_gp [gate_bar $pmos 1 1 -1]
  set x_gate [expr {[stripe $nmos 0] - 0.45}]
  path m1 0.0925 [finger $nmos 1] $y_gn $x_gate $y_gn $x_gate $y_gp [finger $pmos 1] $y_gp
  return [list $x_drain $x_gate]
}

proc draw_sum_stage {} {
  global sum_port
  set width 70.25
  set height 102.735
  set gap 1.5
  set top [expr {$height - 0.235}]

  # Draw the rails, and the ib_cc line that crosses the cell
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 [expr {$height - 1}] $width $height
  pin ib_cc metal3 0 4.585 $width 5.585

  # Place the return sources under vdd, dummy H H H H H H H H L
  # Fingers 2-9 are XMreturn_high and 10 XMreturn_low, with the mirror row's sources' orientation.
  place sum_return sky130_fd_pr__pfet_01v8 left 3.0 top $top w 6.8 l 2 nf 10 guard 1 viagt 100
  set yr [param sum_return y]
  strap sum_return {0 1 3 5 7 9} 2.4
  foreach k {3 5 7} { row_drop sum_return $k [expr {$yr + 2.4}] [expr {$height - 0.5}] 1 }
  strap sum_return {2 4 6 8} -1.0
  set yg [gate_bar sum_return 2 10 -1]
  tie_gate sum_return 1 1

  # Place the starved source under vdd
  set pmos {guard 1 topc 0 viagt 100}
  place sum_starve_p sky130_fd_pr__pfet_01v8 left 34.0 top $top w 0.42 l 5 nf 1 {*}$pmos

  # Place the NMOS row, each ramp and enable PMOS under vdd above its NMOS
  set nmos {guard 1 botc 0 viagb 100}
  place sum_ramp_cap sky130_fd_pr__nfet_01v8 left 3.0 bottom 0 w 10 l 10 nf 2 {*}$nmos
  set x [expr {[edge sum_ramp_cap right] + $gap}]
  place sum_starve_n sky130_fd_pr__nfet_01v8 left $x bottom 0 w 0.42 l 10 nf 1 {*}$nmos
  set x [expr {max([edge sum_starve_n right], [edge sum_starve_p right]) + $gap}]
  place sum_ramp_n sky130_fd_pr__nfet_01v8 left $x bottom 0 w 0.5 l 0.15 nf 1 {*}$nmos
  place sum_ramp_p sky130_fd_pr__pfet_01v8 centre [param sum_ramp_n x] top $top w 1 l 0.15 nf 1 {*}$pmos
  set x [expr {[edge sum_ramp_n right] + $gap}]
  place sum_inv_n sky130_fd_pr__nfet_01v8 left $x bottom 0 w 0.5 l 0.15 nf 1 {*}$nmos
  place sum_inv_p sky130_fd_pr__pfet_01v8 centre [param sum_inv_n x] top $top w 1 l 0.15 nf 1 {*}$pmos
  set x [expr {[edge sum_inv_n right] + 4.0}]
  place sum_pair_high sky130_fd_pr__nfet_03v3_nvt left $x bottom 0 w 10 l 0.5 nf 2 {*}$nmos
  set x [expr {[edge sum_pair_high right] + $gap}]
  place sum_pair_low sky130_fd_pr__nfet_03v3_nvt left $x bottom 0 w 2 l 0.5 nf 2 {*}$nmos

  # Set the tracks under the return row and lift the NMOS row under them
  set i 0
  foreach net {drain_low drain_high m ib_cc steer enable_b sum_en} {
    set t($net) [expr {$yg - 1.0 - 0.7 * $i}]
    incr i
  }
  set nmos_names {sum_ramp_cap sum_starve_n sum_ramp_n sum_inv_n sum_pair_high sum_pair_low}
  set tallest 0
  foreach name $nmos_names { set tallest [expr {max($tallest, [edge $name top])}] }
  set bar [on_grid [expr {$t(sum_en) - 0.7 - $tallest + 0.265}]]
  foreach name $nmos_names {
    move_device $name 0 [expr {$bar - 0.265}]
    via1 [param $name x] [ring_y $name -1]
  }
  foreach dx {-8 8} { via1 [expr {[param sum_ramp_cap x] + $dx}] [ring_y sum_ramp_cap -1] }
  foreach dx {-4 4} { via1 [expr {[param sum_starve_n x] + $dx}] [ring_y sum_starve_n -1] }

  # Draw the vss bar and join it to the rail at the left edge
  # The bar stops 0.25 um above the rings' centre line, clear of the drain vias of the short devices.
  rect m2 0.3 0 1.3 [expr {$bar + 0.25}]
  rect m2 0.3 [expr {$bar - 0.5}] [expr {$width - 3.0}] [expr {$bar + 0.25}]

  # Tie the PMOS rings and sources to vdd
  foreach name {sum_return sum_starve_p sum_ramp_p sum_inv_p} { via1 [param $name x] [ring_y $name 1] }
  foreach dx {-8 8} { via1 [expr {[param sum_return x] + $dx}] [ring_y sum_return 1] }
  stripe_to_ring sum_starve_p 0 1
  stripe_to_ring sum_inv_p 0 1

  # Tie the NMOS sources and the capacitor's stripes to vss
  stripes_to_ring sum_ramp_cap {0 1 2} -1
  stripe_to_ring sum_starve_n 0 -1
  stripe_to_ring sum_inv_n 0 -1

  # Bring pb down to the return gates and over to the starved source
  set x_pb 2.5
  via2 $x_pb $yg
  rect m3 [expr {$x_pb - 0.25}] $yg [expr {$x_pb + 0.25}] $height
  pin pb metal3 [expr {$x_pb - 0.5}] [expr {$height - 1.2}] [expr {$x_pb + 0.5}] $height
  via1 [finger sum_return 2] $yg
  set x [finger sum_starve_p 1]
  set y [gate_bar sum_starve_p 1 1 -1]
  via1 $x $y
  path m2 0.18 $x_pb $yg $x $yg $x $y

  # Bring the copies' drains and m down from the rows
  # Each line arrives at the top edge under the rows' drop, at the drop's x in the rows less the bias
  # lines' width of 48.25 um.
  foreach {net x} {drain_low 6.75 drain_high 29.205 m 32.785} {
    rect m3 [expr {$x - 0.25}] $t($net) [expr {$x + 0.25}] $height
    via2 $x $t($net)
    pin $net metal3 [expr {$x - 0.5}] [expr {$height - 1.2}] [expr {$x + 0.5}] $height
    set xt($net) $x
  }

  # Join the return drains to their copies
  set x [stripe sum_return 8]
  rect m2 $x [expr {$yr - 1.18}] [expr {$xt(drain_high) + 0.18}] [expr {$yr - 0.82}]
  via2 $xt(drain_high) [expr {$yr - 1.0}]
  set x [stripe sum_return 10]
  via1 $x [expr {$yr - 2.2}]
  rise $x [expr {$yr - 2.2}] $t(drain_low)

  # Join the starved inverter
  lassign [join_column sum_ramp_n sum_ramp_p] x_steer x_enable
  via1 $x_enable $t(enable_b)
  via2 $x_steer $t(steer)

  # Join the ramp sources to the starved devices on m1 across the rings' sides
  # The ramp devices' stripes are too close for a via on each, and the rings' sides carry no metal.
  foreach {ramp starve} {sum_ramp_n sum_starve_n sum_ramp_p sum_starve_p} {
    set y [param $starve y]
    rect m1 [expr {[stripe $starve 1] - 0.085}] [expr {$y - 0.085}] [expr {[stripe $ramp 0] + 0.085}] [expr {$y + 0.085}]
  }

  # Take ib_cc up to the starved sink's gate
  set x 1.6
  rect m3 [expr {$x - 0.19}] 5.0 [expr {$x + 0.19}] $t(ib_cc)
  via2 $x $t(ib_cc)
  set x [expr {[finger sum_starve_n 1] + 3.0}]
  set y [gate_bar sum_starve_n 1 1 1]
  via1 $x $y
  rise $x $y $t(ib_cc)
  set xt(ib_cc) $x

  # Take the capacitor's gate to steer
  set x [finger sum_ramp_cap 1]
  set y [gate_bar sum_ramp_cap 1 2 1]
  via1 $x $y
  rise $x $y $t(steer)
  set x_cap $x

  # Join the enable inverter
  lassign [join_column sum_inv_n sum_inv_p] x_enable_b x_en
  via2 $x_enable_b $t(enable_b)
  via1 $x_en $t(sum_en)

  # Join the steering pairs: dump (finger 1, gate m, drain vdd) and steer (finger 2, gate steer, drain sum)
  # The high pair runs its vdd and drain out to the left at two heights, the low pair to the right.
  foreach {name drain out side dy_vdd dy_drain dy_out} {
    sum_pair_high drain_high sum_hi -1 3.0 1.8 2.0
    sum_pair_low drain_low sum_lo 1 0.6 -0.6 0.0
  } {
    set yc [param $name y]
    set y_vdd [expr {$yc + $dy_vdd}]
    set y_drain [expr {$yc + $dy_drain}]
    set y_out($out) [expr {$yc + $dy_out}]
    set x_side [edge $name [expr {$side < 0 ? "left" : "right"}]]
    set x_vdd [expr {$x_side + $side * 0.7}]
    set x_drain [expr {$x_side + $side * 1.4}]
    escape $name 0 $y_vdd $x_vdd
    rise $x_vdd $y_vdd [expr {$height - 0.5}]
    escape $name 1 $y_drain $x_drain
    rise $x_drain $y_drain $t($drain)
    set xt($drain,pair) $x_drain
    escape $name 2 $y_out($out) [expr {$width - 0.5}]
    via2 [expr {$width - 0.5}] $y_out($out)
    pin $out metal3 [expr {$width - 1.0}] [expr {$y_out($out) - 0.5}] $width [expr {$y_out($out) + 0.5}]
    foreach f {1 2} net {m steer} {
      set y [gate_bar $name $f $f 1]
      set x [finger $name $f]
      via1 $x $y
      rise $x $y $t($net)
      set xt($net,$name) $x
    }
  }

  # Draw the tracks
  foreach {net x1 x2} [list \
    drain_low $xt(drain_low) $xt(drain_low,pair) \
    drain_high $xt(drain_high) $xt(drain_high,pair) \
    m $xt(m) $xt(m,sum_pair_low) \
    ib_cc 1.6 $xt(ib_cc) \
    steer $x_cap $xt(steer,sum_pair_low) \
    enable_b $x_enable $x_enable_b \
    sum_en $x_en [expr {$width - 0.5}]] {
    track $t($net) [expr {$x1 - 0.19}] [expr {$x2 + 0.19}]
  }
  via2 [expr {$width - 0.5}] $t(sum_en)
  pin sum_en metal3 [expr {$width - 1.0}] [expr {$t(sum_en) - 0.5}] $width [expr {$t(sum_en) + 0.5}]
  set sum_port [dict create sum_hi $y_out(sum_hi) sum_lo $y_out(sum_lo) sum_en $t(sum_en)]
}

# Front-end core floorplan

# Extend a block's pad to a port at the left edge
proc port_left {name layer x2 y1 y2} { pin $name $layer 0 $y1 $x2 $y2 }

# Run a rail out to a 2 um trunk at xt and tie it there
proc tie_rail {x1 x2 y1 y2 xt} {
  rect m2 $x1 $y1 $x2 $y2
  foreach dx {0.5 1.0 1.5} { via2 [expr {$xt + $dx}] [expr {($y1 + $y2) / 2.0}] }
}

proc draw_fe_core {ota_height ota_fo ota_ib ota_in ota_vref} {
  set left 8.0
  set y_in [expr {$ota_height + 3.0}]
  set in_width 197.6
  set in_height 148.04
  set right [expr {$left + $in_width + 11.4}]
  set y_rows [expr {$y_in + $in_height - 24.85}]
  set y_bias [expr {$y_rows - 3.0 - 102.735}]
  set width [expr {$right + 118.5}]

  # Place the blocks
  # Left column: the amplifier under the input stage. Right column: the matched rows level with the input
  # stage's top, the bias lines and the sum stage under them, the sum stage's rails abutting the bias
  # lines' rails. Between the columns run m, pl and the supply trunks.
  set x_sum [expr {$right + 48.25}]
  foreach {name x y} [list lf_ota $left 0 input_stage $left $y_in rows $right $y_rows bias_lines $right $y_bias \
    sum_stage $x_sum $y_bias] {
    box_um $x $y $x $y
    getcell $name
  }

  # Run the supply trunks on m3
  set x_vdd [expr {$left + $in_width + 4.4}]
  set x_vss [expr {$x_vdd + 3.0}]
  set top [expr {$y_in + $in_height}]
  pin vdd metal3 $x_vdd [expr {$ota_height - 1.0}] [expr {$x_vdd + 2.0}] $top
  pin vss metal3 $x_vss 0 [expr {$x_vss + 2.0}] [expr {$y_rows + 1.0}]

  # Tie every block's rails to the trunks
  set x_end [expr {$x_vss + 2.0}]
  tie_rail [expr {$left + 100}] $x_end 0 1 $x_vss
  tie_rail [expr {$left + 100}] [expr {$x_vdd + 2.0}] [expr {$ota_height - 1.0}] $ota_height $x_vdd
  tie_rail [expr {$left + 190}] $x_end $y_in [expr {$y_in + 1.0}] $x_vss
  tie_rail [expr {$left + 190}] [expr {$x_vdd + 2.0}] [expr {$top - 1.0}] $top $x_vdd
  tie_rail $x_vss [expr {$right + 5}] $y_rows [expr {$y_rows + 1.0}] $x_vss
  tie_rail $x_vdd [expr {$right + 5}] [expr {$top - 1.0}] $top $x_vdd
  tie_rail $x_vss [expr {$right + 5}] $y_bias [expr {$y_bias + 1.0}] $x_vss
  tie_rail $x_vdd [expr {$right + 5}] [expr {$y_bias + 101.735}] [expr {$y_bias + 102.735}] $x_vdd

  # Bring the input stage's pads out to the left edge
  # drive and gate, then fo_rg and fo, sit side by side, so that the macro joins each pair with a short strap.
  set pad [expr {$left + 0.5}]
  port_left in metal3 $pad [expr {$y_in + 17.4}] [expr {$y_in + 19.6}]
  port_left gate metal3 $pad [expr {$y_in + 13.1}] [expr {$y_in + 14.45}]
  port_left drive metal3 $pad [expr {$y_in + 6.425}] [expr {$y_in + 12.46}]
  port_left fo_rg metal3 $pad [expr {$y_in + 1.965}] [expr {$y_in + 3.165}]

  # Bring the amplifier's pads out, fo up beside fo_rg
  port_left vref metal3 $pad $ota_vref [expr {$ota_vref + 1.0}]
  port_left ib_ota metal3 $pad $ota_ib [expr {$ota_ib + 1.0}]
  rect m3 2.25 $ota_fo $pad [expr {$ota_fo + 1.0}]
  hop 2.5 [expr {$ota_fo + 0.5}] 2.5 [expr {$y_in + 0.8}]
  port_left fo metal3 2.9 [expr {$y_in + 0.2}] [expr {$y_in + 1.4}]

  # Join the amplifier's input to the anode
  rect m3 3.75 $ota_in $pad [expr {$ota_in + 1.0}]
  hop 4.0 [expr {$ota_in + 0.5}] 4.0 [expr {$y_in + 18.5}]

  # Take m and pl up the channel
  set x_pl [expr {$left + $in_width + 1.6}]
  set x_m [expr {$left + $in_width + 3.1}]
  set edge [expr {$left + $in_width - 0.6}]
  path m3 0.25 $edge [expr {$y_in + 1.7}] $x_m [expr {$y_in + 1.7}] $x_m [expr {$y_rows + 7.7}]
  hop $x_m [expr {$y_rows + 7.7}] [expr {$right + 0.75}] [expr {$y_rows + 7.7}]
  path m3 0.25 $edge [expr {$y_in + 5.6}] $x_pl [expr {$y_in + 5.6}] $x_pl [expr {$y_bias + 103.95}]
  hop $x_pl [expr {$y_bias + 103.95}] [expr {$right + 40.98}] [expr {$y_bias + 103.95}]
  rect m3 [expr {$right + 40.73}] [expr {$y_bias + 102.0}] [expr {$right + 41.23}] [expr {$y_bias + 104.2}]

  # Join the source gate line pb between the blocks
  path m3 0.25 [expr {$right + 20.14}] [expr {$y_bias + 102.0}] [expr {$right + 20.14}] [expr {$y_bias + 104.95}] \
    [expr {$right + 5.225}] [expr {$y_bias + 104.95}] [expr {$right + 5.225}] [expr {$y_rows + 0.6}]

  # Join pb, the copies' drains and m from the rows to the sum stage
  set y_sum [expr {$y_bias + 102.735}]
  path m3 0.25 [expr {$right + 20.14}] [expr {$y_bias + 104.95}] [expr {$x_sum + 2.5}] [expr {$y_bias + 104.95}] \
    [expr {$x_sum + 2.5}] [expr {$y_sum - 0.5}]
  foreach x {55.0 77.455 81.035} {
    rect m3 [expr {$right + $x - 0.25}] [expr {$y_sum - 0.5}] [expr {$right + $x + 0.25}] [expr {$y_rows + 0.5}]
  }

  # Take in over the trunks to the rows
  set x_in [expr {$left + $in_width + 0.6}]
  path m3 0.25 $edge [expr {$y_in + 146.9}] $x_in [expr {$y_in + 146.9}] $x_in [expr {$y_rows + 16.25}]
  hop $x_in [expr {$y_rows + 16.25}] [expr {$right + 0.75}] [expr {$y_rows + 16.25}]

  # Bring n and ib_cc out to the right edge
  pin n metal3 [expr {$width - 1.5}] [expr {$y_rows + 6.4}] $width [expr {$y_rows + 7.4}]
  rect m3 [expr {$right + 47.25}] [expr {$y_bias + 4.585}] $width [expr {$y_bias + 5.585}]
  pin ib_cc metal3 [expr {$width - 1.5}] [expr {$y_bias + 4.585}] $width [expr {$y_bias + 5.585}]

  # Label the sum stage's pads on the right edge
  global sum_port
  dict for {name y} $sum_port {
    pin $name metal3 [expr {$width - 1.0}] [expr {$y_bias + $y - 0.5}] $width [expr {$y_bias + $y + 0.5}]
  }
}

# Draw the blocks, then the core
cellname rename (UNNAMED) fe_core
foreach name {rows input_stage bias_lines lf_ota sum_stage} { block $name }
load fe_core
draw_fe_core 64.015 46.65 47.95 49.25 50.55

# Write the views
write_cell fe_core
quit -noprompt
