# KIT DEVICES AND PAINT, COORDINATES IN MICRONS

proc um {value} { return [expr {round($value * 200)}] }

proc device {gencell params} {
    set merged [sky130::${gencell}_check [dict merge [sky130::${gencell}_defaults] $params]]
    set name ${gencell}_[magic::get_gencell_hash $merged]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        cellname create $name
        load $name
        sky130::${gencell}_draw $merged
        property library sky130
        property gencell $gencell
        property parameters $merged
    }
    return $name
}

# Place a kit device with its bounding box's lower-left corner at x y; returns {x1 y1 x2 y2}.
proc place {parent inst gencell x y params {orient 0}} {
    set cell [device $gencell $params]
    load $parent
    select top cell
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell $orient
    identify $inst
    select cell $inst
    set bbox [box values]
    set dx [expr {[um $x] - [lindex $bbox 0]}]
    set dy [expr {[um $y] - [lindex $bbox 1]}]
    if {$dx > 0} { move e ${dx}i } elseif {$dx < 0} { move w [expr {-$dx}]i }
    if {$dy > 0} { move n ${dy}i } elseif {$dy < 0} { move s [expr {-$dy}]i }
    return [lmap value [box values] {expr {$value / 200.0}}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}


# SENSE ROW

# HELPERS

# The generators shift a transistor off its origin when only one gate contact is drawn, so
# placement goes by the gate itself: the gate centre lands on x y.
proc sense_fet {instance gencell x y params} {
    set cell [device $gencell $params]
    load $cell
    select top cell
    set bbox [box values]
    select clear
    box values {*}$bbox
    if {[string match *pfet* $gencell]} { select area pfet } else { select area nfet }
    set gate [select bbox]
    select clear
    set gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 400.0}]
    set gate_y [expr {([lindex $gate 1] + [lindex $gate 3]) / 400.0}]
    set x1 [expr {$x + [lindex $bbox 0] / 200.0 - $gate_x}]
    set y1 [expr {$y + [lindex $bbox 1] / 200.0 - $gate_y}]
    place lerbti_sense_row $instance $gencell $x1 $y1 $params
}

proc sense_m1 {x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc sense_m2 {y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc sense_via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc sense_mcon {x y} {
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc sense_via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# tap strip, kind n or p
proc sense_tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    set x_mid [expr {($x1 + $x2) / 2.0}]
    set y_mid [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 >= $y2 - $y1} {
        set cut [list [expr {$x1 + 0.2}] [expr {$y_mid - 0.085}] [expr {$x2 - 0.2}] [expr {$y_mid + 0.085}]]
    } else {
        set cut [list [expr {$x_mid - 0.085}] [expr {$y1 + 0.2}] [expr {$x_mid + 0.085}] [expr {$y2 - 0.2}]]
    }
    lassign $cut cut_x1 cut_y1 cut_x2 cut_y2
    rect locali [expr {$cut_x1 - 0.08}] [expr {$cut_y1 - 0.08}] [expr {$cut_x2 + 0.08}] [expr {$cut_y2 + 0.08}]
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact $cut_x1 $cut_y1 $cut_x2 $cut_y2
}

# m2 track over its vias
proc sense_track {y xs} {
    set xs [lsort -real $xs]
    sense_m2 $y [expr {[lindex $xs 0] - 0.16}] [expr {[lindex $xs end] + 0.16}]
}

# m1 riser with its vias
proc sense_riser {x ys} {
    set ys [lsort -real $ys]
    sense_m1 $x [expr {[lindex $ys 0] - 0.16}] [expr {[lindex $ys end] + 0.16}]
    foreach y $ys { sense_via1 $x $y }
}

# dummy finger on VSTR, side -1 at the left end
proc sense_dummy {x strip half_pad side finger_bottom finger_top bus_y} {
    foreach x_end [list [expr {$x - $strip}] [expr {$x + $strip}]] {
        sense_m1 $x_end $finger_top [expr {$bus_y + 0.16}] 0.23
        sense_via1 $x_end $bus_y
    }
    set x_outer [expr {$x + $side * $strip}]
    set x_pad [expr {$x - $side * $half_pad}]
    set pad_bottom [expr {$finger_bottom - 0.435}]
    rect metal1 [expr {min($x_outer - 0.115, $x_pad)}] $pad_bottom \
        [expr {max($x_outer + 0.115, $x_pad)}] [expr {$finger_bottom - 0.205}]
    sense_m1 $x_outer $pad_bottom [expr {$finger_bottom + 0.1}] 0.23
}

# MIM turned by 180 degrees, metal3 lower-left corner at x y
proc sense_mim {instance x y} {
    place lerbti_sense_row $instance sky130_fd_pr__cap_mim_m3_1 $x $y {w 10 l 10} 180
}

# MIM top plate to an m2 bus
proc sense_mim_feed {x y plate_x} {
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.35}] [expr {$x + 0.4}] [expr {$y + 0.85}]
    rect metal4 $plate_x [expr {$y + 0.3}] [expr {$x + 0.2}] [expr {$y + 0.8}]
    sense_via2 $x $y
    rect via3 [expr {$x - 0.16}] [expr {$y + 0.39}] [expr {$x + 0.16}] [expr {$y + 0.71}]
}

