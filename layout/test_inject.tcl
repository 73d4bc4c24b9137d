# Test charge injector layout

source [file join [file dirname [info script]] lib.tcl]

# Tie a dummy strip's ends together and to its ring's bottom side
proc strip_dummy {name k} {
  lassign [strip_end $name $k 1] x y
  rect m1 [expr {$x - 0.115}] [ring_y $name -1] [expr {$x + 0.115}] $y
}

# Strap both stripes of a one-finger MOS, vias alternating in height
proc stripes {name} {
  set half [expr {[param $name w] / 2.0 - 0.5}]
  set low [expr {[param $name y] - $half}]
  set high [expr {[param $name y] + $half}]
  foreach k {0 1} {
    for {set y [expr {$low + $k * 0.5}]} {$y <= $high} {set y [expr {$y + 1.0}]} { via1 [stripe $name $k] $y }
    path m2 0.14 [stripe $name $k] $low [stripe $name $k] $high
  }
  return [list $low $high]
}

# Carry a gate bar sideways to a via at x
proc gate_out_to {name side x} {
  set y [gate_bar $name 1 1 $side]
  rect m1 [finger $name 1] [expr {$y - 0.0925}] $x [expr {$y + 0.0925}]
  via1 $x $y
  return $y
}

proc draw_test_inject {} {
  set height 37.0
  set top [expr {$height - 0.235}]
  set y_bar 34.7

  # Place the injection capacitor as five abutted units
  # Abutted units share their bottom plates (in); each top plate (plate) rises on m4 to one bar above the row.
  set x_c 4.5
  set pitch 33.46
  foreach i {1 2 3 4 5} {
    place ti_cap$i sky130_fd_pr__cap_mim_m3_1 left [expr {$x_c + ($i - 1) * $pitch}] bottom 1.6 \
      w 31.6 l 31.6 wmax 31.6 lmax 31.6
    set x [param ti_cap$i x]
    rect m4 [expr {$x - 15.0}] [expr {[param ti_cap$i y] + 14.0}] [expr {$x + 13.0}] [expr {$y_bar + 0.4}]
  }
  set x_end [expr {$x_c + 5 * $pitch}]
  rect m4 [expr {$x_c + 0.4}] [expr {$y_bar - 0.4}] [expr {$x_end + 14.0}] [expr {$y_bar + 0.4}]

  # Bring in out to the bottom edge
  pin in metal3 [expr {$x_c + 1.0}] 0 [expr {$x_c + 3.0}] 2.0

  # Place the transmission gate, test_in on stripe 0 and gate_out on stripe 1
  set x_t [expr {$x_end + 2.0}]
  place ti_pass_n sky130_fd_pr__nfet_01v8 left $x_t bottom 0.235 w 12 l 0.15 nf 1 guard 1 botc 0 viagb 100
  place ti_pass_p sky130_fd_pr__pfet_01v8 left $x_t top $top w 12 l 0.15 nf 1 guard 1 topc 0 viagt 100
  via1 [param ti_pass_n x] [ring_y ti_pass_n -1]
  via1 [param ti_pass_p x] [ring_y ti_pass_p 1]
  lassign [stripes ti_pass_n] low_n high_n
  lassign [stripes ti_pass_p] low_p high_p
  set x_in [stripe ti_pass_n 0]
  set x_out [stripe ti_pass_n 1]
  path m2 0.14 $x_out $high_n $x_out $low_p
  via2 $x_in $high_n
  via2 $x_in $low_p
  path m3 0.15 $x_in $high_n $x_in [expr {$height - 0.5}]
  pin test_in metal3 [expr {$x_in - 0.5}] [expr {$height - 1.0}] [expr {$x_in + 0.5}] $height

  # Place the series resistor with a dummy strip at each end
  set x_r [expr {[edge ti_pass_n right] + 1.5}]
  place ti_resistor sky130_fd_pr__res_high_po_0p69 left $x_r bottom 0.235 w 0.69 l 7 nx 3 guard 1 viagb 100
  via1 [param ti_resistor x] [ring_y ti_resistor -1]
  strip_dummy ti_resistor 0
  strip_dummy ti_resistor 2

  # Join gate_out along the bottom, from the resistor to the gate's stripe
  set y_out 1.6
  lassign [strip_via ti_resistor 1 -1] x_rb y_rb
  path m2 0.14 $x_rb $y_rb $x_rb $y_out
  path m2 0.14 $x_out $low_n $x_out $y_out

  # Take plate from the resistor's top up to the bar
  lassign [strip_via ti_resistor 1 1] x_rt y_rt
  via2 $x_rt $y_rt
  rect m2 [expr {$x_rt - 0.14}] [expr {$y_rt - 0.2}] [expr {$x_rt + 0.14}] [expr {$y_rt + 0.2}]
  path m3 0.2 $x_rt $y_rt $x_rt $y_bar
  via3 $x_rt $y_bar

  # Place the hold switch, drain on gate_out
  set x_h [expr {[edge ti_resistor right] + 1.0}]
  place ti_hold sky130_fd_pr__nfet_01v8 left $x_h bottom 0.5 w 0.42 l 4 nf 1 guard 1 botc 0 viagb 100
  via1 [param ti_hold x] [ring_y ti_hold -1]
  stripe_to_ring ti_hold 0 -1
  set x_hd [stripe ti_hold 1]
  set y_hd [expr {[param ti_hold y] - 0.1}]
  via1 $x_hd $y_hd
  path m2 0.14 $x_hd $y_hd $x_hd $y_out $x_out $y_out

  # Place the enable inverter
  set x_i [expr {[edge ti_hold right] + 1.0}]
  place ti_inv_n sky130_fd_pr__nfet_01v8 left $x_i bottom 0.5 w 0.42 l 0.15 nf 1 guard 1 botc 0 viagb 100
  place ti_inv_p sky130_fd_pr__pfet_01v8 left $x_i top $top w 0.84 l 0.15 nf 1 guard 1 topc 0 viagt 100
  via1 [param ti_inv_n x] [ring_y ti_inv_n -1]
  via1 [param ti_inv_p x] [ring_y ti_inv_p 1]
  set width [expr {[edge ti_inv_n right] + 5.0}]

  # Join the inverter, its output enable_b
  lassign [join_inverter ti_inv_n ti_inv_p] x_drain x_en

  # Join test_en to the inverter and the NMOS pass gate
  set y_en 20.0
  via1 $x_en $y_en
  set x_gn [expr {$x_out + 0.7}]
  set y_gn [gate_out_to ti_pass_n 1 $x_gn]
  path m2 0.14 $x_gn $y_gn $x_gn $y_en $x_en $y_en
  set x_port [expr {$width - 4.0}]
  via1 $x_port $y_en
  path m1 0.14 $x_en $y_en $x_port $y_en
  via2 $x_port $y_en
  path m2 0.14 $x_port $y_en $x_port [expr {$y_en + 0.3}]
  path m3 0.2 $x_port $y_en $x_port [expr {$height - 0.5}]
  pin test_en metal3 [expr {$x_port - 0.5}] [expr {$height - 1.0}] [expr {$x_port + 0.5}] $height

  # Join enable_b to the PMOS pass gate and the hold gate
  set y_eb 22.0
  set x_gp [expr {$x_out + 0.7}]
  set y_gp [gate_out_to ti_pass_p -1 $x_gp]
  path m2 0.14 $x_gp $y_gp $x_gp $y_eb $x_drain $y_eb
  set y_gh [gate_bar ti_hold 1 1 1]
  set x_gh [finger ti_hold 1]
  path m1 0.0925 $x_gh $y_gh $x_gh 16.0
  via1 $x_gh 16.0
  path m2 0.14 $x_gh 16.0 $x_drain 16.0

  # Draw the rails
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 [expr {$height - 1.0}] $width $height
}

# Draw the block
draw_cell test_inject
quit -noprompt
