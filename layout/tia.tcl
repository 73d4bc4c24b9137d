# Transimpedance stage layout

source [file join [file dirname [info script]] lib.tcl]

# Wiring

# Draw an m2 track over a list of points
proc track_over {y xs} { track $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] }

# Take a gate bar to a rise beside it, clear of a drain line at the device's centre
proc gate_leg {name side ys yt} {
  set yg [gate_bar $name 1 [param $name nf] $side]
  set xv [expr {[stripe $name [param $name nf]] - 0.3}]
  set xr [expr {[stripe $name [param $name nf]] + 0.1}]
  via1 $xv $yg
  stub $xv $yg $ys
  rect m2 [expr {$xv - 0.14}] [expr {$ys - 0.2}] [expr {$xr + 0.2}] [expr {$ys + 0.2}]
  rise $xr $ys $yt
  return $xr
}

# Tie the gate pad of finger f to the guard ring on the same side
# The pads sit nearer the diffusion than tie_gate assumes when the other side has none.
proc tie_pad {name f side} {
  set x1 [expr {[stripe $name [expr {$f - 1}]] + 0.2}]
  set x2 [expr {[stripe $name $f] - 0.2}]
  set yp [gate_y $name $side]
  set yr [ring_y $name $side]
  rect m1 $x1 [expr {min($yp, $yr)}] $x2 [expr {max($yp, $yr)}]
}

# Tie the gate pad of finger f to the ring's side, left (-1) or right (1)
proc tie_pad_side {name f side} {
  set y [gate_y $name 1]
  set xp [finger $name $f]
  set xr [ring_x $name $side]
  rect m1 [expr {min($xp, $xr)}] [expr {$y - 0.0925}] [expr {max($xp, $xr)}] [expr {$y + 0.0925}]
}