proc draw_sense_row {} {
    cellname create lerbti_sense_row
    load lerbti_sense_row
    select top cell

    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8

    # FLOOR PLAN
    # bottom to top: gate tracks, nfets, VSS rail, drain tracks, pfets, pfet gate tracks, VSTR band
    lassign {0.25 0.85 1.45 2.05 2.65} low_ibias low_stress low_bias_n low_shared low_stress_hb
    set nfet_bottom 3.8
    set rail_y 8.55
    lassign {9.45 10.05 10.65 11.25 11.85 12.45 13.05 13.65} \
        mid_vstr mid_inverter mid_shifter mid_ibias mid_bias_n mid_vc mid_vg mid_dut_gate
    set pfet_bottom 14.5
    set gate_stress_h 16.2
    set gate_stress_hb 16.8
    set vdd_y 20.0
    set tap_low_y 18.8

    # right of the VSTR spine the mux tracks carry the mirror nets
    set mid_mir_c $mid_vstr
    set mid_mir_r $mid_inverter
    set mid_bias_c $mid_shifter
    set low_bias_c $low_shared

    set finger_bottom 21.0
    set finger_width 16
    set cascode_width 4
    set finger_top [expr {$finger_bottom + $finger_width}]
    set cascode_top [expr {$finger_bottom + $cascode_width}]
    set tap_high_y [expr {$finger_top + 4.4}]
    set bus_low 19.55                       ;# VG below the DUT and replica, STRESS_HB below the parks
    set bus_high 20.15                      ;# DUT_GATE below the DUT and replica, VC below the cascodes
    lassign [lmap step {0 1 2 3 4 5} {expr {$finger_top + 0.65 + 0.6 * $step}}] \
        bus_vstr bus_rep_d bus_dut_d bus_vg bus_idut bus_vc

    set x_mux_inverter 4.5
    set x_vdd_tap 5.5
    set x_stress_riser 3.0
    set x_stress_b_riser 5.5
    set x_shifter1 10.0
    set x_shifter2 12.4
    set x_tg2 14.8
    set x_tg1 17.2
    set x_stress_hb_riser 11.2
    set x_stress_h_riser 13.6
    set x_dut_gate_riser 18.1
    set x_vg_riser 18.7
    set x_spine_left 19.6
    set x_ibias_riser 21.0
    set x_swb 22.0
    set x_swb_gate 22.8
    set x_pkn 24.4
    set x_bias_n_riser 25.6
    set x_bias_c_riser 26.4
    set x_mnbc 28.0
    set mirror_x0 32.0
    set mirror_pitch 5.2
    set x_mnrc [expr {$mirror_x0 + 6 * $mirror_pitch + 3.8}]
    set x_mncc [expr {$x_mnrc + 2.4}]
    set nfet_right [expr {$x_mncc + 1.6}]

    set main_x0 21.0
    set main_pitch 2.2
    set cascode_pitch 1.8
    set main_last [expr {$main_x0 + 33 * $main_pitch}]
    set cascode_x0 [expr {$main_last + 2.2}]
    set x_vg_column [expr {$main_last + 1.19}]
    set x_vc_riser [expr {$cascode_x0 + 0.9}]
    set x_vc_column [expr {$cascode_x0 + 9 * $cascode_pitch + 1.4}]
    set x_mpcb [expr {$x_vc_column + 5.3}]
    set x_pkc [expr {$x_mpcb + 6.0}]
    set x_pkg [expr {$x_pkc + 2.0}]
    set x_park_riser [expr {$x_pkg + 1.1}]
    set x_spine_right [expr {$x_pkg + 1.9}]
    set well_right [expr {$x_spine_right + 0.5}]

    set mim_x 9.83
    set mim_vg_y 24.6
    set mim_vc_y 12.2
    set x_mim_feed 17.35

    # NFET ROW, GATE CONTACTS DOWN
    set gate_down {topc 0 botc 1 guard 0}
    foreach {instance x w l} [list \
            mux_invn $x_mux_inverter 0.42 0.15 \
            mux_lsn1 $x_shifter1 1 0.15         mux_lsn2 $x_shifter2 1 0.15 \
            mux_tg2n $x_tg2 0.42 0.15           mux_tg1n $x_tg1 0.42 0.15 \
            sense_pkn $x_pkn 0.42 0.25          sense_mnbc $x_mnbc 4 1 \
            sense_mnrc $x_mnrc 4 1              sense_mncc $x_mncc 2 1] {
        sense_fet $instance $nfet $x [expr {$nfet_bottom + $w / 2.0}] [dict merge $gate_down [list w $w l $l]]
    }

    # IBIAS MIRROR
    # R is XMNR, B the diode XMNB, C XMNC, each finger 4/4 with its source on the left. XMNB and
    # XMNR have two fingers each, so all three centre on C, and a dummy closes each end.
    set mirror_pattern {D R B C B R D}
    for {set k 0} {$k < 7} {incr k} {
        sense_fet sense_mirror_$k $nfet [expr {$mirror_x0 + $k * $mirror_pitch}] [expr {$nfet_bottom + 2.0}] \
            [dict merge $gate_down {w 4 l 4}]
    }

    # PFET ROW, GATE CONTACTS UP
    set gate_up {topc 1 botc 0 guard 0}
    foreach {instance x w l} [list \
            mux_invp $x_mux_inverter 0.84 0.25 \
            mux_lsp1 $x_shifter1 0.42 0.5       mux_lsp2 $x_shifter2 0.42 0.5 \
            mux_tg2p $x_tg2 0.42 0.15           mux_tg1p $x_tg1 0.42 0.25 \
            sense_swb $x_swb 1 0.25] {
        sense_fet $instance $pfet $x [expr {$pfet_bottom + $w / 2.0}] [dict merge $gate_up [list w $w l $l]]
    }

    # MATCHED DEVICES
    # DUT (A) and replica (B) in one common-centroid row of 8/1 fingers, A B B A eight times, a
    # dummy at each end. Their cascodes repeat the pattern in a row of their own.
    set pattern {A B B A}
    set finger_y [expr {$finger_bottom + $finger_width / 2.0}]
    set cascode_y [expr {$finger_bottom + $cascode_width / 2.0}]
    for {set k 0} {$k < 34} {incr k} {
        sense_fet main_$k $pfet [expr {$main_x0 + $k * $main_pitch}] $finger_y \
            [dict merge $gate_down [list w $finger_width l 1]]
    }
    for {set k 0} {$k < 10} {incr k} {
        sense_fet cascode_$k $pfet [expr {$cascode_x0 + $k * $cascode_pitch}] $cascode_y \
            [dict merge $gate_down [list w $cascode_width l 0.5]]
    }
    set small_y [expr {$finger_bottom + 0.21}]
    sense_fet sense_mpcb $pfet $x_mpcb $small_y [dict merge $gate_down {w 0.42 l 8}]
    sense_fet sense_pkc $pfet $x_pkc $small_y [dict merge $gate_down {w 0.42 l 0.25}]
    sense_fet sense_pkg $pfet $x_pkg $small_y [dict merge $gate_down {w 0.42 l 0.25}]

    # DECOUPLING
    # Both MIMs sit over the mux, left of the DUT, on metal3 and metal4 only. They are turned so that
    # the bottom-plate via3 column faces the pins and the top plates face their feeds.
    sense_mim sense_cvg [expr {$mim_x - 5.93}] [expr {$mim_vg_y - 5.2}]
    sense_mim sense_cvc [expr {$mim_x - 5.93}] [expr {$mim_vc_y - 5.2}]

    # WELLS AND TAPS
    rect nwell 3.7 14.0 7.3 16.1                                  ;# VDD island
    rect nwell 8.7 14.0 23.2 17.5                                 ;# mux pfets and XSWB on VSTR
    rect nwell 8.7 17.5 $well_right [expr {$tap_high_y + 0.5}]    ;# VSTR band
    sense_tap n 5.3 $pfet_bottom 5.7 [expr {$pfet_bottom + 0.84}]
    foreach y [list $tap_low_y $tap_high_y] {
        sense_tap n 9.2 [expr {$y - 0.2}] [expr {$well_right - 0.4}] [expr {$y + 0.2}]
    }
    sense_tap p 2.6 [expr {$rail_y - 0.25}] $nfet_right [expr {$rail_y + 0.25}]

    # VSS
    pin VSS metal2 0 [expr {$rail_y - 0.3}] 1.0 [expr {$rail_y + 0.3}]
    rect metal2 0 [expr {$rail_y - 0.3}] $nfet_right [expr {$rail_y + 0.3}]
    set sources [list [expr {$x_mux_inverter + 0.22}] \
        [expr {$x_shifter1 - 0.22}] [expr {$x_shifter2 - 0.22}] [expr {$x_pkn - 0.27}]]
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$mirror_x0 + $k * $mirror_pitch}]
        lappend sources [expr {$x - 2.145}]
        if {[lindex $mirror_pattern $k] eq "D"} { lappend sources [expr {$x + 2.145}] }
    }
    foreach x $sources {
        sense_m1 $x [expr {$nfet_bottom + 0.1}] [expr {$rail_y + 0.16}] 0.23
        sense_mcon $x $rail_y
        sense_via1 $x $rail_y
    }

    # VDD
    # island tap between both sources
    pin VDD metal2 0 [expr {$vdd_y - 0.25}] 1.0 [expr {$vdd_y + 0.25}]
    sense_m2 $vdd_y 0 [expr {$x_vdd_tap + 0.16}]
    sense_m1 $x_vdd_tap [expr {$pfet_bottom + 0.2}] [expr {$vdd_y + 0.16}]
    sense_mcon $x_vdd_tap [expr {$pfet_bottom + 0.42}]
    sense_via1 $x_vdd_tap $vdd_y
    rect metal1 [expr {$x_mux_inverter + 0.105}] [expr {$pfet_bottom + 0.25}] \
        [expr {$x_vdd_tap + 0.13}] [expr {$pfet_bottom + 0.5}]

    # STRESS INVERTERS
    sense_m1 [expr {$x_mux_inverter - 0.22}] [expr {$nfet_bottom + 0.2}] [expr {$pfet_bottom + 0.3}] 0.23
    sense_via1 [expr {$x_mux_inverter - 0.22}] $mid_inverter
    sense_track $mid_inverter [list [expr {$x_mux_inverter - 0.22}] $x_stress_b_riser]
    sense_riser $x_stress_b_riser [list $low_shared $mid_inverter]

    pin STRESS metal2 0 [expr {$gate_stress_hb - 0.25}] 1.0 [expr {$gate_stress_hb + 0.25}]
    sense_m2 $gate_stress_hb 0 [expr {$x_mux_inverter + 0.16}]
    sense_riser $x_stress_riser [list $low_stress $gate_stress_hb]
    sense_m1 $x_mux_inverter [expr {$pfet_bottom + 1.1}] [expr {$gate_stress_hb + 0.16}]
    sense_via1 $x_mux_inverter $gate_stress_hb

    # LEVEL SHIFTER
    # shared drain lines
    foreach x [list $x_shifter1 $x_shifter2] {
        rect metal1 [expr {$x + 0.105}] [expr {$nfet_bottom + 0.9}] [expr {$x + 0.51}] [expr {$pfet_bottom + 0.1}]
        sense_via1 [expr {$x + 0.3}] $mid_shifter
        sense_m1 [expr {$x - 0.395}] $mid_vstr [expr {$pfet_bottom + 0.2}] 0.23
        sense_via1 [expr {$x - 0.395}] $mid_vstr
    }
    sense_track $mid_shifter [list [expr {$x_shifter1 + 0.3}] $x_stress_hb_riser]
    sense_track $mid_shifter [list [expr {$x_shifter2 + 0.3}] $x_stress_h_riser]
    sense_riser $x_stress_hb_riser [list $low_stress_hb $mid_shifter $gate_stress_hb]
    sense_riser $x_stress_h_riser [list $low_shared $mid_shifter $gate_stress_h]

    # TRANSMISSION GATES
    foreach x [list [expr {$x_tg2 - 0.22}] [expr {$x_tg2 + 0.22}] [expr {$x_tg1 - 0.22}] [expr {$x_tg1 + 0.22}]] {
        sense_m1 $x [expr {$nfet_bottom + 0.2}] [expr {$pfet_bottom + 0.2}] 0.23
    }
    sense_mcon [expr {$x_tg2 - 0.22}] $rail_y
    sense_via1 [expr {$x_tg2 - 0.22}] $rail_y
    sense_via1 [expr {$x_tg2 + 0.22}] $mid_dut_gate
    sense_via1 [expr {$x_tg1 + 0.22}] $mid_dut_gate
    sense_via1 [expr {$x_tg1 - 0.22}] $mid_vg
    sense_track $mid_dut_gate [list [expr {$x_tg2 + 0.22}] $x_dut_gate_riser]
    sense_riser $x_dut_gate_riser [list $mid_dut_gate $bus_high]
    sense_riser $x_vg_riser [list $mid_vg $bus_low]

    foreach {x y} [list $x_shifter1 $gate_stress_h $x_tg1 $gate_stress_h \
            $x_shifter2 $gate_stress_hb $x_tg2 $gate_stress_hb] {
        sense_m1 $x [expr {$pfet_bottom + 0.7}] [expr {$y + 0.16}]
        sense_via1 $x $y
    }
    sense_track $gate_stress_h [list $x_shifter1 $x_tg1]
    sense_track $gate_stress_hb [list $x_stress_hb_riser $x_tg2]

    # CONTROL GATE TRACKS
    set gate_pad_y [expr {$nfet_bottom - 0.32}]
    foreach {x y} [list $x_mux_inverter $low_stress $x_shifter1 $low_stress \
            $x_pkn $low_stress $x_shifter2 $low_shared $x_tg2 $low_shared $x_tg1 $low_stress_hb \
            $x_mnbc $low_bias_c $x_mnrc $low_bias_c $x_mncc $low_bias_c] {
        sense_m1 $x [expr {$y - 0.16}] $gate_pad_y
        sense_via1 $x $y
    }
    pin IBIAS metal2 0 0 1.0 0.5
    sense_m2 $low_ibias 0 [expr {$x_ibias_riser + 0.16}]
    sense_track $low_stress [list $x_stress_riser $x_swb_gate $x_pkn]
    sense_track $low_shared [list $x_stress_b_riser $x_shifter2]
    sense_track $low_shared [list $x_stress_h_riser $x_tg2]
    sense_track $low_stress_hb [list $x_stress_hb_riser $x_park_riser]

    # IBIAS SWITCH
    # XSWB sits in the pfet row on VSTR. Its gate takes STRESS up past the nfet row.
    set swb_pad [expr {$pfet_bottom + 1.0 + 0.32}]
    sense_m1 $x_swb_gate [expr {$low_stress - 0.16}] [expr {$swb_pad + 0.115}]
    sense_via1 $x_swb_gate $low_stress
    rect metal1 [expr {$x_swb - 0.145}] [expr {$swb_pad - 0.115}] [expr {$x_swb_gate + 0.13}] [expr {$swb_pad + 0.115}]
    foreach {x y} [list [expr {$x_swb - 0.27}] $mid_ibias [expr {$x_swb + 0.27}] $mid_bias_c] {
        sense_m1 $x [expr {$y - 0.16}] [expr {$pfet_bottom + 0.9}] 0.23
        sense_via1 $x $y
    }
    sense_riser $x_ibias_riser [list $low_ibias $mid_ibias]
    sense_track $mid_ibias [list $x_ibias_riser [expr {$x_swb - 0.27}]]

    # BIAS MIRRORS
    # XMNBC sets the cascode gates of XMNRC and XMNCC one diode above BIAS_N.
    set drains [list [expr {$x_pkn + 0.27}] $mid_bias_n [expr {$x_mnbc - 0.645}] $mid_bias_n \
        [expr {$x_mnbc + 0.645}] $mid_bias_c [expr {$x_mnrc - 0.645}] $mid_mir_r \
        [expr {$x_mnrc + 0.645}] $mid_vg [expr {$x_mncc - 0.645}] $mid_mir_c [expr {$x_mncc + 0.645}] $mid_vc]
    set gates {}
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {$mirror_x0 + $k * $mirror_pitch}]
        set kind [lindex $mirror_pattern $k]
        if {$kind eq "D"} {
            rect metal1 [expr {$x - 2.26}] [expr {$nfet_bottom - 0.435}] [expr {$x - 1.9}] [expr {$nfet_bottom + 0.1}]
            continue
        }
        lappend drains [expr {$x + 2.145}] [dict get [list R $mid_mir_r B $mid_bias_n C $mid_mir_c] $kind]
        lappend gates $x
        sense_m1 $x [expr {$low_bias_n - 0.16}] $gate_pad_y
        sense_via1 $x $low_bias_n
    }
    foreach {x y} $drains {
        sense_m1 $x [expr {$nfet_bottom + 0.1}] [expr {$y + 0.16}] 0.23
        sense_via1 $x $y
    }
    sense_track $low_bias_n [list $x_bias_n_riser {*}$gates]
    sense_riser $x_bias_n_riser [list $low_bias_n $mid_bias_n]
    sense_track $low_bias_c [list $x_bias_c_riser $x_mnbc $x_mnrc $x_mncc]
    sense_riser $x_bias_c_riser [list $low_bias_c $mid_bias_c]
    sense_track $mid_bias_c [list [expr {$x_swb + 0.27}] $x_bias_c_riser [expr {$x_mnbc + 0.645}]]
    sense_track $mid_bias_n [list [expr {$x_pkn + 0.27}] [expr {$mirror_x0 + 4 * $mirror_pitch + 2.145}]]
    sense_track $mid_mir_r [list [expr {$mirror_x0 + $mirror_pitch + 2.145}] [expr {$x_mnrc - 0.645}]]
    sense_track $mid_mir_c [list [expr {$mirror_x0 + 3 * $mirror_pitch + 2.145}] [expr {$x_mncc - 0.645}]]
    sense_track $mid_vg [list [expr {$x_tg1 - 0.22}] [expr {$x_mnrc + 0.645}]]
    sense_m2 $mid_vc [expr {$x_mim_feed - 0.3}] [expr {$x_vc_riser + 0.16}]
    sense_riser $x_vc_riser [list $mid_vc $bus_high]

    # MATCHED DEVICE WIRING
    # Every active finger crosses both gate buses and both drain buses, so the DUT and the replica
    # see the same wiring; only the via position differs.
    set pad_bottom [expr {$finger_bottom - 0.435}]
    for {set k 0} {$k < 34} {incr k} {
        set x [expr {$main_x0 + $k * $main_pitch}]
        if {$k == 0 || $k == 33} {
            sense_dummy $x 0.645 0.48 [expr {$k ? 1 : -1}] $finger_bottom $finger_top $bus_vstr
            continue
        }
        set x_source [expr {$x - 0.645}]
        set x_drain [expr {$x + 0.645}]
        sense_m1 $x_source $finger_top [expr {$bus_vstr + 0.16}] 0.23
        sense_via1 $x_source $bus_vstr
        sense_m1 $x_drain $finger_top [expr {$bus_dut_d + 0.16}] 0.23
        sense_m1 $x [expr {$bus_low - 0.16}] [expr {$pad_bottom + 0.05}]
        if {[lindex $pattern [expr {($k - 1) % 4}]] eq "A"} {
            sense_via1 $x_drain $bus_dut_d
            sense_via1 $x $bus_high
        } else {
            sense_via1 $x_drain $bus_rep_d
            sense_via1 $x $bus_low
        }
    }
    for {set k 0} {$k < 10} {incr k} {
        set x [expr {$cascode_x0 + $k * $cascode_pitch}]
        if {$k == 0 || $k == 9} {
            sense_dummy $x 0.395 0.23 [expr {$k ? 1 : -1}] $finger_bottom $cascode_top $bus_vstr
            continue
        }
        set x_source [expr {$x - 0.395}]
        set x_drain [expr {$x + 0.395}]
        sense_m1 $x_source $cascode_top [expr {$bus_dut_d + 0.16}] 0.23
        sense_m1 $x_drain $cascode_top [expr {$bus_idut + 0.16}] 0.23
        sense_m1 $x [expr {$bus_high - 0.16}] [expr {$pad_bottom + 0.05}]
        sense_via1 $x $bus_high
        if {[lindex $pattern [expr {($k - 1) % 4}]] eq "A"} {
            sense_via1 $x_source $bus_dut_d
            sense_via1 $x_drain $bus_idut
        } else {
            sense_via1 $x_source $bus_rep_d
            sense_via1 $x_drain $bus_vg
        }
    }

    set cascode_last [expr {$cascode_x0 + 8 * $cascode_pitch}]
    set main_first_drain [expr {$main_x0 + $main_pitch + 0.645}]
    sense_track $bus_high [list $x_dut_gate_riser [expr {$main_last - $main_pitch}]]
    sense_m2 $bus_low [expr {$x_mim_feed - 0.3}] [expr {$x_vg_column + 0.16}]
    sense_track $bus_high [list $x_vc_riser $x_mpcb $x_vc_column]
    sense_track $bus_low [list $x_pkc $x_park_riser]
    sense_track $bus_rep_d [list $main_first_drain [expr {$cascode_last - 0.395}]]
    sense_track $bus_dut_d [list $main_first_drain [expr {$cascode_last - 0.395}]]
    sense_track $bus_vg [list $x_vg_column [expr {$x_pkg + 0.27}]]
    sense_track $bus_vc [list $x_vc_column [expr {$x_pkc + 0.27}]]

    pin VSTR metal2 0 [expr {$bus_vstr - 0.25}] 1.0 [expr {$bus_vstr + 0.25}]
    sense_m2 $bus_vstr 0 [expr {$x_spine_right + 0.16}]
    pin IDUT metal2 0 [expr {$bus_idut - 0.25}] 1.0 [expr {$bus_idut + 0.25}]
    sense_m2 $bus_idut 0 [expr {$cascode_last + 0.395 + 0.16}]

    # CASCODE BIAS AND PARKS
    foreach {x y} [list [expr {$x_mpcb - 4.145}] $bus_vstr [expr {$x_mpcb + 4.145}] $bus_vc \
            [expr {$x_pkc - 0.27}] $bus_vstr [expr {$x_pkc + 0.27}] $bus_vc \
            [expr {$x_pkg - 0.27}] $bus_vstr [expr {$x_pkg + 0.27}] $bus_vg] {
        sense_m1 $x [expr {$finger_bottom + 0.2}] [expr {$y + 0.16}] 0.23
        sense_via1 $x $y
    }
    sense_m1 $x_mpcb [expr {$bus_high - 0.16}] [expr {$pad_bottom + 0.05}]
    sense_via1 $x_mpcb $bus_high
    foreach x [list $x_pkc $x_pkg] {
        sense_m1 $x [expr {$bus_low - 0.16}] [expr {$pad_bottom + 0.05}]
        sense_via1 $x $bus_low
    }
    sense_riser $x_park_riser [list $low_stress_hb $bus_low]
    sense_riser $x_vg_column [list $bus_low $bus_vg]
    sense_riser $x_vc_column [list $bus_high $bus_vc]

    # VSTR SPINES
    # taps to the source bus
    sense_riser $x_spine_left [list $mid_vstr $bus_vstr]
    sense_m1 $x_spine_left $bus_vstr [expr {$tap_high_y + 0.16}]
    sense_riser $x_spine_right [list $bus_vstr]
    sense_m1 $x_spine_right [expr {$tap_low_y - 0.16}] [expr {$tap_high_y + 0.16}]
    foreach x [list $x_spine_left $x_spine_right] {
        sense_mcon $x $tap_low_y
        sense_mcon $x $tap_high_y
    }
    sense_m2 $mid_vstr [expr {$mim_x - 5.43}] [expr {$x_spine_left + 0.16}]

    # MIM FEEDS
    # Via2 may not sit under the capacitor, so the bottom plates drop to VSTR in their left margin,
    # the upper one through its own stub off the spine. The top-plate islands keep 1.34 um from the
    # capacitor edge (capm.11).
    sense_m2 $mim_vg_y [expr {$mim_x - 5.43}] [expr {$x_spine_left + 0.16}]
    sense_via1 $x_spine_left $mim_vg_y
    sense_via2 [expr {$mim_x - 5.09}] $mim_vg_y
    sense_via2 [expr {$mim_x - 5.09}] $mid_vstr
    set plate_x [expr {$mim_x + 5.37}]
    sense_mim_feed $x_mim_feed $bus_low $plate_x
    sense_mim_feed $x_mim_feed $mid_vc $plate_x
}


