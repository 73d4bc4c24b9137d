# Pole-zero canceller layout

source [file join [file dirname [info script]] lib.tcl]

# Lengths of an R1 strip and of R2, as in the schematic
set r1_strip 8.22
set r2_length 4.06

# Join the end contacts of strips k and k + 1 with an m1 bar
proc strip_join {name k side} {
  lassign [strip_end $name $k $side] x1 y
  lassign [strip_end $name [expr {$k + 1}] $side] x2 y
  set y [expr {$y + $side * 0.7}]
  rect m1 [expr {$x1 - 0.125}] [expr {$y - 0.2}] [expr {$x2 + 0.125}] [expr {$y + 0.2}]
}

# Tie both plates of a dummy capacitor together on m4
proc mim_short {name} {
  set y [param $name y]
  set x [param $name x]
  rect m4 [expr {$x + 10.4}] [expr {$y - 0.6}] [expr {$x + 12.1}] [expr {$y + 0.6}]
}

proc draw_pz_filter {} {
  global r1_strip r2_length
  set height 34.0
  set width 54.0
  set rail_top [expr {$height - 1.0}]

  # Set the tracks
  set y_n 18.5
  set y_x 20.0
  set y_en 24.5
  set y_off 22.5

  # Draw the rails
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 $rail_top $width $height

  # Place R1 as six strips in series with a dummy strip at each end
  place pz_r1 sky130_fd_pr__res_high_po_0p35 left 3.0 bottom 0.235 w 0.35 l $r1_strip nx 8 guard 1 viagb 100
  foreach x {4.5 6.9 9.3} { via1 $x [ring_y pz_r1 -1] }

  # Chain the strips, n at strip 1 and x at strip 6
  foreach k {1 3 5} { strip_join pz_r1 $k 1 }
  foreach k {2 4} { strip_join pz_r1 $k -1 }

  # Tie the dummy strips to vss
  foreach k {0 7} {
    lassign [strip_via pz_r1 $k 1] x y
    strip_via pz_r1 $k -1
    path m2 0.14 $x $y $x 0.5
  }

  # Take n up from strip 1
  lassign [strip_via pz_r1 1 -1] x_n1 y
  path m2 0.14 $x_n1 $y $x_n1 $y_n

  # Take x up from strip 6 on m3, over the n track
  lassign [strip_via pz_r1 6 -1] x_x1 y
  via2 $x_x1 $y
  rect m2 [expr {$x_x1 - 0.14}] [expr {$y - 0.2}] [expr {$x_x1 + 0.14}] [expr {$y + 0.2}]
  path m3 0.15 $x_x1 $y $x_x1 $y_x
  via2 $x_x1 $y_x

  # Place R2, n at its top and vcm at its bottom
  place pz_r2 sky130_fd_pr__res_high_po_0p35 left 12.0 bottom 0.235 w 0.35 l $r2_length nx 1 guard 1 viagb 100
  via1 [param pz_r2 x] [ring_y pz_r2 -1]
  lassign [strip_via pz_r2 0 1] x y
  path m2 0.14 $x $y $x $y_n
  lassign [strip_via pz_r2 0 -1] x_vcm y
  via2 $x_vcm $y
  rect m2 [expr {$x_vcm - 0.14}] [expr {$y - 0.2}] [expr {$x_vcm + 0.14}] [expr {$y + 0.2}]
  path m3 0.2 $x_vcm $y $x_vcm [expr {$height - 0.5}]
  pin vcm metal3 [expr {$x_vcm - 0.5}] [expr {$height - 1.0}] [expr {$x_vcm + 0.5}] $height

  # Place C1 with a dummy unit at each end
  # The dummies hold both plates on the rail under them.
  set x_c 16.5
  place pz_c1_below sky130_fd_pr__cap_mim_m3_1 left $x_c bottom 0.6 w 23 l 3
  place pz_c1 sky130_fd_pr__cap_mim_m3_1 left $x_c bottom 5.2 w 22.4 l 22.4
  place pz_c1_above sky130_fd_pr__cap_mim_m3_1 left $x_c bottom 29.8 w 23 l 3
  mim_short pz_c1_below
  mim_short pz_c1_above
  set x_plate [expr {[param pz_c1 x] + 11.6}]
  via2 $x_plate 0.5
  rect m3 [expr {$x_plate - 0.3}] 0.2 [expr {$x_plate + 0.3}] 1.2
  via2 $x_plate [expr {$height - 0.5}]
  rect m3 [expr {$x_plate - 0.3}] [expr {$height - 1.2}] [expr {$x_plate + 0.3}] [expr {$height - 0.2}]

  # Join C1's bottom plate to n and its top plate to x
  via2 $x_plate $y_n
  set x_top [expr {$x_c - 3.0}]
  rect m4 $x_top [expr {$y_x - 0.6}] [expr {$x_c + 1.0}] [expr {$y_x + 0.6}]
  via3 [expr {$x_top + 0.4}] $y_x
  via2 [expr {$x_top + 0.4}] $y_x
  rect m3 [expr {$x_top + 0.05}] [expr {$y_x - 0.35}] [expr {$x_top + 0.75}] [expr {$y_x + 0.35}]

  # Place the bypass gate and the enable inverter
  # Gates are contacted on the side away from the rail, and the inverter's sources run into the ring.
  set x_s 45.5
  set top [expr {$height - 0.235}]
  place pz_bypass_n sky130_fd_pr__nfet_01v8 left $x_s bottom 0.235 w 16 l 0.15 nf 1 guard 1 botc 0 viagb 100
  place pz_bypass_p sky130_fd_pr__pfet_01v8 left $x_s top $top w 8 l 0.15 nf 1 guard 1 topc 0 viagt 100
  set x_i [expr {[edge pz_bypass_n right] + 1.5}]
  place pz_inv_n sky130_fd_pr__nfet_01v8 left $x_i bottom 0.5 w 0.5 l 0.15 nf 1 guard 1 botc 0 viagb 100
  place pz_inv_p sky130_fd_pr__pfet_01v8 left $x_i top $top w 1 l 0.15 nf 1 guard 1 topc 0 viagt 100
  foreach {name side} {pz_bypass_n -1 pz_inv_n -1 pz_bypass_p 1 pz_inv_p 1} {
    via1 [param $name x] [ring_y $name $side]
  }

  # Strap the bypass drains to n and the sources to x
  # The stripes are 0.44 um apart, so their vias alternate in height.
  foreach name {pz_bypass_n pz_bypass_p} {
    set half [expr {[param $name w] / 2.0 - 0.5}]
    set y_low($name) [expr {[param $name y] - $half}]
    set y_high($name) [expr {[param $name y] + $half}]
    foreach k {0 1} {
      for {set y [expr {$y_low($name) + $k * 0.5}]} {$y <= $y_high($name)} {set y [expr {$y + 1.0}]} {
        via1 [stripe $name $k] $y
      }
      path m2 0.14 [stripe $name $k] $y_low($name) [stripe $name $k] $y_high($name)
    }
  }
  set x_left [stripe pz_bypass_n 0]
  set x_right [stripe pz_bypass_n 1]
  path m2 0.14 $x_left $y_high(pz_bypass_n) $x_left $y_low(pz_bypass_p)
  via2 $x_right $y_high(pz_bypass_n)
  via2 $x_right $y_low(pz_bypass_p)
  path m3 0.15 $x_right $y_high(pz_bypass_n) $x_right $y_low(pz_bypass_p)

  # Run n from R1 under C1 into its bottom plate, and on over the bypass gate to the right edge
  path m2 0.2 $x_n1 $y_n $x_plate $y_n
  path m3 0.3 [expr {$x_c + 24.0}] $y_n [expr {$width - 0.3}] $y_n
  pin n metal3 [expr {$width - 1.0}] [expr {$y_n - 0.5}] $width [expr {$y_n + 0.5}]

  # Run x from the left edge to the bypass gate
  path m2 0.2 0.7 $y_x $x_left $y_x
  via2 0.9 $y_x
  pin x metal3 0 [expr {$y_x - 0.5}] 1.5 [expr {$y_x + 0.5}]

  # Join the inverter, its output pz_off
  lassign [join_inverter pz_inv_n pz_inv_p] x_drain x_en

  # Join the gates
  # pz_en drives the inverter and the PMOS gate; the inverter's output pz_off drives the NMOS gate.
  set y_gn [gate_bar pz_bypass_n 1 1 1]
  set y_gp [gate_bar pz_bypass_p 1 1 -1]
  set x_off [expr {[stripe pz_bypass_n 1] + 0.7}]
  rect m1 [finger pz_bypass_n 1] [expr {$y_gn - 0.0925}] $x_off [expr {$y_gn + 0.0925}]
  via1 $x_off $y_gn
  path m2 0.14 $x_off $y_gn $x_off $y_off $x_drain $y_off
  set x_pen [expr {[stripe pz_bypass_p 1] + 0.7}]
  rect m1 [finger pz_bypass_p 1] [expr {$y_gp - 0.0925}] $x_pen [expr {$y_gp + 0.0925}]
  via1 $x_pen $y_gp
  via1 $x_en $y_en
  path m2 0.14 $x_pen $y_gp $x_pen $y_en $x_en $y_en
  via2 $x_en $y_en
  path m3 0.2 $x_en $y_en $x_en [expr {$height - 0.5}]
  pin pz_en metal3 [expr {$x_en - 0.5}] [expr {$height - 1.0}] [expr {$x_en + 0.5}] $height
}

# Draw the block
draw_cell pz_filter
quit -noprompt