proc draw_tia {} {

  # Place the folding sinks on the vss rail, dummy A A B B B B A A dummy
  # Fingers 2-3 and 8-9 are XMsink_out (A), 4-7 XMsink_ref (B).
  place tia_sink sky130_fd_pr__nfet_01v8 left 1.5 bottom 0.235 w 7 l 1 nf 10 guard 1 botc 0 viagb 100 viagt 100

  # Set the tracks between the tiers
  # NMOS devices stand on the vss rail, PMOS devices hang from the vdd rail, and the tracks run between.
  set nmos_top [edge tia_sink top]
  set nmos_ends [expr {$nmos_top + 0.4}]
  foreach {net i} {ib_tia 0 vcn 1 pbias 2 vcp 3 fold_ref 4 fold_out 5 out 6} {
    set t($net) [expr {$nmos_top + 1.1 + 0.6 * $i}]
  }
  set pmos_bottom [expr {$t(out) + 1.0}]
  set pmos_ends [expr {$pmos_bottom - 0.3}]
  set pair_height 39.69
  set height [expr {$pmos_bottom + $pair_height + 1.6 + 0.235}]
  set top [expr {$height - 0.235}]

  # Place the feedback capacitor at the left edge, its bottom plate strip outward
  set cf_x [expr {1.5 + 2.83}]
  set cf_right [expr {$cf_x + 2.83}]
  place tia_cf sky130_fd_pr__cap_mim_m3_1 centre $cf_x centre [expr {$pmos_bottom + 2.1}] -turn 180 w 3.8 l 3.8

  # Place the feedback resistor, a snake of four segments, between two dummies
  # Both ends sit at the bottom, beside the capacitor and over the pair's gate line. Magic counts the
  # three bends 3.77 um short, so each segment is 15.94 um for l = 60 um. Each dummy is 4.16 um shorter
  # than a segment, since its contacts lie outside its length; the poly then ends level.
  set rf_segment 15.94
  set rf_x [expr {$cf_right + 1.9 + 0.83 + 1.245}]
  set rf_y [expr {$pmos_bottom + 0.6 + $rf_segment / 2.0}]
  place tia_rf sky130_fd_pr__res_high_po_0p35 centre $rf_x centre $rf_y w 0.35 l $rf_segment nx 4 snake 1 guard 0
  foreach {name dx} {tia_rf_left -2.075 tia_rf_right 2.075} {
    place $name sky130_fd_pr__res_high_po_0p35 centre [expr {$rf_x + $dx}] centre $rf_y \
      w 0.35 l [expr {$rf_segment - 4.16}] nx 1 guard 0
  }

  # Place the input pair, dummy A A B B B B A A dummy
  # Fingers 2-3 and 8-9 are XMin_inv (A, gate x), 4-7 XMin_ref (B, gate vcm). Its well and ring sit on
  # tail, so the pair keeps 1.6 um under the vdd rail and 1.5 um from every vdd well.
  set pair_x [expr {$rf_x + 2.075 + 2.0 + 4.785}]
  set pair_y [expr {$pmos_bottom + $pair_height / 2.0}]
  place tia_pair sky130_fd_pr__pfet_01v8_lvt centre $pair_x centre $pair_y w 37.5 l 0.5 nf 10 guard 1 \
    viagl 100 viagr 100

  # Place the tail under the rail, gate pads at the bottom only
  set x [expr {[edge tia_pair right] + 1.5}]
  place tia_tail sky130_fd_pr__pfet_01v8 left $x top $top w 36.8 l 1 nf 5 guard 1 topc 0 viagt 100

  # Place the PMOS bias: the pbias diode and the vcn leg sharing a source, then the vcp diode
  set x [expr {[edge tia_tail right] + 1.5}]
  place tia_bias_p sky130_fd_pr__pfet_01v8 left $x top $top w 8 l 1 nf 2 guard 1 topc 0 viagt 100
  set x [expr {[edge tia_bias_p right] + 1.5}]
  place tia_vcp sky130_fd_pr__pfet_01v8_lvt left $x top $top w 0.8 l 1 nf 1 guard 1 topc 0 viagt 100

  # Place the PMOS cascodes and the output mirror under the rail
  # Mirror fingers 2-3 and 8-9 are XMtop_out (A), 4-7 XMtop_ref (B).
  set x [expr {[edge tia_vcp right] + 1.5}]
  place tia_pcas_out sky130_fd_pr__pfet_01v8_lvt left $x top $top w 4 l 0.5 nf 2 guard 1 topc 0 viagt 100
  set x [expr {[edge tia_pcas_out right] + 1.5}]
  place tia_pcas_ref sky130_fd_pr__pfet_01v8_lvt left $x top $top w 4 l 0.5 nf 2 guard 1 topc 0 viagt 100
  set x [expr {[edge tia_pcas_ref right] + 1.5}]
  place tia_top sky130_fd_pr__pfet_01v8 left $x top $top w 3 l 0.5 nf 10 guard 1 topc 0 viagt 100 viagb 100
  set width [expr {[edge tia_top right] + 3.0}]

  # Place the NMOS bias beside the sinks
  set x [expr {[edge tia_sink right] + 1.5}]
  foreach {name w l} {tia_bias 2 1 tia_pbias_leg 2 1 tia_vcp_leg 2 1 tia_vcn 0.42 2} {
    place $name sky130_fd_pr__nfet_01v8 left $x bottom 0.235 w $w l $l nf 1 guard 1 botc 0 viagb 100
    set x [expr {[edge $name right] + 1.5}]
  }

  # Place the NMOS cascodes under the PMOS cascodes, drain stripes in line
  foreach {name pmos} {tia_ncas_out tia_pcas_out tia_ncas_ref tia_pcas_ref} {
    place $name sky130_fd_pr__nfet_01v8 centre [param $pmos x] bottom 0.235 w 6 l 0.5 nf 2 guard 1 botc 0 viagb 100
  }

  # Draw the rails
  pin vss metal2 0 0 $width 1
  pin vdd metal2 0 [expr {$height - 1}] $width $height

  # Tie the NMOS sources and rings to vss
  stripes_to_ring tia_sink [row_sources 10] -1
  foreach name {tia_bias tia_pbias_leg tia_vcp_leg tia_vcn} {
    stripes_to_ring $name 0 -1
    via1 [param $name x] [ring_y $name -1]
  }
  foreach name {tia_ncas_out tia_ncas_ref} { via1 [param $name x] [ring_y $name -1] }

  # Tie the PMOS sources and rings to vdd
  stripes_to_ring tia_tail {0 2 4} 1
  stripes_to_ring tia_bias_p 1 1
  stripes_to_ring tia_vcp 0 1
  stripes_to_ring tia_top [row_sources 10] 1
  foreach name {tia_pcas_out tia_pcas_ref} { via1 [param $name x] [ring_y $name 1] }

  # Join the pair's sources, its ring and the tail's drains
  set y_tail [expr {$pair_y + 12.0}]
  strap tia_pair [row_sources 10] 12.0
  strap tia_tail {1 3 5} [expr {$y_tail - [param tia_tail y]}]
  foreach side {-1 1} { via1 [ring_x tia_pair $side] $y_tail }
  rect m2 [expr {[ring_x tia_pair -1] - 0.18}] [expr {$y_tail - 0.18}] [expr {[stripe tia_tail 5] + 0.18}] [expr {$y_tail + 0.18}]

  # Tie the pair's dummy gates to the ring's sides
  # The ring's top side has no vias, since the generator's top and side vias collide at the corners.
  tie_pad_side tia_pair 1 -1
  tie_pad_side tia_pair 10 1

  # Run x from the left edge under the capacitor to the A gates
  # The line under the bottom plate is x itself, so it adds no capacitance there.
  set y_x [gate_y tia_pair -1]
  gate_bar tia_pair 2 3 -1
  gate_bar tia_pair 8 9 -1
  foreach f {2 9} { via1 [finger tia_pair $f] $y_x }
  track $y_x 0.3 [expr {[finger tia_pair 9] + 0.2}]
  via2 0.7 $y_x
  set cf_bottom [edge tia_cf bottom]
  pin x metal3 0 $cf_bottom [expr {$cf_x - 2.33}] [expr {$cf_bottom + 4.2}]

  # Join the resistor's x end to the gate line
  lassign [resistor_contact tia_rf 1] xr yr
  via1 $xr [expr {$yr - 0.5}]
  stub $xr $y_x [expr {$yr - 0.5}]

  # Join the resistor's out end to the capacitor's top plate and the out track
  lassign [resistor_contact tia_rf -1] xo yo
  set y_out [expr {$yo + 0.4}]
  set x_island [expr {$cf_right + 1.45}]
  via1 $xo $y_out
  rect m2 [expr {$x_island - 0.2}] [expr {$y_out - 0.18}] [expr {$xo + 0.18}] [expr {$y_out + 0.18}]
  rise $x_island $y_out $t(out)
  via3 $x_island $y_out
  rect m4 [expr {$cf_x + 0.5}] [expr {$y_out - 0.3}] [expr {$x_island + 0.3}] [expr {$y_out + 0.3}]
  track $t(out) [expr {$x_island - 0.2}] $width

  # Short the resistor dummies and tie them to the sinks' top ring
  foreach name {tia_rf_left tia_rf_right} {
    set x [param $name x]
    rect m1 [expr {$x - 0.115}] [ring_y tia_sink 1] [expr {$x + 0.115}] [expr {$rf_y + 7.7}]
  }

  # Take vcm from the B gates to the left edge
  set y_vcm [gate_bar tia_pair 4 7 1]
  via1 [finger tia_pair 5] $y_vcm
  track $y_vcm 0.3 [expr {[finger tia_pair 5] + 0.2}]
  via2 0.7 $y_vcm
  pin vcm metal3 0 [expr {$y_vcm - 0.5}] 1.2 [expr {$y_vcm + 0.5}]

  # Strap the pair's drains and take them down to the folding tracks
  strap tia_pair {2 8} -10.0
  strap tia_pair {4 6} -12.0
  set x_out(pair) [finger tia_pair 3]
  set x_ref(pair) [finger tia_pair 6]
  rise $x_out(pair) [expr {$pair_y - 10.0}] $t(fold_out)
  rise $x_ref(pair) [expr {$pair_y - 12.0}] $t(fold_ref)

  # Strap the sinks and take their drains up
  set ys [param tia_sink y]
  strap tia_sink {2 8} 1.2
  strap tia_sink {4 6} -0.2
  set x_out(sink) [finger tia_sink 3]
  set x_ref(sink) [finger tia_sink 6]
  rise $x_out(sink) [expr {$ys + 1.2}] $t(fold_out)
  rise $x_ref(sink) [expr {$ys - 0.2}] $t(fold_ref)

  # Join the sinks' gates to ib_tia and tie their dummy gates to the ring
  set yg [gate_bar tia_sink 2 9 1]
  tie_pad tia_sink 1 1
  tie_pad tia_sink 10 1
  set x [finger tia_sink 4]
  via1 $x $yg
  stub $x $yg $t(ib_tia)
  via2 0.7 $t(ib_tia)
  pin ib_tia metal3 0 [expr {$t(ib_tia) - 0.5}] 1.2 [expr {$t(ib_tia) + 0.5}]

  # Wire the NMOS bias: gates on the left of each device, drains on stripe 1
  foreach name {tia_bias tia_pbias_leg tia_vcp_leg tia_vcn} {
    set xg($name) [expr {[param $name x] - 0.3}]
    set xd($name) [stripe $name 1]
    set ygate [gate_bar $name 1 1 1]
    via1 $xg($name) $ygate
    stub $xg($name) $ygate $nmos_ends
    if {$name eq "tia_vcn"} { continue }
    set yd [expr {[param $name y] + [param $name w] / 2.0 - 0.4}]
    via1 $xd($name) $yd
    stub $xd($name) $yd $nmos_ends
  }

  # Join the vcn diode's drain to its gate on m1
  # Its stripe is too short for a via below the gate pad.
  set x [stripe tia_vcn 1]
  set ygate [gate_y tia_vcn 1]
  rect m1 [expr {$x - 0.115}] [param tia_vcn y] [expr {$x + 0.115}] [expr {$ygate + 0.0925}]
  rect m1 [expr {$x - 0.3}] [expr {$ygate - 0.2}] [expr {$x + 0.115}] [expr {$ygate + 0.0925}]
  foreach name {tia_bias tia_pbias_leg tia_vcp_leg} { stub $xg($name) $nmos_ends $t(ib_tia) }
  track $t(ib_tia) 0.3 [expr {$xg(tia_vcp_leg) + 0.14}]
  set name tia_bias
  rect m2 [expr {$xg($name) - 0.14}] [expr {$nmos_ends - 0.14}] [expr {$xd($name) + 0.14}] [expr {$nmos_ends + 0.14}]
  rise $xd(tia_pbias_leg) $nmos_ends $t(pbias)
  rise $xd(tia_vcp_leg) $nmos_ends $t(vcp)
  rise $xg(tia_vcn) $nmos_ends $t(vcn)

  # Take the tail's gates to pbias
  set yg [gate_bar tia_tail 1 5 -1]
  set x_tail [finger tia_tail 3]
  leg $x_tail $yg $pmos_ends $t(pbias)

  # Wire the PMOS bias: the pbias diode on stripe 0, the vcn leg on stripe 2
  set yg [gate_bar tia_bias_p 1 2 -1]
  set yb [expr {[param tia_bias_p y] - 3.0}]
  set ye [expr {[edge tia_bias_p bottom] - 0.4}]
  set x0 [stripe tia_bias_p 0]
  set x2 [stripe tia_bias_p 2]
  via1 $x0 $yb
  via1 [finger tia_bias_p 1] $yg
  rect m2 [expr {$x0 - 0.14}] [expr {$yg - 0.14}] [expr {[finger tia_bias_p 1] + 0.14}] [expr {$yg + 0.14}]
  stub $x0 $yb $ye
  rise $x0 $ye $t(pbias)
  leg $x2 $yb $ye $t(vcn)

  # Wire the vcp diode
  set yg [gate_bar tia_vcp 1 1 -1]
  set xv [stripe tia_vcp 1]
  set ye [expr {[edge tia_vcp bottom] - 0.4}]
  via1 [expr {[param tia_vcp x] - 0.2}] $yg
  rect m2 [expr {[param tia_vcp x] - 0.34}] [expr {$yg - 0.14}] [expr {$xv + 0.14}] [expr {$yg + 0.14}]
  leg $xv [param tia_vcp y] $ye $t(vcp)

  # Join the PMOS cascode gates to vcp
  set xs_vcp [list $xd(tia_vcp_leg) $xv]
  foreach name {tia_pcas_out tia_pcas_ref} {
    lappend xs_vcp [gate_leg $name -1 [expr {[edge $name bottom] - 0.4}] $t(vcp)]
  }
  track_over $t(vcp) $xs_vcp

  # Join the NMOS cascode gates to vcn and their sources to the folding tracks
  set xs_vcn [list $xg(tia_vcn) $x2]
  foreach name {tia_ncas_out tia_ncas_ref} fold {out ref} {
    lappend xs_vcn [gate_leg $name 1 $nmos_ends $t(vcn)]
    strap $name {0 2} -1.5
    set x_${fold}($name) [stripe $name 0]
  }
  rise $x_out(tia_ncas_out) [expr {[param tia_ncas_out y] - 1.5}] $t(fold_out)
  rise $x_ref(tia_ncas_ref) [expr {[param tia_ncas_ref y] - 1.5}] $t(fold_ref)
  track_over $t(vcn) $xs_vcn
  track_over $t(fold_out) [list $x_out(sink) $x_out(pair) $x_out(tia_ncas_out)]
  track_over $t(fold_ref) [list $x_ref(sink) $x_ref(pair) $x_ref(tia_ncas_ref)]
  track_over $t(pbias) [list $x_tail $x0 $xd(tia_pbias_leg)]

  # Join the output mirror's drains to the cascode sources
  # The A drains and pcas_out's sources share one height, the B drains and pcas_ref's another.
  set yt [param tia_top y]
  set y_a [expr {$yt + 0.7}]
  set y_b [expr {$yt - 0.5}]
  strap tia_top {2 8} 0.7
  strap tia_top {4 6} -0.5
  strap tia_pcas_out {0 2} [expr {$y_a - [param tia_pcas_out y]}]
  strap tia_pcas_ref {0 2} [expr {$y_b - [param tia_pcas_ref y]}]
  track $y_a [stripe tia_pcas_out 2] [stripe tia_top 2]
  track $y_b [stripe tia_pcas_ref 2] [stripe tia_top 4]

  # Join the cascode drains between the tiers: amp_out, then mirror
  foreach {pmos nmos} {tia_pcas_out tia_ncas_out tia_pcas_ref tia_ncas_ref} {
    set x [param $pmos x]
    set yp($pmos) [expr {[param $pmos y] - 1.4}]
    set yn [expr {[param $nmos y] + 1.5}]
    via1 $x $yp($pmos)
    via1 $x $yn
    rise $x $yp($pmos) $yn
  }

  # Tie the mirror's dummy gates to its ring and join its gates to the reference drain
  set yg [gate_bar tia_top 2 9 -1]
  tie_pad tia_top 1 -1
  tie_pad tia_top 10 -1
  set x [finger tia_top 3]
  via1 $x $yg
  stub $x $yg $yp(tia_pcas_ref)
  track $yp(tia_pcas_ref) [param tia_pcas_ref x] [expr {$x + 0.14}]

  # Bring out and amp_out to the right edge, side by side
  set x [param tia_pcas_out x]
  set y_amp [expr {$pmos_bottom + 1.0}]
  via2 $x $y_amp
  track $y_amp [expr {$x - 0.2}] $width
  via2 [expr {$width - 0.7}] $y_amp
  pin amp_out metal3 [expr {$width - 1.2}] [expr {$y_amp - 0.5}] $width [expr {$y_amp + 0.5}]
  via2 [expr {$width - 0.7}] $t(out)
  pin out metal3 [expr {$width - 1.2}] [expr {$t(out) - 0.5}] $width [expr {$t(out) + 0.5}]
}

# Draw the block
cellname rename (UNNAMED) tia
draw_tia

# Write the views
write_cell tia
quit -noprompt