# TRIM ROW

# PLACE TABLE

# One string per array row, top row first: R is a reference unit, 0 to 5 a unit
# of that bit's branch, D the spare place, drawn as a dummy. Every set is
# symmetric about the array's centre; bit 0 takes a centre place, the spare its mirror.
proc trim_pattern {} {
    return {
        5R4RR4R5
        R4R55R4R
        4R5RR5R4
        R5R44R5R
        5R3RR3R5
        R2R55R2R
        3R5RR5R3
        R5R10R5R
        R5RD1R5R
        3R5RR5R3
        R2R55R2R
        5R3RR3R5
        R5R44R5R
        4R5RR5R4
        R4R55R4R
        5R4RR4R5
    }
}

# GEOMETRY

# array places, dummy ring included: columns 0 to 9, rows 0 to 17
proc trim_column_x {j} { return [expr {11.1 + 14.8 * $j}] }
proc trim_row_y {i} { return [expr {31.5 + 2.2 * $i}] }

# drive columns: six bits, the measure inverter, the park nfet
proc trim_bit_x {k} { return [expr {5.0 + 3.0 * $k}] }

# heights in the drive band
proc trim_level {name} {
    return [dict get {vss 17.3 nfet 19.0 vdd 20.2 pfet 21.6 top 23.8 \
        mirror 20.8 mir_g 23.12 mir_d 19.8 idut 18.48} $name]
}

proc trim_lane_y {net} {
    set order {IDUT STRESS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5}
    return [expr {0.25 + 2.0 * [lsearch -exact $order $net]}]
}

# Lower edge of each 0.32 um bus (N is VBN). VBP is the lowest, so the mirror
# drains that rise to it never meet a track coming down from the array.
proc trim_bus_y {net} {
    set order {R N 0 1 2 3 4 5}
    return [expr {24.6 + 0.6 * [lsearch -exact $order $net]}]
}

proc trim_mirror_x {u} { return [expr {32.5 + 9.6 * $u}] }
proc trim_cascode_x {k} { return [expr {96.2 + 2.4 * $k}] }
proc trim_idut_x {} { return 95.0 }
proc trim_cap_x {} { return 80.0 }

# D on the ring, else the table's letter
proc trim_kind {rows i j} {
    if {$i == 0 || $i == 17 || $j == 0 || $j == 9} { return D }
    return [string index [lindex $rows [expr {16 - $i}]] [expr {$j - 1}]]
}

# nets draining into the gap right of column j, in track order
proc trim_column_nets {rows j} {
    set nets {}
    foreach net {R 5 4 3 2 1 0} {
        for {set i 1} {$i <= 16} {incr i} {
            if {[trim_kind $rows $i $j] eq $net} {
                lappend nets $net
                break
            }
        }
    }
    return $nets
}

proc trim_track_x {rows j net} {
    set slot [lsearch -exact [trim_column_nets $rows $j] $net]
    return [expr {[trim_column_x $j] + 6.30 + 0.40 * $slot}]
}

# HELPERS

# Place a kit device with the centre of its diffusion (a MIM: its origin) at x y.
# The generator shifts the channel off the origin when a gate contact is left out.
proc trim_at {inst gencell x y params} {
    set cell [device $gencell $params]
    load $cell
    select top cell
    lassign [box values] x1 y1
    set cx 0
    set cy 0
    if {[regexp {_([pn])fet_} $gencell -> type]} {
        select area ${type}diff
        lassign [select bbox] a b c d
        set cx [expr {($a + $c) / 2.0}]
        set cy [expr {($b + $d) / 2.0}]
    }
    place lerbti_trim_row $inst $gencell [expr {$x + ($x1 - $cx) / 200.0}] \
        [expr {$y + ($y1 - $cy) / 200.0}] $params
}

proc trim_via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via1 with its own metal1 pad, on a contact strip or a gate contact
proc trim_pad_via {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    trim_via1 $x $y
}

# tap strip; a long horizontal one may carry metal1 too
proc trim_tap {type x1 y1 x2 y2 {metal 0}} {
    rect ${type}subdiff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set ym [expr {($y1 + $y2) / 2.0}]
        set a [expr {$x1 + 0.2}]
        set b [expr {$x2 - 0.2}]
        rect ${type}subdiffcont $a [expr {$ym - 0.085}] $b [expr {$ym + 0.085}]
        rect locali [expr {$a - 0.08}] [expr {$ym - 0.165}] [expr {$b + 0.08}] [expr {$ym + 0.165}]
        if {$metal} {
            rect viali $a [expr {$ym - 0.085}] $b [expr {$ym + 0.085}]
            rect metal1 [expr {$a - 0.06}] [expr {$ym - 0.23}] [expr {$b + 0.06}] [expr {$ym + 0.23}]
        }
    } else {
        set xm [expr {($x1 + $x2) / 2.0}]
        set a [expr {$y1 + 0.2}]
        set b [expr {$y2 - 0.2}]
        rect ${type}subdiffcont [expr {$xm - 0.085}] $a [expr {$xm + 0.085}] $b
        rect locali [expr {$xm - 0.165}] [expr {$a - 0.08}] [expr {$xm + 0.165}] [expr {$b + 0.08}]
    }
}

# tap strip up to a metal2 rail
proc trim_tap_spot {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.23}] [expr {$x + 0.15}] [expr {$y + 0.23}]
    trim_via1 $x $y
}

# PMOS ARRAY

proc trim_array {} {
    set rows [trim_pattern]
    set count [dict create]
    for {set i 0} {$i < 18} {incr i} {
        for {set j 0} {$j < 10} {incr j} {
            set kind [trim_kind $rows $i $j]
            switch -- $kind {
                D { set prefix XDUM }
                R { set prefix XREF }
                default { set prefix XB${kind}U }
            }
            dict incr count $prefix
            set inst $prefix[expr {[dict get $count $prefix] - 1}]
            trim_at $inst sky130_fd_pr__pfet_01v8 [trim_column_x $j] [trim_row_y $i] {w 1 l 12 guard 0}
        }
    }
    load lerbti_trim_row
    select top cell

    # sources, drain stubs, gate bridges
    set reach [dict create]
    for {set i 0} {$i < 18} {incr i} {
        set y [trim_row_y $i]
        for {set j 0} {$j < 10} {incr j} {
            set x [trim_column_x $j]
            set kind [trim_kind $rows $i $j]
            rect metal1 [expr {$x - 6.32}] [expr {$y - 0.5}] [expr {$x - 6.03}] [expr {$y + 0.5}]
            trim_via1 [expr {$x - 6.19}] $y

            # Dummy ties reach only the lower gate contact, which leaves room for
            # the VBP via next to the spare place.
            if {$kind eq "D"} {
                rect metal1 [expr {$x - 6.32}] [expr {$y - 0.935}] [expr {$x - 5.90}] [expr {$y + 0.5}]
                rect metal1 [expr {$x + 5.90}] [expr {$y - 0.935}] [expr {$x + 6.26}] [expr {$y + 0.5}]
                continue
            }
            set track [trim_track_x $rows $j $kind]
            rect metal1 [expr {$x + 6.03}] [expr {$y - 0.13}] [expr {$track + 0.29}] [expr {$y + 0.13}]
            trim_via1 [expr {$track + 0.13}] $y
            dict set reach $j $kind [expr {$y + 0.23}]
        }
        for {set j 1} {$j < 9} {incr j} {
            set x [trim_column_x $j]
            set left [trim_kind $rows $i $j]
            set right [trim_kind $rows $i [expr {$j + 1}]]
            if {$left eq "D" && $right eq "D"} { continue }
            set track [trim_track_x $rows $j R]
            set x1 [expr {$left eq "D" ? $track - 0.03 : $x + 5.95}]
            set x2 [expr {$right eq "D" ? $track + 0.29 : [trim_column_x [expr {$j + 1}]] - 5.95}]
            rect metal1 $x1 [expr {$y + 0.705}] $x2 [expr {$y + 0.935}]
            rect metal1 [expr {$track - 0.03}] [expr {$y + 0.69}] [expr {$track + 0.29}] [expr {$y + 0.95}]
            trim_via1 [expr {$track + 0.13}] [expr {$y + 0.82}]
            dict set reach $j R [expr {$y + 1.05}]
        }
    }

    # branch tracks down to their buses
    dict for {j nets} $reach {
        dict for {net top} $nets {
            set track [trim_track_x $rows $j $net]
            set bus [trim_bus_y $net]
            rect metal2 $track [expr {$bus - 0.07}] [expr {$track + 0.26}] $top
            trim_via1 [expr {$track + 0.13}] [expr {$bus + 0.16}]
        }
    }

    # VDD tracks between the tap rings
    set bottom [expr {[trim_row_y 0] - 1.9}]
    set top [expr {[trim_row_y 17] + 1.4}]
    for {set j 0} {$j < 10} {incr j} {
        set x [expr {[trim_column_x $j] - 6.19}]
        rect metal2 [expr {$x - 0.13}] [expr {$bottom + 0.07}] [expr {$x + 0.13}] [expr {$top + 0.53}]
        trim_via1 $x [expr {$bottom + 0.3}]
        trim_via1 $x [expr {$top + 0.3}]
    }

    # n-well and its tap grid, a strip in every gap
    set left 3.6
    set right [expr {[trim_column_x 9] + 6.9}]
    rect nwell [expr {$left - 0.2}] [expr {$bottom - 0.2}] [expr {$right + 0.8}] [expr {$top + 0.8}]
    trim_tap n $left $bottom [expr {$right + 0.6}] [expr {$bottom + 0.6}] 1
    trim_tap n $left $top [expr {$right + 0.6}] [expr {$top + 0.6}] 1
    trim_tap n $left $bottom [expr {$left + 0.6}] [expr {$top + 0.6}]
    trim_tap n $right $bottom [expr {$right + 0.6}] [expr {$top + 0.6}]
    for {set j 0} {$j < 9} {incr j} {
        set x [expr {[trim_column_x $j] + 7.1}]
        trim_tap n $x $bottom [expr {$x + 0.6}] [expr {$top + 0.6}]
    }
}

# BUSES

proc trim_buses {} {
    set rows [trim_pattern]
    foreach net {R 0 1 2 3 4 5} {
        set ends {}
        for {set j 1} {$j < 9} {incr j} {
            if {$net in [trim_column_nets $rows $j]} {
                lappend ends [trim_track_x $rows $j $net]
            }
        }
        set y [trim_bus_y $net]
        rect metal1 4.1 $y [expr {[tcl::mathfunc::max {*}$ends] + 0.36}] [expr {$y + 0.32}]
    }
    set y [trim_bus_y N]
    rect metal1 2.05 $y [expr {[trim_bit_x 5] + 1.0}] [expr {$y + 0.32}]
}

# SWITCHES AND THEIR DRIVE

# inverter in drive column k, its output line ending at height top_gate
proc trim_inverter {k nfet pfet lane top_gate} {
    set x [trim_bit_x $k]
    set yn [trim_level nfet]
    set yp [trim_level pfet]
    trim_at $nfet sky130_fd_pr__nfet_01v8 $x $yn {w 0.42 l 0.15 guard 0}
    trim_at $pfet sky130_fd_pr__pfet_01v8 $x $yp {w 0.84 l 0.25 guard 0 topc 0}
    load lerbti_trim_row
    select top cell

    # input
    set ly [trim_lane_y $lane]
    rect metal1 [expr {$x - 0.145}] [expr {$ly - 0.16}] [expr {$x + 0.145}] [expr {$yn - 0.37}]
    trim_via1 $x $ly
    rect metal1 [expr {$x - 0.145}] [expr {$yn + 0.37}] [expr {$x + 0.145}] [expr {$yp - 0.625}]

    # sources to the tap strips
    # The pfet's straps cover its whole contact columns, which sit 0.12 from the risers at its longer gate.
    set vss [trim_level vss]
    set vdd [trim_level vdd]
    rect metal1 [expr {$x - 0.8}] [expr {$yn - 0.19}] [expr {$x - 0.105}] [expr {$yn + 0.19}]
    rect metal1 [expr {$x - 0.8}] [expr {$vss - 0.23}] [expr {$x - 0.5}] [expr {$yn + 0.19}]
    trim_tap_spot [expr {$x - 0.65}] $vss
    rect metal1 [expr {$x - 0.8}] [expr {$yp - 0.42}] [expr {$x - 0.105}] [expr {$yp + 0.42}]
    rect metal1 [expr {$x - 0.8}] [expr {$vdd - 0.23}] [expr {$x - 0.5}] [expr {$yp + 0.2}]
    trim_tap_spot [expr {$x - 0.65}] $vdd

    # output
    rect metal1 [expr {$x + 0.105}] [expr {$yn - 0.19}] [expr {$x + 0.8}] [expr {$yn + 0.19}]
    rect metal1 [expr {$x + 0.105}] [expr {$yp - 0.42}] [expr {$x + 0.8}] [expr {$yp + 0.42}]
    rect metal1 [expr {$x + 0.5}] [expr {$yn - 0.19}] [expr {$x + 0.8}] $top_gate
}

proc trim_switches {} {
    set y [trim_level top]
    for {set k 0} {$k < 6} {incr k} {
        set x [trim_bit_x $k]
        trim_at XSW$k sky130_fd_pr__pfet_01v8 $x $y {w 1 l 1 guard 0 topc 0}
        trim_inverter $k XTIN$k XTIP$k TRIM$k [expr {$y - 0.705}]
        rect metal1 [expr {$x + 0.3}] [expr {$y - 0.935}] [expr {$x + 0.8}] [expr {$y - 0.705}]

        # source up to its branch bus, drain up to VBN
        foreach side {-1 1} bus [list [trim_bus_y $k] [trim_bus_y N]] {
            set xv [expr {$x + 0.65 * $side}]
            rect metal1 [expr {$xv - 0.15}] [expr {$y - 0.5}] [expr {$xv + 0.15}] [expr {$y + 0.5}]
            trim_via1 $xv $y
            rect metal2 [expr {$xv - 0.13}] [expr {$y - 0.23}] [expr {$xv + 0.13}] [expr {$bus + 0.39}]
            trim_via1 $xv [expr {$bus + 0.16}]
        }
    }
}

# MEASURE INVERTER AND PARKS

proc trim_parks {} {
    set x [trim_bit_x 6]
    set y [trim_level top]
    trim_at XPKP sky130_fd_pr__pfet_01v8 $x $y {w 0.42 l 0.25 guard 0 topc 0}
    trim_inverter 6 XINVN XINVP STRESS [expr {$y - 0.37}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.6}] [expr {$x + 0.8}] [expr {$y - 0.37}]

    # park pfet: drain up to VBP, source down to the VDD rail
    foreach xv [list [expr {$x - 0.27}] [expr {$x + 0.27}]] {
        rect metal1 [expr {$xv - 0.13}] [expr {$y - 0.21}] [expr {$xv + 0.13}] [expr {$y + 0.21}]
        trim_via1 $xv $y
    }
    set bus [trim_bus_y R]
    rect metal2 [expr {$x + 0.14}] [expr {$y - 0.23}] [expr {$x + 0.4}] [expr {$bus + 0.39}]
    trim_via1 [expr {$x + 0.27}] [expr {$bus + 0.16}]
    rect metal2 [expr {$x - 0.4}] [expr {[trim_level vdd] - 0.4}] [expr {$x - 0.14}] [expr {$y + 0.23}]

    # park nfet: gate on STRESS, drain up to the MIR_G track
    set x [trim_bit_x 7]
    set y [trim_level nfet]
    trim_at XPKN sky130_fd_pr__nfet_01v8 $x $y {w 0.42 l 0.25 guard 0 topc 0}
    load lerbti_trim_row
    select top cell
    set ly [trim_lane_y STRESS]
    rect metal1 [expr {$x - 0.145}] [expr {$ly - 0.16}] [expr {$x + 0.145}] [expr {$y - 0.37}]
    trim_via1 $x $ly
    set vss [trim_level vss]
    rect metal1 [expr {$x - 0.8}] [expr {$y - 0.21}] [expr {$x - 0.155}] [expr {$y + 0.21}]
    rect metal1 [expr {$x - 0.8}] [expr {$vss - 0.23}] [expr {$x - 0.5}] [expr {$y + 0.21}]
    trim_tap_spot [expr {$x - 0.65}] $vss
    set mir_g [trim_level mir_g]
    rect metal1 [expr {$x + 0.155}] [expr {$y - 0.21}] [expr {$x + 0.8}] [expr {$y + 0.21}]
    rect metal1 [expr {$x + 0.5}] [expr {$y - 0.21}] [expr {$x + 0.8}] [expr {$mir_g + 0.16}]
    trim_via1 [expr {$x + 0.65}] $mir_g
}

# NMOS MIRROR

# Seven units of 8/4, each two 4 um fingers about a shared drain: the four outputs in
# pairs about the diode, a dummy at each end. The gates take contacts on top, onto the
# MIR_G track, so the sources drop straight to the VSS rail.
proc trim_mirror {} {
    set units {XMDUM0 XMNM0 XMNM1 XMND XMNM2 XMNM3 XMDUM1}
    set y [trim_level mirror]
    for {set u 0} {$u < 7} {incr u} {
        trim_at [lindex $units $u] sky130_fd_pr__nfet_01v8 [trim_mirror_x $u] $y {w 4 l 4 nf 2 guard 0 topc 1 botc 0}
    }
    load lerbti_trim_row
    select top cell
    set vss [trim_level vss]
    set bottom [expr {$y - 2.0}]
    set top [expr {$y + 2.0}]
    set mir_g [trim_level mir_g]
    set mir_d [trim_level mir_d]
    for {set u 0} {$u < 7} {incr u} {
        set x [trim_mirror_x $u]
        set unit [lindex $units $u]

        # sources, and a dummy's drain, down to VSS
        set ties [list [expr {$x - 4.29}] [expr {$x + 4.29}]]
        if {[string match XMDUM* $unit]} { lappend ties $x }
        foreach xt $ties {
            rect metal1 [expr {$xt - 0.115}] [expr {$vss - 0.23}] [expr {$xt + 0.115}] $bottom
            trim_tap_spot $xt $vss
        }

        # gates: tied to the sources in a dummy, else up to MIR_G
        if {[string match XMDUM* $unit]} {
            rect metal1 [expr {$x - 4.405}] [expr {$top - 0.5}] [expr {$x - 4.0}] [expr {$top + 0.435}]
            rect metal1 [expr {$x + 4.0}] [expr {$top - 0.5}] [expr {$x + 4.405}] [expr {$top + 0.435}]
            continue
        }
        foreach xg [list [expr {$x - 2.145}] [expr {$x + 2.145}]] {
            trim_pad_via $xg $mir_g
        }

        # drain: the diode's up to MIR_G, the outputs' onto MIR_D
        if {$unit eq "XMND"} {
            set yd [expr {$top - 0.8}]
            trim_pad_via $x $yd
            rect metal2 [expr {$x - 0.13}] [expr {$yd - 0.16}] [expr {$x + 0.13}] $mir_g
        } else {
            trim_pad_via $x $mir_d
        }
    }

    # CASCODES
    # XMNDC, the IDUT diode over MIR_G, then XMNMC0 to XMNMC3 on MIR_D. Gate contacts at
    # the bottom onto the IDUT track, drains up to the VBP bus.
    set names {XMNDC XMNMC0 XMNMC1 XMNMC2 XMNMC3}
    for {set k 0} {$k < 5} {incr k} {
        trim_at [lindex $names $k] sky130_fd_pr__nfet_01v8 [trim_cascode_x $k] $y {w 4 l 1 guard 0 topc 0 botc 1}
    }
    load lerbti_trim_row
    select top cell
    set idut [trim_level idut]
    set vbp [expr {[trim_bus_y R] + 0.32}]
    for {set k 0} {$k < 5} {incr k} {
        set x [trim_cascode_x $k]
        trim_pad_via $x $idut
        if {$k == 0} {
            rect metal1 [expr {$x - 0.76}] $top [expr {$x - 0.53}] [expr {$mir_g + 0.16}]
            trim_pad_via [expr {$x - 0.645}] $mir_g
            rect metal1 [expr {$x + 0.38}] [expr {$bottom - 0.435}] [expr {$x + 0.76}] [expr {$bottom + 0.1}]
        } else {
            trim_pad_via [expr {$x - 0.645}] $mir_d
            rect metal1 [expr {$x + 0.53}] $top [expr {$x + 0.76}] $vbp
        }
    }

    # TRACKS
    rect metal2 [expr {[trim_bit_x 7] + 0.49}] [expr {$mir_g - 0.15}] [expr {[trim_cascode_x 0] - 0.485}] [expr {$mir_g + 0.15}]
    rect metal2 [expr {[trim_mirror_x 1] - 0.16}] [expr {$mir_d - 0.15}] [expr {[trim_cascode_x 4] - 0.485}] [expr {$mir_d + 0.15}]
    rect metal2 [expr {[trim_idut_x] - 0.16}] [expr {$idut - 0.15}] [expr {[trim_cascode_x 4] + 0.16}] [expr {$idut + 0.15}]

    # IDUT riser from its lane, right of the mirror
    set x [trim_idut_x]
    set ly [trim_lane_y IDUT]
    rect metal1 [expr {$x - 0.13}] [expr {$ly - 0.16}] [expr {$x + 0.13}] [expr {$idut + 0.16}]
    trim_via1 $x $ly
    trim_via1 $x $idut
}

# MIM CAPACITOR

proc trim_cap {} {
    set x [trim_cap_x]
    set y 9.0
    trim_at XCNG sky130_fd_pr__cap_mim_m3_1 $x $y {w 10 l 10}
    load lerbti_trim_row
    select top cell

    # Top plate out on metal4 to a metal3 island, and on metal3 over the VSS rail up to
    # the mirror's MIR_G track. The island keeps 1.34 um from the MIM (capm.11).
    set mir_g [trim_level mir_g]
    rect metal4 [expr {$x - 8.7}] [expr {$y - 0.5}] [expr {$x - 5.3}] [expr {$y + 0.5}]
    rect metal3 [expr {$x - 9.5}] [expr {$y - 0.6}] [expr {$x - 7.5}] [expr {$y + 0.6}]
    rect via3 [expr {$x - 8.06}] [expr {$y - 0.16}] [expr {$x - 7.74}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 9.4}] $y [expr {$x - 8.9}] [expr {$mir_g + 0.25}]
    rect via2 [expr {$x - 9.3}] [expr {$mir_g - 0.15}] [expr {$x - 9.0}] [expr {$mir_g + 0.15}]

    # bottom plate up to the VSS rail
    rect metal3 [expr {$x - 1.0}] [expr {$y + 5.0}] [expr {$x + 1.0}] [expr {$y + 6.6}]
    rect via2 [expr {$x - 0.15}] [expr {$y + 6.0}] [expr {$x + 0.15}] [expr {$y + 6.3}]
    rect metal2 [expr {$x - 0.15}] [expr {$y + 5.9}] [expr {$x + 0.15}] [expr {[trim_level vss] + 0.5}]
}

# PINS, RAILS AND SUPPLY STRIPS

proc trim_pins {} {
    set vss [trim_level vss]
    set vdd [trim_level vdd]
    set vbn [expr {[trim_bus_y N] + 0.16}]
    pin VDD metal2 0 [expr {$vdd - 0.4}] 1.0 [expr {$vdd + 0.4}]
    pin VSS metal2 0 [expr {$vss - 0.5}] 1.0 [expr {$vss + 0.5}]
    foreach net {STRESS IDUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5} {
        set y [trim_lane_y $net]
        pin $net metal2 0 [expr {$y - 0.25}] 1.0 [expr {$y + 0.25}]
    }
    pin VBN metal2 0 [expr {$vbn - 0.25}] 1.0 [expr {$vbn + 0.25}]

    # lanes
    set ends [dict create STRESS [trim_bit_x 7] IDUT [trim_idut_x]]
    for {set k 0} {$k < 6} {incr k} { dict set ends TRIM$k [trim_bit_x $k] }
    dict for {net x} $ends {
        set y [trim_lane_y $net]
        rect metal2 0 [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    rect metal2 0 [expr {$vbn - 0.25}] 2.4 [expr {$vbn + 0.25}]
    trim_via1 2.23 $vbn

    # supply rails over their tap strips
    set end [expr {[trim_cascode_x 4] + 1.0}]
    rect metal2 0 [expr {$vss - 0.5}] $end [expr {$vss + 0.5}]
    trim_tap p 3.2 [expr {$vss - 0.3}] $end [expr {$vss + 0.3}]
    set x [expr {[trim_bit_x 6] + 1.2}]
    rect metal2 0 [expr {$vdd - 0.4}] $x [expr {$vdd + 0.4}]
    trim_tap n 3.6 [expr {$vdd - 0.3}] [expr {$x + 0.2}] [expr {$vdd + 0.3}]
    rect nwell 3.4 [expr {$vdd - 0.6}] [expr {$x + 0.6}] [expr {[trim_row_y 0] - 1.9}]

    # VDD riser to the array's tap ring
    set ring [expr {[trim_row_y 0] - 1.6}]
    rect metal2 3.4 [expr {$vdd - 0.4}] 3.9 [expr {$ring + 0.3}]
    rect metal1 3.4 [expr {$ring - 0.23}] 4.2 [expr {$ring + 0.23}]
    trim_via1 3.65 $ring
}

# ROW

proc draw_trim_row {} {
    cellname create lerbti_trim_row
    load lerbti_trim_row
    select top cell
    trim_array
    trim_buses
    trim_switches
    trim_parks
    trim_mirror
    trim_cap
    load lerbti_trim_row
    select top cell
    trim_pins
}


# RING ROW

# row levels, bottom to top
proc ring_level {name} {
    set pfet 5.84
    set vdd 8.45
    return [dict get [dict create \
        rail_vss    0.52 \
        starver     1.04 \
        vbn         1.2 \
        enable      2.2 \
        plate       1.0 \
        small       2.89 \
        strip       3.30 \
        out_low     3.60 \
        nfet_top    4.02 \
        finger_low  4.18 \
        track_a     4.21 \
        track_b     4.81 \
        track_c     5.41 \
        finger_top  [expr {$pfet - 0.14}] \
        pad         [expr {$pfet - 0.435}] \
        pfet        $pfet \
        island      3.81 \
        out_top     [expr {$pfet + 0.42}] \
        vring       7.8 \
        vdd         $vdd \
        top         [expr {$vdd + 0.8}] \
    ] $name]
}

proc ring_min {a b} { return [expr {min($a, $b)}] }
proc ring_max {a b} { return [expr {max($a, $b)}] }

# DEVICES

# kit device, gate or plate corner on x y
proc ring_mos {cell inst gencell params x y {orient 0}} {
    place $cell $inst $gencell -20 -20 $params $orient
    load $cell
    select cell $inst
    set bbox [box values]
    select clear
    box values {*}$bbox
    expand
    select area nmos,pmos,mimcap,mimcapcontact
    set core [select bbox]
    select clear
    select cell $inst
    set bbox [box values]
    move to [expr {[lindex $bbox 0] + [um $x] - [lindex $core 0]}]i \
        [expr {[lindex $bbox 1] + [um $y] - [lindex $core 1]}]i
    select clear
    load $cell
    select top cell
}

# own cell, origin on x y
proc ring_put {parent inst cell x y} {
    load $cell
    select top cell
    set own [box values]
    load $parent
    select top cell
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell
    identify $inst
    select cell $inst
    move to [expr {[um $x] + [lindex $own 0]}]i [expr {[um $y] + [lindex $own 1]}]i
    select clear
    select top cell
}

# Pfet over nfet on gate line g, output finger right of it or left when mirrored.
# Both fingers stay at minimum width: every track that crosses one adds to a ring node.
# A longer pfet grows towards its output, so its source keeps its spacing to the next column.
proc ring_pair {cell pname nname g wp wn mirror {lp 0.15}} {
    set edge [expr {$mirror ? $g + 0.075 - $lp : $g - 0.075}]
    ring_mos $cell $pname sky130_fd_pr__pfet_01v8 [list w $wp l $lp guard 0 topc 0] $edge [ring_level pfet]
    ring_mos $cell $nname sky130_fd_pr__nfet_01v8 [list w $wn l 0.15 guard 0 botc 0] \
        [expr {$g - 0.075}] [expr {[ring_level nfet_top] - $wn}]
    set s [expr {$mirror ? -1 : 1}]
    rect metal1 [expr {$g - 0.07}] [ring_level finger_low] [expr {$g + 0.07}] [ring_level finger_top]
    set inner [expr {$g + $s * 0.535}]
    set outer [expr {$g + $s * 0.675}]
    rect metal1 [ring_min $inner $outer] [ring_level out_low] [ring_max $inner $outer] [ring_level out_top]
    set near [expr {$g + $s * 0.105}]
    set outer [expr {$g + $s * 0.735}]
    rect metal1 [ring_min $near $outer] [ring_level out_low] [ring_max $near $outer] [ring_level nfet_top]
    rect metal1 [ring_min $near $outer] [ring_level pfet] [ring_max $near $outer] [ring_level out_top]
}

# source strip of a pair
proc ring_source {g mirror y1 y2} {
    set s [expr {$mirror ? -1 : 1}]
    set a [expr {$g - $s * 0.335}]
    set b [expr {$g - $s * 0.105}]
    rect metal1 [ring_min $a $b] $y1 [ring_max $a $b] $y2
}

# pull-up sources to their rails
proc ring_vring {x1 y x2} { rect metal1 $x1 $y $x2 [expr {[ring_level vring] + 0.15}] }
proc ring_vdd {x1 y x2} { rect metal1 $x1 $y $x2 [expr {[ring_level vdd] + 0.1}] }

# long nfet on VBN, drain strip up
proc ring_starver {cell inst w x side} {
    set orient [expr {$side eq "right" ? 90 : 270}]
    set y [ring_level starver]
    ring_mos $cell $inst sky130_fd_pr__nfet_01v8 [list w $w l 2 guard 0 botc 0] $x $y $orient
    set pad [expr {$side eq "right" ? $x + $w + 0.275 : $x - 0.275}]
    set vbn [ring_level vbn]
    rect metal1 [expr {$pad - 0.13}] [expr {$vbn - 0.03}] [expr {$pad + 0.13}] [expr {$vbn + 0.29}]
    ring_via1 $pad $vbn
    rect metal1 $x [ring_level rail_vss] [expr {$x + $w}] [expr {$y - 0.26}]
}

# small nfet on its side, drain strip up
proc ring_small {cell inst x side} {
    set orient [expr {$side eq "right" ? 90 : 270}]
    ring_mos $cell $inst sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0 botc 0} $x [ring_level small] $orient
}

# RING_EN finger from a small nfet up to a pfet gate
proc ring_enable {x g} {
    rect metal1 [ring_min $x [expr {$g - 0.145}]] 2.82 [ring_max $x [expr {$g + 0.145}]] 3.11
    rect metal1 [expr {$g - 0.145}] [expr {[ring_level enable] - 0.03}] [expr {$g + 0.145}] [ring_level finger_top]
    ring_via1 $g [ring_level enable]
}

# WIRING

proc ring_via1 {x y} {
    rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
}

# minimum-width track, widened at each via
proc ring_track {name x1 x2} {
    set y [ring_level track_$name]
    rect metal2 $x1 [expr {$y + 0.06}] $x2 [expr {$y + 0.2}]
}

proc ring_tap {name x} {
    set y [ring_level track_$name]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.03}] [expr {$x + 0.13}] [expr {$y + 0.29}]
    rect metal2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.26}]
    ring_via1 $x $y
}

# metal1 to metal4 stack
proc ring_stack {x y {metal1 1}} {
    if {$metal1} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# plate sheet to VSS rail
proc ring_ground {x} {
    rect via1 [expr {$x - 0.13}] 0.11 [expr {$x + 0.13}] 0.37
    rect metal2 [expr {$x - 0.185}] 0.1 [expr {$x + 0.185}] 0.38
    rect via2 [expr {$x - 0.14}] 0.1 [expr {$x + 0.14}] 0.38
}

# Node load: a 1 um MIM, the rule's least, painted by hand under the kit generator's
# 2 um floor. Its top plate rises on metal4 to a stack at the foot of the output
# finger; that stack sits clear of every plate, as capm.11 and capm.2b ask.
proc ring_load {x} {
    set y [ring_level plate]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.2}] [expr {$x + 1.38}] [expr {$y + 1.35}]
    rect mimcap [expr {$x + 0.03}] $y [expr {$x + 1.03}] [expr {$y + 1.0}]
    rect mimcapcontact [expr {$x + 0.23}] [expr {$y + 0.2}] [expr {$x + 0.83}] [expr {$y + 0.8}]
    rect metal4 [expr {$x + 0.225}] [expr {$y + 0.195}] [expr {$x + 0.835}] [expr {$y + 0.805}]
    rect metal4 [expr {$x + 0.44}] [expr {$y + 0.805}] [expr {$x + 0.77}] [expr {[ring_level island] + 0.165}]
    ring_stack [expr {$x + 0.605}] [ring_level island]
}

# RING STAGE

# One stage with its gates on x = 0. The enable stage moves its starver left
# to fit XNE in series, and adds XPE beside the pull-up.
proc ring_stage {cell enable} {
    cellname create $cell
    load $cell
    set out [ring_level out_top]
    ring_pair $cell XP XN 0 0.42 0.42 0
    ring_vring -0.335 $out -0.105
    rect metal1 -0.335 [ring_level strip] -0.105 [ring_level out_low]
    ring_load 0

    if {!$enable} {
        ring_starver $cell XS 1 -0.7 right
        return
    }

    # S0 to XNE to XN0
    ring_starver $cell XS 1 -1.9 left
    ring_small $cell XNE -0.43 right
    rect metal1 -0.9 3.07 -0.59 3.30
    rect metal1 -0.82 2.63 -0.59 3.30
    rect metal1 -0.82 2.63 -0.43 2.86

    # XPE and its RING_EN finger
    ring_mos $cell XPE sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 guard 0 topc 0} 1.225 [ring_level pfet]
    rect metal1 0.105 [ring_level pfet] 1.195 $out
    ring_vring 1.405 $out 1.635
    ring_enable 0.15 1.3
}

# TRIGGER

# trigger columns from the left edge
proc ring_trigger {cell x} {
    lassign $x g1 g2 g3 g4 g5 g6
    set strip [ring_level strip]
    set low [ring_level out_low]
    set pfet [ring_level pfet]
    set out [ring_level out_top]
    set pad [ring_level pad]

    # output inverter
    ring_pair $cell XOP XON $g1 1.26 0.63 1 0.25
    ring_source $g1 1 [expr {$pfet + 1.26}] [expr {[ring_level vdd] + 0.1}]
    ring_source $g1 1 0.4 [expr {[ring_level nfet_top] - 0.63}]
    rect metal1 [expr {$g1 - 0.35}] 6.09 [expr {$g1 - 0.09}] 6.41
    ring_via1 [expr {$g1 - 0.22}] 6.12
    ring_tap a $g1

    # NAND with RING_EN
    ring_pair $cell XGP1 XGN1 $g2 0.42 0.42 1
    ring_source $g2 1 $out [expr {[ring_level vdd] + 0.1}]
    ring_source $g2 1 $strip $low
    ring_mos $cell XGP2 sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 guard 0 topc 0} [expr {$g2 - 1.175}] $pfet
    rect metal1 [expr {$g2 - 0.995}] $pfet [expr {$g2 - 0.105}] $out
    ring_vdd [expr {$g2 - 1.435}] $out [expr {$g2 - 1.205}]
    ring_small $cell XGN2 [expr {$g2 + 0.01}] left
    rect metal1 [expr {$g2 + 0.105}] 0.4 [expr {$g2 + 0.335}] 2.63
    ring_enable [expr {$g2 - 0.15}] [expr {$g2 - 1.1}]
    ring_tap a [expr {$g2 - 0.605}]
    ring_tap b $g2

    # PMOS bias: XPPB diode over XNPB
    ring_mos $cell XPPB sky130_fd_pr__pfet_01v8 {w 0.42 l 2 guard 0 topc 0} [expr {$g3 - 1.0}] $pfet
    ring_vring [expr {$g3 - 1.26}] $out [expr {$g3 - 1.03}]
    rect metal1 [expr {$g3 + 1.3}] 3.07 [expr {$g3 + 1.56}] $out
    rect metal1 [expr {$g3 + 1.03}] $pfet [expr {$g3 + 1.56}] $out
    rect metal1 [expr {$g3 + 0.9}] $pad [expr {$g3 + 1.3}] [expr {$pad + 0.23}]
    ring_starver $cell XNPB 1 [expr {$g3 + 0.56}] left
    ring_tap c [expr {$g3 + 1.43}]

    # feedback: XPSF and XPF in series, XNF over XNSF
    ring_pair $cell XPF XNF $g4 0.42 0.42 1
    ring_mos $cell XPSF sky130_fd_pr__pfet_01v8 {w 0.42 l 4 guard 0 topc 0} [expr {$g4 + 0.925}] $pfet
    rect metal1 [expr {$g4 + 0.105}] $pfet [expr {$g4 + 0.895}] $out
    ring_vring [expr {$g4 + 4.955}] $out [expr {$g4 + 5.185}]
    ring_source $g4 1 $strip $low
    ring_starver $cell XNSF 0.5 [expr {$g4 - 0.1}] right
    rect metal1 [expr {$g4 + 0.98}] [expr {[ring_level track_c] - 0.03}] [expr {$g4 + 1.27}] [expr {$pad + 0.23}]
    ring_tap c [expr {$g4 + 1.125}]
    ring_tap a [expr {$g4 - 0.605}]
    ring_tap b $g4

    # forward inverter
    ring_pair $cell XPA XNA $g5 0.42 0.42 1
    ring_vring [expr {$g5 + 0.105}] $out [expr {$g5 + 0.335}]
    ring_source $g5 1 $strip $low
    ring_starver $cell XNSA 2 [expr {$g5 - 1.355}] left
    ring_tap a $g5
    ring_tap b [expr {$g5 - 0.605}]

    # input stage
    ring_pair $cell XPI XNI $g6 1.68 0.42 0
    ring_vring [expr {$g6 - 0.335}] [expr {$pfet + 1.68}] [expr {$g6 - 0.105}]
    ring_source $g6 0 $strip $low
    ring_starver $cell XSI 3 [expr {$g6 - 3.105}] left
    ring_tap a [expr {$g6 + 0.605}]
    ring_tap c $g6

    # B_B, B, A and PB
    ring_track a [expr {$g1 - 0.16}] [expr {$g2 - 0.445}]
    ring_track b [expr {$g2 - 0.16}] [expr {$g4 + 0.16}]
    ring_track a [expr {$g5 - 0.16}] [expr {$g6 + 0.765}]
    ring_track c [expr {$g3 + 1.27}] [expr {$g4 + 1.285}]
}

# ROW

proc draw_ring_row {} {
    set row lerbti_ring_row
    ring_stage lerbti_ring_stage 0
    ring_stage lerbti_ring_stage_enable 1
    cellname create $row
    load $row

    # gate lines
    set g1 2.935
    set g2 5.035
    set g3 6.96
    set g5 10.655
    set g4 11.87
    set g6 17.72
    set c0 20.295
    set pitch 2.0
    set c1 [expr {$c0 + 2.3}]
    set c2 [expr {$c1 + $pitch}]
    set c3 [expr {$c2 + $pitch}]
    set c4 [expr {$c3 + $pitch}]
    set diode [expr {$c4 + $pitch}]
    set inverter [expr {$c4 + 3.7}]
    set width 41.0
    set pfet [ring_level pfet]

    ring_trigger $row [list $g1 $g2 $g3 $g4 $g5 $g6]

    # STAGES
    # Fold order 0 4 1 3 2: no node wire spans more than two pitches, and each is
    # padded to the 4.925 um of N3, the longest. Ring neighbours that run side by
    # side (N4 with N0, N1 with N2) take the outer tracks, N3 the middle one.
    ring_put $row XSTAGE0 lerbti_ring_stage_enable $c0 0
    ring_put $row XSTAGE4 lerbti_ring_stage $c1 0
    ring_put $row XSTAGE1 lerbti_ring_stage $c2 0
    ring_put $row XSTAGE3 lerbti_ring_stage $c3 0
    ring_put $row XSTAGE2 lerbti_ring_stage $c4 0
    load $row

    ring_track a [expr {$c2 - 4.765}] [expr {$c2 + 0.16}]
    ring_tap a [expr {$c0 + 0.605}]
    ring_tap a $c2
    ring_track a [expr {$c2 + 0.445}] [expr {$c2 + 5.37}]
    ring_tap a [expr {$c2 + 0.605}]
    ring_tap a $c4
    ring_track c [expr {$c3 - 0.16}] [expr {$c3 + 4.765}]
    ring_tap c [expr {$c4 + 0.605}]
    ring_tap c $c3
    ring_track b [expr {$c1 - 0.16}] [expr {$c3 + 0.765}]
    ring_tap b [expr {$c3 + 0.605}]
    ring_tap b $c1

    # N4 on to the trigger input
    ring_track c [expr {$g6 - 0.16}] [expr {$c1 + 0.765}]
    ring_tap c [expr {$c1 + 0.605}]
    ring_tap c $c0

    # plate sheet
    rect metal3 [expr {$c0 - 0.17}] 0 [expr {$c4 + 1.38}] [expr {[ring_level plate] + 1.35}]
    foreach c [list $c0 $c1 $c2 $c3] {
        ring_ground [expr {$c + 1.6}]
    }

    # BIAS
    ring_starver $row XMNB 0.8 [expr {$diode - 0.5}] right
    rect metal1 [expr {$diode + 0.3}] 3.07 [expr {$diode + 0.69}] [ring_level strip]
    rect metal1 [expr {$diode + 0.46}] 3.02 [expr {$diode + 0.69}] [ring_level strip]

    ring_mos $row XCVB sky130_fd_pr__cap_mim_m3_1 {w 6 l 6} [expr {$c4 + 4.7}] 0.8
    set tie [expr {$c4 + 3.05}]
    set vbn [expr {[ring_level vbn] + 0.13}]
    ring_stack $tie $vbn 0
    rect metal4 [expr {$tie - 0.25}] [expr {$vbn - 0.25}] [expr {$c4 + 4.92}] [expr {$vbn + 0.25}]
    rect metal3 [expr {$c4 + 4.5}] 0 [expr {$width - 0.1}] 0.8
    foreach x {34.2 36.2 38.2 40.2} {
        ring_ground $x
    }

    # HEADER AND ENABLE INVERTER
    ring_mos $row XHDR sky130_fd_pr__pfet_01v8 {w 2 l 0.15 guard 0 topc 0} [expr {$diode - 0.075}] $pfet
    ring_vdd [expr {$diode + 0.105}] [expr {$pfet + 2.0}] [expr {$diode + 0.335}]
    ring_pair $row XENP XENN $inverter 0.84 0.42 1
    ring_source $inverter 1 [expr {$pfet + 0.84}] [expr {[ring_level vdd] + 0.1}]
    ring_source $inverter 1 0.4 [ring_level out_low]
    rect metal1 [expr {$diode + 0.145}] [ring_level pad] [expr {$inverter - 0.475}] [expr {[ring_level pad] + 0.23}]
    ring_tap a $inverter
    rect metal2 [expr {$inverter - 0.13}] [ring_level enable] [expr {$inverter + 0.13}] [expr {[ring_level track_a] + 0.26}]

    # RAILS
    # The tap's implant reaches 0.125 um past it, so the tap keeps that far off the edge.
    rect metal1 2.0 0 $width [ring_level rail_vss]
    rect psubdiff 2.2 0.13 [expr {$width - 0.2}] 0.45
    rect psubdiffcont 2.35 0.205 [expr {$width - 0.35}] 0.375
    rect locali 2.27 0.17 [expr {$width - 0.27}] 0.41
    rect viali 2.35 0.205 [expr {$width - 0.35}] 0.375

    set well [expr {$inverter + 0.8}]
    set vdd [ring_level vdd]
    rect nwell 2.2 [expr {$pfet - 0.5}] $well [ring_level top]
    rect metal1 2.0 $vdd $well [expr {$vdd + 0.7}]
    rect nsubdiff 2.4 [expr {$vdd + 0.1}] [expr {$well - 0.4}] [expr {$vdd + 0.6}]
    rect nsubdiffcont 2.55 [expr {$vdd + 0.265}] [expr {$well - 0.55}] [expr {$vdd + 0.435}]
    rect locali 2.47 [expr {$vdd + 0.2}] [expr {$well - 0.47}] [expr {$vdd + 0.5}]
    rect viali 2.55 [expr {$vdd + 0.265}] [expr {$well - 0.55}] [expr {$vdd + 0.435}]
    rect metal1 [expr {$g3 - 1.26}] [ring_level vring] [expr {$diode - 0.105}] [expr {[ring_level vring] + 0.3}]

    rect metal2 1.0 [ring_level vbn] [expr {$tie + 0.185}] [expr {[ring_level vbn] + 0.26}]
    rect metal2 1.6 [ring_level enable] [expr {$inverter + 0.13}] [expr {[ring_level enable] + 0.26}]

    # PINS
    # VBN and RING_EN drop inside the pin zone to their wires in the starver
    # row, where they stay clear of the ring nodes.
    pin VDD metal2 0 8.5 1.0 9.0
    pin VSS metal2 0 0 1.0 0.5
    pin RING_EN metal2 0 4.0 1.0 4.5
    pin VBN metal2 0 2.0 1.0 2.5
    pin RING_OUT metal2 0 6.0 1.0 6.5
    rect metal2 0 8.5 2.7 9.0
    ring_via1 2.43 8.62
    rect metal2 0 0 2.7 0.5
    ring_via1 2.43 0.11
    rect metal2 1.0 [ring_level vbn] 1.3 2.5
    rect metal2 1.0 4.0 1.9 4.5
    rect metal2 1.6 [ring_level enable] 1.9 4.5
    rect metal2 0 6.0 [expr {$g1 - 0.09}] 6.5
}


# CORE FLOOR PLAN

# Bus column at the left, one vertical metal3 line a net. Ports run down to the bottom edge.
set core_bus {
    VSS      2.0  port
    VDD      2.0  port
    VSTR     1.2  port
    IBIAS    0.8  port
    STRESS   0.8  port
    RING_EN  0.8  port
    TRIM0    0.8  port
    TRIM1    0.8  port
    TRIM2    0.8  port
    TRIM3    0.8  port
    TRIM4    0.8  port
    TRIM5    0.8  port
    RING_OUT 0.8  port
    IDUT     0.8  inner
    VBN      0.8  inner
}
set core_ports {
    VSS      {inout ground}
    VDD      {inout power}
    VSTR     {inout power}
    IBIAS    {input analog}
    STRESS   {input signal}
    RING_EN  {input signal}
    TRIM0    {input signal}
    TRIM1    {input signal}
    TRIM2    {input signal}
    TRIM3    {input signal}
    TRIM4    {input signal}
    TRIM5    {input signal}
    RING_OUT {output signal}
}
set core_rows {lerbti_ring_row lerbti_trim_row lerbti_sense_row}
set core_row_gap 5.0
set core_bus_space 0.8
set core_bus_margin 3.0

proc core_cell_box {cell} {
    load $cell
    select top cell
    return [lmap value [box values] {expr {$value / 200.0}}]
}

# Centre y and height of each port label of a row, in the row's own coordinates.
proc core_row_pins {cell} {
    global core_bus
    load $cell
    set pins {}
    foreach {name width kind} $core_bus {
        select top cell
        box values -200 -200 -200 -200
        if {[catch {findlabel $name}]} { continue }
        lassign [box values] x1 y1 x2 y2
        if {$x1 != 0} { continue }
        dict set pins $name [list [expr {$y1 / 200.0}] [expr {$y2 / 200.0}] [expr {$x2 / 200.0}]]
    }
    return $pins
}

# Metal2 to metal3 via of at least the given size, with both metals round it.
proc core_via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect metal3 [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    rect via2 $x1 $y1 $x2 $y2
}

proc draw_core {} {
    global core_bus core_ports core_rows core_row_gap core_bus_space core_bus_margin

    # rows, built first as cells of their own
    draw_ring_row
    draw_trim_row
    draw_sense_row

    # bus line places
    set x 0.0
    set lines {}
    foreach {name width kind} $core_bus {
        dict set lines $name [list $x [expr {$x + $width}] $kind]
        set x [expr {$x + $width + $core_bus_space}]
    }
    set row_x [expr {$x + $core_bus_margin}]

    # rows stacked from the bottom, pins collected in core coordinates
    load lerbti_core
    set y 0.0
    set reach {}
    foreach row $core_rows {
        lassign [core_cell_box $row] rx1 ry1 rx2 ry2
        set pins [core_row_pins $row]
        load lerbti_core
        select top cell
        box values [um $row_x] [um $y] [um $row_x] [um $y]
        getcell $row
        identify [string map {lerbti_ "" _row ""} $row]
        dict for {name place} $pins {
            lassign $place py1 py2
            dict lappend reach $name [list [expr {$y + $py1}] [expr {$y + $py2}]]
        }
        set y [expr {$y + $ry2 - $ry1 + $core_row_gap}]
    }
    set top [expr {$y - $core_row_gap}]

    # bus lines, from the bottom edge for ports, between their pins for inner nets
    load lerbti_core
    select top cell
    dict for {name line} $lines {
        lassign $line lx1 lx2 kind
        if {![dict exists $reach $name]} { error "no row has a pin $name" }
        set ys [concat {*}[dict get $reach $name]]
        set low [expr {$kind eq "port" ? 0.0 : [tcl::mathfunc::min {*}$ys]}]
        set high [tcl::mathfunc::max {*}$ys]
        rect metal3 $lx1 $low $lx2 $high

        # metal2 stub from the line to each row pin
        foreach place [dict get $reach $name] {
            lassign $place py1 py2
            rect metal2 $lx1 $py1 [expr {$row_x + 0.5}] $py2
            set middle [expr {($py1 + $py2) / 2.0}]
            set half [expr {min(0.5 * ($py2 - $py1), 0.5 * ($lx2 - $lx1)) - 0.1}]
            set centre [expr {($lx1 + $lx2) / 2.0}]
            core_via2 [expr {$centre - $half}] [expr {$middle - $half}] [expr {$centre + $half}] [expr {$middle + $half}]
        }
        if {$kind eq "port"} {
            pin $name metal3 $lx1 0.0 $lx2 0.5
            lassign [dict get $core_ports $name] direction use
            port class $direction
            port use $use
        }
    }
    return $top
}


# BUILD

drc off
units internal
draw_core
load lerbti_core
select top cell
gds write build/layout/lerbti_core.gds

# LEF abstract: pins on their own metal3, everything else one obstruction a layer
lef write build/layout/lerbti_core.lef -hide
puts "LAYOUT WRITTEN"
quit -noprompt
