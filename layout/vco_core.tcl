set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# pair: two segments a side, common centroid a b b a, wells on source
set pair_w 5.0
set pair_l 0.13
set pair_nf 22
set pair_order {dummy a b b a dummy}
set pair_dummy_nf 2

# tail units and the replica unit in one row, replica in the middle
set tail_w 10.0
set tail_l 1.5
set tail_nf 6
set tail_dummy_nf 2
set tail_order {dummy ln lp ln lp ln rep ln lp ln lp ln dummy}

# peak clamp, three diode-connected devices each way, wells on vdd
set clamp_w 2.0
set clamp_l 0.13
set clamp_nf 30
set clamp_order {pn2 pn1 np3 pn3 np1 np2}

# varactors, segments a side
set var_w 2.0
set var_l 0.25
set var_nf 57
set var_segments 2

# capacitors
set source_side 57.7
set couple_side 40.0
set tap_side 6.0
set fixed_side 9.0
set bank_side 7.2
set bank_units {1 2 4}

# band switches as equal units in columns under the bank: the bit of each column outward
# from the axis, and the units a side of bits 0 to 2
set switch_w 2.0
set switch_l 0.13
set switch_nf 27
set switch_columns {0 1 2 2}
set switch_units {2 4 8}

# bit inverters
set inverter_w 0.5
set inverter_l 0.13

# varactor gate bias: gate resistor, bias resistor in straight segments, settle switch
set gate_res {rhigh 0.5 18}
set bias_res {rhigh 0.5 600}
set bias_segments 16
set settle_w 1.0
set settle_l 0.13

# plate holds of bits 0 to 2
set plate_res {rppd 0.5 76}

# floor plan
set tank_x 22.0
set tank_width 3.0
set strap_height 2.0
set pair_via 2.4
set track_pitch 1.0
set track_width 0.5
set well_gap 2.6
set res_pitch 1.6

# typical sheet resistance (ohm per square) and cut resistance (ohm) from the kit's Magic extraction rules
set sheet {metal1 0.110 metal2 0.088 metal3 0.088 metal4 0.088 metal5 0.088 metal6 0.018}
set cut_ohms {1 9.0 2 9.0 3 9.0 4 9.0 5 2.2}

units microns
drc off
cellname rename (UNNAMED) vco_core
load vco_core

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc pin {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
    port make
}

# via stack between metal levels over one rectangle
proc stack {x1 y1 x2 y2 from to} {
    set metal {- metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set cut {- via1 via2 via3 via4 via5 via6}
    for {set k $from} {$k < $to} {incr k} {
        set grow [expr {$k == 5 ? 0.35 : 0.05}]
        rect [lindex $metal $k] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        rect [lindex $metal [expr {$k + 1}]] [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set k $from} {$k < $to} {incr k} {
        rect [lindex $cut $k] $x1 $y1 $x2 $y2
    }
}

proc via {x y from to {size 0.3}} {
    set half [expr {$size / 2.0}]
    stack [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $from $to
}

proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        rect nsd $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    } else {
        rect psd $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }
}

proc ring {kind x1 y1 x2 y2 width} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + $width}]
    tap $kind $x1 [expr {$y2 - $width}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + $width}] $y2
    tap $kind [expr {$x2 - $width}] $y1 $x2 $y2
}

# device cells from the kit's generators, measured once
proc generate {kind args} {
    box values -500 -500 -500 -500
    magic::gencell sg13g2::$kind scratch {*}$args
    select cell scratch
    set cell [lindex [lindex [what -list] 2] 0 1]
    delete
    select clear
    return $cell
}

proc measure {cell nf {layer metal2}} {
    load $cell
    box values -200 -200 200 200
    select area pdiff,pdiffc,ndiff,ndiffc,pmos,nmos
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    box values $dx1 $dy1 $dx2 $dy2
    select area $layer
    lassign [select bbox] - sy1 - sy2
    select clear
    box values [expr {$dx1 - 1}] $dy2 [expr {$dx2 + 1}] [expr {$dy2 + 2}]
    select area $layer
    lassign [select bbox] - by1 - by2
    select clear
    load vco_core
    set pitch [expr {($dx2 - $dx1 - 0.3) / $nf}]
    return [dict create dx1 $dx1 dy1 $dy1 dx2 $dx2 dy2 $dy2 sy1 $sy1 sy2 $sy2 by1 $by1 by2 $by2 pitch $pitch nf $nf]
}

# via coverage in percent of the finger, anchored at the top with a leading "-" and at the bottom with "+"
proc mos {kind w l nf {source 90} {drain 90}} {
    set cell [generate $kind w $w l $l nf $nf m 1 guard 0 botc 0 conn_gates 1 viasrc $source viadrn $drain]
    return [list $cell [measure $cell $nf]]
}

# single-finger devices keep to metal1, because the generator's metal2 stubs on them break M2.b
proc small {kind w l} {
    set cell [generate $kind w $w l $l nf 1 m 1 guard 0 botc 0 viasrc 0 viadrn 0 viagate 0]
    return [list $cell [measure $cell 1 metal1]]
}

# row of devices, gate bars up (flip 0) or down (flip 1)
proc row {devices y gap flip {centre 0}} {
    set total [expr {$gap * ([llength $devices] - 1)}]
    foreach device $devices {
        set m [lindex $device 1]
        set total [expr {$total + [dict get $m dx2] - [dict get $m dx1]}]
    }
    set left [expr {$centre - $total / 2.0}]
    set units {}
    foreach device $devices {
        lassign $device cell m
        dict with m {}
        set x [snap [expr {$left - $dx1}]]
        if {$flip} {
            set y0 [snap [expr {$y + ($dy1 + $dy2) / 2.0}]]
            box values $x $y0 $x $y0
            getcell $cell v child 0 0 parent $x $y0
            set s1 [expr {$y0 - $sy2}]; set s2 [expr {$y0 - $sy1}]
            set b1 [expr {$y0 - $by2}]; set b2 [expr {$y0 - $by1}]
        } else {
            set y0 [snap [expr {$y - ($dy1 + $dy2) / 2.0}]]
            box values $x $y0 $x $y0
            getcell $cell child 0 0 parent $x $y0
            set s1 [expr {$y0 + $sy1}]; set s2 [expr {$y0 + $sy2}]
            set b1 [expr {$y0 + $by1}]; set b2 [expr {$y0 + $by2}]
        }
        set contacts {}
        for {set i 0} {$i <= $nf} {incr i} {
            lappend contacts [expr {$x + $dx1 + 0.15 + $i * $pitch}]
        }
        set gate [expr {[lindex $contacts [expr {$nf / 2}]] + $pitch / 2}]
        lappend units [dict create x $x left [expr {$x + $dx1}] right [expr {$x + $dx2}] \
            contacts $contacts s1 $s1 s2 $s2 b1 $b1 b2 $b2 gate $gate pitch $pitch]
        set left [expr {$left + $dx2 - $dx1 + $gap}]
    }
    return $units
}

# drains (parity 0) or sources (parity 1) onto a band
proc strap {unit parity y1 y2} {
    set i 0
    foreach cx [dict get $unit contacts] {
        if {$i % 2 == $parity} {
            rect via2 [expr {$cx - 0.1}] [expr {$y1 + 0.05}] [expr {$cx + 0.1}] [expr {$y2 - 0.05}]
        }
        incr i
    }
}

# stripes of one parity carried straight out on metal2 to a rail edge
proc extend {unit parity y} {
    set i 0
    foreach cx [dict get $unit contacts] {
        if {$parity < 0 || $i % 2 == $parity} {
            if {$y > [dict get $unit s2]} {
                rect metal2 [expr {$cx - 0.1}] [dict get $unit s1] [expr {$cx + 0.1}] $y
            } else {
                rect metal2 [expr {$cx - 0.1}] $y [expr {$cx + 0.1}] [dict get $unit s2]
            }
        }
        incr i
    }
}

# whole unit tied to one net on metal2 (dummies, varactor wells)
proc solid {unit y} {
    set contacts [dict get $unit contacts]
    set x1 [expr {[lindex $contacts 0] - 0.1}]
    set x2 [expr {[lindex $contacts end] + 0.1}]
    set ys [list [dict get $unit s1] [dict get $unit s2] [dict get $unit b1] [dict get $unit b2] $y]
    rect metal2 $x1 [tcl::mathfunc::min {*}$ys] $x2 [tcl::mathfunc::max {*}$ys]
}

# gate bar of a unit down or up to a metal3 point; the tap covers the neighbouring gate
# stubs too, because a narrower one leaves notches under the metal2 spacing
proc gate_to {unit y {size 0.3}} {
    set x [dict get $unit gate]
    set pitch [dict get $unit pitch]
    set reach [expr {$size / 2.0 + 0.05}]
    set half [expr {ceil($reach / $pitch) * $pitch + 0.1}]
    set b1 [dict get $unit b1]
    set b2 [dict get $unit b2]
    if {$reach > 0.5 * $pitch} {
        rect metal2 [expr {$x - $half}] $b1 [expr {$x + $half}] $b2
    } else {
        rect metal2 [expr {$x - $half}] [expr {$b1 + 0.045}] [expr {$x + $half}] [expr {$b2 - 0.045}]
    }
    if {$y < $b1} {
        rect metal2 [expr {$x - $reach}] [expr {$y - $reach}] [expr {$x + $reach}] $b2
    } else {
        rect metal2 [expr {$x - $reach}] $b1 [expr {$x + $reach}] [expr {$y + $reach}]
    }
    via $x $y 2 3 $size
}

proc track {name y x1 x2} {
    global track_width
    rect metal3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
    if {$name ne ""} {
        pin $name metal3 [expr {$x1 + 0.5}] $y
    }
}

# metal4 lane between two metal3 points
proc lane {x y1 y2 {size 0.3}} {
    set half [expr {$size / 2.0 + 0.05}]
    rect metal4 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
    via $x $y1 3 4 $size
    via $x $y2 3 4 $size
}

proc bbox_of {units} {
    set x1 1e9; set x2 -1e9
    foreach unit $units {
        set x1 [expr {min($x1, [dict get $unit left])}]
        set x2 [expr {max($x2, [dict get $unit right])}]
    }
    return [list $x1 $x2]
}


# cuts that Magic writes into a via rectangle (squares-grid of its GDS output rules)
proc cuts {level width height} {
    if {$level == 5} {
        lassign {0.1 0.42 0.42} border size gap
    } else {
        set border 0.005
        set size 0.19
        set gap [expr {min($width, $height) >= 1.43 ? 0.29 : 0.22}]
    }
    set nx [expr {int(floor(($width - 2 * $border + $gap) / ($size + $gap) + 1e-6))}]
    set ny [expr {int(floor(($height - 2 * $border + $gap) / ($size + $gap) + 1e-6))}]
    return [expr {max(1, $nx) * max(1, $ny)}]
}

proc run_ohms {layer length width} {
    global sheet
    return [expr {[dict get $sheet $layer] * abs($length) / $width}]
}

proc stack_ohms {width height from to} {
    global cut_ohms
    set total 0.0
    for {set k $from} {$k < $to} {incr k} {
        set total [expr {$total + [dict get $cut_ohms $k] / [cuts $k $width $height]}]
    }
    return $total
}

proc parallel {args} {
    set conductance 0.0
    foreach r $args {
        set conductance [expr {$conductance + 1.0 / $r}]
    }
    return [expr {1.0 / $conductance}]
}

# one branch of the wires file, from a tank port to a device terminal
proc branch {net instance ohms} {
    global wires
    lappend wires [format "%s %s %.3f" $net $instance $ohms]
}
set wires {}

# device cells
lassign [mos sg13_lv_pmos $pair_w $pair_l $pair_nf 40 -45] pair_a_cell pair_a_m
lassign [mos sg13_lv_pmos $pair_w $pair_l $pair_nf 40 +45] pair_b_cell pair_b_m
lassign [mos sg13_lv_pmos $pair_w $pair_l $pair_dummy_nf] pair_dummy_cell pair_dummy_m
lassign [mos sg13_lv_pmos $tail_w $tail_l $tail_nf] tail_cell tail_m
lassign [mos sg13_lv_pmos $tail_w $tail_l $tail_dummy_nf] tail_dummy_cell tail_dummy_m
lassign [mos sg13_lv_pmos $clamp_w $clamp_l $clamp_nf -40 +40] clamp_cell clamp_m
lassign [mos sg13_lv_pmos $var_w $var_l $var_nf] var_cell var_m
lassign [mos sg13_lv_nmos $switch_w $switch_l $switch_nf] switch_cell switch_m
lassign [small sg13_lv_nmos $settle_w $settle_l] settle_cell settle_m
lassign [small sg13_lv_nmos $inverter_w $inverter_l] inverter_n_cell inverter_n_m
lassign [small sg13_lv_pmos $inverter_w $inverter_l] inverter_p_cell inverter_p_m

# the generator caps a capacitor side at 30 um unless wmax and lmax are raised, and MIM.g allows 5625 um2
set source_cell [generate cap_cmim w $source_side l $source_side wmax 75 lmax 75]
set couple_cell [generate cap_cmim w $couple_side l $couple_side wmax 75 lmax 75]
set tap_cell [generate cap_cmim w $tap_side l $tap_side]
set fixed_cell [generate cap_cmim w $fixed_side l $fixed_side]
set bank_cell [generate cap_cmim w $bank_side l $bank_side]

set bias_length [expr {[lindex $bias_res 2] / double($bias_segments)}]
set resistors [list gate $gate_res bias [list {*}[lrange $bias_res 0 1] $bias_length] plate $plate_res]
foreach {name spec} $resistors {
    lassign $spec kind width length
    set res_cell($name) [generate $kind w $width l $length bar 0 guard 0]
    load $res_cell($name)
    box values -200 -200 200 200
    select area metal2
    set res_end($name) [expr {[lindex [select bbox] 3] - 0.185}]
    select clear
    load vco_core
}

# tail row, gate bars down
set tail_devices {}
foreach kind $tail_order {
    if {$kind eq "dummy"} {
        lappend tail_devices [list $tail_dummy_cell $tail_dummy_m]
    } else {
        lappend tail_devices [list $tail_cell $tail_m]
    }
}
set tail [row $tail_devices 0.0 0.62 1]
set tail_top [dict get [lindex $tail 0] s2]
set source_band [list [expr {$tail_top - 2.0}] [expr {$tail_top - 0.2}]]
set repd_band [list [expr {$tail_top - 4.2}] [expr {$tail_top - 2.4}]]
lassign [bbox_of $tail] tail_x1 tail_x2
set rail_y1 [expr {$tail_top + 0.135 + 0.7}]
set rail_y2 [expr {$rail_y1 + 1.0}]
set gate_bar [dict get [lindex $tail 1] b1]
set gate_tracks [dict create rep [expr {$gate_bar - 0.8}] lp [expr {$gate_bar - 0.8 - $track_pitch}] ln [expr {$gate_bar - 0.8 - 2 * $track_pitch}]]

# tail nwell with its vdd ring
set well_x1 [expr {$tail_x1 - 1.2}]
set well_x2 [expr {$tail_x2 + 1.2}]
set tail_ring_y1 [expr {[dict get $gate_tracks ln] - 0.8 - 0.6}]
ring n $well_x1 $tail_ring_y1 $well_x2 $rail_y2 0.6
rect nwell [expr {$well_x1 - 0.3}] [expr {$tail_ring_y1 - 0.3}] [expr {$well_x2 + 0.3}] [expr {$rail_y2 + 0.3}]
rect metal2 $well_x1 $rail_y1 $well_x2 $rail_y2
rect via1 [expr {$well_x1 + 0.15}] [expr {$rail_y1 + 0.15}] [expr {$well_x2 - 0.15}] [expr {$rail_y2 - 0.15}]
pin vdd metal2 [expr {$well_x1 + 1.0}] [expr {($rail_y1 + $rail_y2) / 2}]

# tail wiring
rect metal3 $tail_x1 [lindex $source_band 0] $tail_x2 [lindex $source_band 1]
foreach kind $tail_order unit $tail {
    switch $kind {
        dummy {
            solid $unit $rail_y1
            extend $unit -1 $rail_y1
        }
        rep {
            extend $unit 1 $rail_y1
            rect metal3 [dict get $unit left] [lindex $repd_band 0] [dict get $unit right] [lindex $repd_band 1]
            strap $unit 0 {*}$repd_band
            pin repd metal3 [dict get $unit x] [expr {[lindex $repd_band 0] + 0.9}]
            gate_to $unit [dict get $gate_tracks rep]
        }
        default {
            extend $unit 1 $rail_y1
            strap $unit 0 {*}$source_band
            gate_to $unit [dict get $gate_tracks $kind]
        }
    }
}
track gate_rep [dict get $gate_tracks rep] $tail_x1 $tail_x2
track gate_lp [dict get $gate_tracks lp] $tail_x1 $tail_x2
track gate_ln [dict get $gate_tracks ln] $tail_x1 $tail_x2
pin source metal3 [expr {$tail_x1 + 0.5}] [expr {[lindex $source_band 0] + 0.9}]

# source capacitor above the tail: bottom plate down to the vdd rail, top plate down to the source band
set source_size [expr {$source_side + 1.2}]
set source_y [expr {$rail_y2 + 0.8 + $source_size / 2.0}]
box values 0 $source_y 0 $source_y
getcell $source_cell child 0 0 parent 0 $source_y
foreach side {-1 1} {
    set x1 [expr {$side * 6.0}]
    set x2 [expr {$side * 24.0}]
    stack [expr {min($x1, $x2)}] [expr {$rail_y1 + 0.15}] [expr {max($x1, $x2)}] [expr {$rail_y2 - 0.15}] 2 5
    rect metal5 [expr {min($x1, $x2)}] [expr {$rail_y1 + 0.1}] [expr {max($x1, $x2)}] [expr {$source_y - $source_size / 2.0 + 0.5}]
}
set source_mid [expr {([lindex $source_band 0] + [lindex $source_band 1]) / 2}]
stack -2.0 [expr {[lindex $source_band 0] + 0.1}] 2.0 [expr {[lindex $source_band 1] - 0.1}] 3 6
rect metal6 -2.35 [expr {[lindex $source_band 0] - 0.25}] 2.35 $source_y

# pair nwell on source, below the tail well, gate bars up
set pair_ring_y2 [expr {$tail_ring_y1 - 0.6 - $well_gap}]
set pair_bar_top [expr {$pair_ring_y2 - 0.6 - 2.4}]
set pair_y [expr {$pair_bar_top - [dict get $pair_a_m by2] + ([dict get $pair_a_m dy1] + [dict get $pair_a_m dy2]) / 2.0}]
set pair_devices {}
foreach kind $pair_order {
    if {$kind eq "dummy"} {
        lappend pair_devices [list $pair_dummy_cell $pair_dummy_m]
    } else {
        lappend pair_devices [list [set pair_${kind}_cell] [set pair_${kind}_m]]
    }
}
set pair [row $pair_devices $pair_y 0.62 0]

# bands sit within the dummies' full-length stripes, since the pair's own stripes reach only their bands
set pair_s1 [dict get [lindex $pair 0] s1]
set pair_s2 [dict get [lindex $pair 0] s2]
set pair_mid [expr {($pair_s1 + $pair_s2) / 2}]
set pair_bands [dict create \
    tankp [list [expr {$pair_s2 - 0.9}] [expr {$pair_s2 - 0.1}]] \
    source [list [expr {$pair_mid - 0.45}] [expr {$pair_mid + 0.45}]] \
    tankn [list [expr {$pair_s1 + 0.1}] [expr {$pair_s1 + 0.9}]]]
set pair_strap [dict create tankp [expr {$pair_s2 + 0.3}] tankn [expr {$pair_s1 - 0.3}]]
lassign [bbox_of $pair] pair_x1 pair_x2
set pair_ring_x2 [expr {$pair_x2 + 1.2}]
set pair_ring_y1 [expr {$pair_s1 - 0.135 - 0.7 - 0.6 - 0.6}]
ring n [expr {-$pair_ring_x2}] $pair_ring_y1 $pair_ring_x2 $pair_ring_y2 0.6
rect nwell [expr {-$pair_ring_x2 - 0.3}] [expr {$pair_ring_y1 - 0.3}] [expr {$pair_ring_x2 + 0.3}] [expr {$pair_ring_y2 + 0.3}]
rect metal2 [expr {-$pair_ring_x2}] $pair_ring_y1 $pair_ring_x2 [expr {$pair_ring_y1 + 0.6}]
rect via1 [expr {-$pair_ring_x2 + 0.15}] [expr {$pair_ring_y1 + 0.15}] [expr {$pair_ring_x2 - 0.15}] [expr {$pair_ring_y1 + 0.45}]

# pair wiring: drains and sources on metal3 bands, drain bands up to topmetal1 straps
set band_x2 [expr {max($pair_x2, $tank_x + $tank_width / 2)}]
foreach {name band} $pair_bands {
    rect metal3 [expr {-$band_x2}] [lindex $band 0] $band_x2 [lindex $band 1]
}
set pair_stacks [dict create tankp {} tankn {}]
foreach kind $pair_order unit $pair {
    if {$kind eq "dummy"} {
        solid $unit [expr {$pair_ring_y1 + 0.3}]
        rect metal2 [expr {[dict get $unit left] - 0.1}] $pair_ring_y1 [expr {[dict get $unit right] + 0.1}] [expr {$pair_ring_y1 + 0.6}]
        continue
    }
    set own [expr {$kind eq "a" ? "tankp" : "tankn"}]
    set other [expr {$kind eq "a" ? "tankn" : "tankp"}]
    lassign [dict get $pair_bands $own] y1 y2
    strap $unit 0 $y1 $y2
    strap $unit 1 {*}[dict get $pair_bands source]

    # two stacks a segment, clear of the gate lane and the source lanes at the joints
    set gate [dict get $unit gate]
    set centre [dict get $pair_strap $own]
    set clear [expr {$pair_via / 2 + 0.5}]
    foreach {x1 x2} [list [expr {[dict get $unit left] + 1.0}] [expr {$gate - $clear}] [expr {$gate + $clear}] [expr {[dict get $unit right] - 1.0}]] {
        rect via3 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
        if {$own eq "tankp"} {
            rect metal4 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] [expr {$centre + 0.45}]
        } else {
            rect metal4 [expr {$x1 - 0.05}] [expr {$centre - 0.45}] [expr {$x2 + 0.05}] $y2
        }
        stack $x1 [expr {$centre - 0.4}] $x2 [expr {$centre + 0.4}] 4 6
        dict lappend pair_stacks $own [list $x1 $x2 $unit]
    }

    # cross-coupled gate: bar up to a metal3 pad, down on metal4 to the other side's band
    set pad [expr {[dict get $unit b2] + 1.0}]
    gate_to $unit $pad $pair_via
    lassign [dict get $pair_bands $other] o1 o2
    set half [expr {$pair_via / 2}]
    via $gate $pad 3 4 $pair_via
    rect metal4 [expr {$gate - $half - 0.05}] $o1 [expr {$gate + $half + 0.05}] [expr {$pad + $half + 0.05}]
    rect via3 [expr {$gate - $half}] [expr {$o1 + 0.05}] [expr {$gate + $half}] [expr {$o2 - 0.05}]
}

# topmetal1 straps over the drain stacks, each reaching its own trunk
foreach name {tankp tankn} sign {-1 1} {
    set xs {}
    foreach s [dict get $pair_stacks $name] {
        lappend xs [lindex $s 0] [lindex $s 1]
    }
    set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.35, $sign * $tank_x - $tank_width / 2)}]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.35, $sign * $tank_x + $tank_width / 2)}]
    set y [dict get $pair_strap $name]
    rect metal6 $x1 [expr {$y - $strap_height / 2}] $x2 [expr {$y + $strap_height / 2}]
}

# source lanes from the tail band to the pair band at the a-b joints, also tying the pair ring
set joints {}
for {set i 1} {$i < [llength $pair]} {incr i} {
    set k1 [lindex $pair_order [expr {$i - 1}]]
    set k2 [lindex $pair_order $i]
    if {$k1 ne "dummy" && $k2 ne "dummy"} {
        lappend joints [expr {([dict get [lindex $pair [expr {$i - 1}]] right] + [dict get [lindex $pair $i] left]) / 2}]
    }
}
foreach x $joints {
    lane $x $source_mid $pair_mid
    via $x [expr {$pair_ring_y2 - 0.3}] 1 4
}

# clamp row in its own vdd well, gate bars down
set clamp_ring_y2 [expr {$pair_ring_y1 - 0.6 - $well_gap}]
set clamp_top [expr {$clamp_ring_y2 - 0.6 - 1.6}]
set clamp_y [expr {$clamp_top + [dict get $clamp_m sy1] - ([dict get $clamp_m dy1] + [dict get $clamp_m dy2]) / 2.0}]
set clamp_devices [lrepeat [llength $clamp_order] [list $clamp_cell $clamp_m]]
set clamp [row $clamp_devices $clamp_y 1.0 1]
lassign [bbox_of $clamp] clamp_x1 clamp_x2
set clamp_s1 [dict get [lindex $clamp 0] s1]
set clamp_s2 [dict get [lindex $clamp 0] s2]
set clamp_band [expr {min(0.6, ($clamp_s2 - $clamp_s1 - 0.25) / 2)}]
set clamp_upper [list [expr {$clamp_s2 - $clamp_band}] $clamp_s2]
set clamp_lower [list $clamp_s1 [expr {$clamp_s1 + $clamp_band}]]
set clamp_pad [expr {[dict get [lindex $clamp 0] b1] - 0.5}]
set clamp_tracks [dict create clamp_pn1 [expr {$clamp_pad - 1.0}] clamp_np1 [expr {$clamp_pad - 1.0}] \
    clamp_pn2 [expr {$clamp_pad - 2.0}] clamp_np2 [expr {$clamp_pad - 3.0}]]
set clamp_nets [dict create pn1 {tankp clamp_pn1} pn2 {clamp_pn1 clamp_pn2} pn3 {clamp_pn2 tankn} \
    np1 {tankn clamp_np1} np2 {clamp_np1 clamp_np2} np3 {clamp_np2 tankp}]
set clamp_stacks {}
foreach name $clamp_order unit $clamp {
    set side [expr {[dict get $unit x] < 0 ? -1 : 1}]
    set centre [dict get $unit gate]
    lassign [dict get $clamp_nets $name] source drain
    strap $unit 0 {*}$clamp_upper
    strap $unit 1 {*}$clamp_lower
    foreach band [list $clamp_upper $clamp_lower] {
        rect metal3 [dict get $unit left] [lindex $band 0] [dict get $unit right] [lindex $band 1]
    }
    gate_to $unit $clamp_pad
    set upper_mid [expr {([lindex $clamp_upper 0] + [lindex $clamp_upper 1]) / 2}]
    set lower_mid [expr {([lindex $clamp_lower 0] + [lindex $clamp_lower 1]) / 2}]
    lane $centre $clamp_pad $upper_mid

    # tank ends up to a topmetal1 strap on the outer part of the band, other nets down to their tracks
    if {$side < 0} {
        set stack_x [list [expr {[dict get $unit left] + 0.5}] [expr {$centre - 1.0}]]
    } else {
        set stack_x [list [expr {$centre + 1.0}] [expr {[dict get $unit right] - 0.5}]]
    }
    lassign $stack_x x1 x2
    foreach net [list $source $drain] band [list $clamp_lower $clamp_upper] mid [list $lower_mid $upper_mid] offset [list $side [expr {-$side}]] end {source drain} {
        if {[string match tank* $net]} {
            rect via3 $x1 [expr {[lindex $band 0] + 0.05}] $x2 [expr {[lindex $band 1] - 0.05}]
            if {$end eq "drain"} {
                rect metal4 [expr {$x1 - 0.05}] [lindex $band 0] [expr {$x2 + 0.05}] [expr {$clamp_s2 + 1.05}]
                stack $x1 [expr {$clamp_s2 + 0.2}] $x2 [expr {$clamp_s2 + 1.0}] 4 6
            } else {
                rect metal4 [expr {$x1 - 0.05}] [expr {$clamp_s1 - 1.05}] [expr {$x2 + 0.05}] [lindex $band 1]
                stack $x1 [expr {$clamp_s1 - 1.0}] $x2 [expr {$clamp_s1 - 0.2}] 4 6
            }
            lappend clamp_stacks [list $net $name $side $x1 $x2 $centre]
        } else {
            lane [expr {$centre + 3.0 * $offset}] $mid [dict get $clamp_tracks $net]
        }
    }
}
foreach net {clamp_pn2 clamp_np2} {
    track "" [dict get $clamp_tracks $net] [expr {$clamp_x1 + 1.0}] [expr {$clamp_x2 - 1.0}]
}
track "" [dict get $clamp_tracks clamp_pn1] [expr {$clamp_x1 + 1.0}] -1.0
track "" [dict get $clamp_tracks clamp_np1] 1.0 [expr {$clamp_x2 - 1.0}]
set clamp_strap [list [expr {$clamp_s1 - 1.35}] [expr {$clamp_s2 + 1.35}]]
foreach side {-1 1} {
    set xs [list [expr {$side * ($tank_x - $tank_width / 2)}] [expr {$side * ($tank_x + $tank_width / 2)}]]
    foreach s $clamp_stacks {
        if {[lindex $s 2] == $side} {
            lappend xs [expr {[lindex $s 3] - 0.35}] [expr {[lindex $s 4] + 0.35}]
        }
    }
    rect metal6 [tcl::mathfunc::min {*}$xs] [lindex $clamp_strap 0] [tcl::mathfunc::max {*}$xs] [lindex $clamp_strap 1]
}

# clamp well ring, tied to the tail ring by metal2 on both outer sides
set clamp_ring_x2 [expr {$clamp_x2 + 1.2}]
set clamp_ring_y1 [expr {$clamp_pad - 0.55 - 0.3 - 0.6}]
ring n [expr {-$clamp_ring_x2}] $clamp_ring_y1 $clamp_ring_x2 $clamp_ring_y2 0.6
rect nwell [expr {-$clamp_ring_x2 - 0.3}] [expr {$clamp_ring_y1 - 0.3}] [expr {$clamp_ring_x2 + 0.3}] [expr {$clamp_ring_y2 + 0.3}]
foreach side {-1 1} {
    set x [expr {$side * ($clamp_ring_x2 - 0.3)}]
    rect metal2 [expr {$x - 0.3}] [expr {$clamp_ring_y2 - 0.6}] [expr {$x + 0.3}] [expr {$tail_ring_y1 + 0.6}]
    rect via1 [expr {$x - 0.15}] [expr {$clamp_ring_y2 - 0.45}] [expr {$x + 0.15}] [expr {$clamp_ring_y2 - 0.15}]
    rect via1 [expr {$x - 0.15}] [expr {$tail_ring_y1 + 0.15}] [expr {$x + 0.15}] [expr {$tail_ring_y1 + 0.45}]
}

# trunk tops and port places on the pair straps
set trunk_top [dict create tankp [expr {[dict get $pair_strap tankp] + $strap_height / 2}] \
    tankn [expr {[dict get $pair_strap tankn] + $strap_height / 2}]]
set tank_pin(tankp) [list [expr {-$tank_x}] [dict get $pair_strap tankp]]
set tank_pin(tankn) [list $tank_x [dict get $pair_strap tankn]]

# fixed tank capacitors beside the pair, on topmetal1 tabs from the trunks at the tankn strap height
set fixed_size [expr {$fixed_side + 1.2}]
set fixed_x [expr {$pair_ring_x2 + 1.0 + $fixed_size / 2.0}]
set fixed_y [expr {[lindex $clamp_strap 1] + 2.0 + $fixed_size / 2.0}]
set fixed_tab [list [expr {[dict get $pair_strap tankn] - $strap_height / 2}] [dict get $trunk_top tankn]]
foreach side {-1 1} {
    set x [expr {$side * $fixed_x}]
    box values $x $fixed_y $x $fixed_y
    getcell $fixed_cell child 0 0 parent $x $fixed_y
    set trunk [expr {$side * $tank_x}]
    rect metal6 [expr {min($trunk, $x)}] [lindex $fixed_tab 0] [expr {max($trunk, $x)}] [lindex $fixed_tab 1]
}

# bottom plates joined by a metal5 bar, centred between the clamp strap and the tabs to keep it
# out of the tank straps' fringe field
set fixed_gap [expr {([lindex $clamp_strap 1] + [lindex $fixed_tab 0]) / 2}]
set fixed_bar [list [expr {$fixed_gap - 0.8}] [expr {$fixed_gap + 0.8}]]
rect metal5 [expr {-$fixed_x}] [lindex $fixed_bar 0] $fixed_x [lindex $fixed_bar 1]

# varactor row in its own vtune well, gate bars down
set var_ring_y2 [expr {min($clamp_ring_y1 - 0.6 - $well_gap, [dict get $clamp_tracks clamp_np2] - 1.0)}]
set var_y [expr {$var_ring_y2 - 0.6 - 0.8 - $var_w / 2.0}]
set var_devices [lrepeat [expr {2 * $var_segments}] [list $var_cell $var_m]]
set varactors [row $var_devices $var_y 2.0 1]
set var_x2 [lindex [bbox_of $varactors] 1]
set var_ring_y1 [expr {[dict get [lindex $varactors 0] b1] - 0.5 - 0.6}]
set var_ring_x2 [expr {$var_x2 + 1.0}]
ring n [expr {-$var_ring_x2}] $var_ring_y1 $var_ring_x2 $var_ring_y2 0.6
rect nwell [expr {-$var_ring_x2 - 0.3}] [expr {$var_ring_y1 - 0.3}] [expr {$var_ring_x2 + 0.3}] [expr {$var_ring_y2 + 0.3}]
rect metal2 [expr {-$var_ring_x2}] [expr {$var_ring_y2 - 0.6}] $var_ring_x2 $var_ring_y2
rect via1 [expr {-$var_ring_x2 + 0.15}] [expr {$var_ring_y2 - 0.45}] [expr {$var_ring_x2 - 0.15}] [expr {$var_ring_y2 - 0.15}]
pin vtune metal2 [expr {-$var_ring_x2 + 1.0}] [expr {$var_ring_y2 - 0.3}]
set var_gate_y [expr {$var_ring_y1 - 1.0}]
foreach unit $varactors {
    set contacts [dict get $unit contacts]
    rect metal2 [expr {[lindex $contacts 0] - 0.1}] [expr {[dict get $unit s1] + 0.1}] [expr {[lindex $contacts end] + 0.1}] [expr {$var_ring_y2 - 0.3}]
    gate_to $unit $var_gate_y
}

# tracks over the coupling capacitors: varactor gates, varactor bias, settle, gate taps
set couple_size [expr {$couple_side + 1.2}]
set bias_x0 [expr {$tank_x + $couple_size / 2.0 + 1.5}]
set gate_x [expr {$bias_x0 + $bias_segments * $res_pitch + 0.4}]
set outer_x [expr {max($gate_x + 8.0, $var_ring_x2 + 1.0)}]
set varbias_y [expr {$var_gate_y - $track_pitch}]
set settle_y [expr {$var_gate_y - 2 * $track_pitch}]
set tap_y [expr {$var_gate_y - 3 * $track_pitch}]
track "" $var_gate_y [expr {-$outer_x}] -1.0
track "" $var_gate_y 1.0 $outer_x
track varbias $varbias_y [expr {-$outer_x}] $outer_x
track settle $settle_y [expr {-$outer_x}] $outer_x
foreach side {-1 1} {
    set x1 [expr {$side * ($bias_x0 - 0.5)}]
    set x2 [expr {$side * ($outer_x - 0.5)}]
    track "" $tap_y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]
}

# coupling capacitors, bottom plates up to the varactor gate tracks
set couple_top [expr {$tap_y - 1.5}]
set couple_y [expr {$couple_top - $couple_size / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $tank_x}]
    box values $x $couple_y $x $couple_y
    getcell $couple_cell child 0 0 parent $x $couple_y
    set tab [expr {$x + $side * ($couple_size / 2.0 - 2.0)}]
    rect metal5 [expr {$tab - 0.5}] [expr {$couple_top - 0.2}] [expr {$tab + 0.5}] [expr {$var_gate_y + 0.3}]
    via $tab $var_gate_y 3 5
}

# varactor gate bias beside each coupling capacitor
set bias_end $res_end(bias)
set bias_y [expr {$couple_top - 0.5 - $bias_end - 0.2}]
set gate_end $res_end(gate)
set gate_y [expr {$couple_top - 0.5 - $gate_end - 0.2}]
set tap_size [expr {$tap_side + 1.2}]
set tap_cap_y [expr {$gate_y - $gate_end - 3.0 - $tap_size / 2.0}]
set tap_cap_top [expr {$tap_cap_y + $tap_size / 2.0}]
set tap_cap_bottom [expr {$tap_cap_y - $tap_size / 2.0}]
foreach side {-1 1} {
    # bias resistor in series segments, joined alternately at the bottom and the top
    for {set k 0} {$k < $bias_segments} {incr k} {
        set x [expr {$side * ($bias_x0 + $k * $res_pitch)}]
        box values $x $bias_y $x $bias_y
        getcell $res_cell(bias) child 0 0 parent $x $bias_y
        if {$k + 1 < $bias_segments} {
            set end [expr {$k % 2 == 0 ? $bias_y - $bias_end : $bias_y + $bias_end}]
            set next [expr {$side * ($bias_x0 + ($k + 1) * $res_pitch)}]
            rect metal2 [expr {min($x, $next) - 0.18}] [expr {$end - 0.18}] [expr {max($x, $next) + 0.18}] [expr {$end + 0.18}]
        }
    }
    set first [expr {$side * $bias_x0}]
    set last [expr {$side * ($bias_x0 + ($bias_segments - 1) * $res_pitch)}]
    rect metal2 [expr {$first - 0.18}] [expr {$bias_y + $bias_end - 0.2}] [expr {$first + 0.18}] [expr {$varbias_y + 0.2}]
    via $first $varbias_y 2 3
    rect metal2 [expr {$last - 0.18}] [expr {$bias_y + $bias_end - 0.2}] [expr {$last + 0.18}] [expr {$tap_y + 0.2}]
    via $last $tap_y 2 3

    # gate resistor from the varactor gate track down to a metal4 lane that joins the tap track and the tap capacitor
    set x [expr {$side * $gate_x}]
    box values $x $gate_y $x $gate_y
    getcell $res_cell(gate) child 0 0 parent $x $gate_y
    rect metal2 [expr {$x - 0.18}] [expr {$gate_y + $gate_end - 0.2}] [expr {$x + 0.18}] [expr {$var_gate_y + 0.2}]
    via $x $var_gate_y 2 3
    set bottom [expr {$gate_y - $gate_end}]
    via $x $bottom 2 4
    lane $x $bottom $tap_y
    set cap_x [expr {$side * ($gate_x + 3.0)}]
    box values $cap_x $tap_cap_y $cap_x $tap_cap_y
    getcell $tap_cell child 0 0 parent $cap_x $tap_cap_y
    set stack_y [expr {$tap_cap_top + 1.5}]
    stack [expr {$cap_x - 0.5}] [expr {$stack_y - 0.5}] [expr {$cap_x + 0.5}] [expr {$stack_y + 0.5}] 4 6
    rect metal6 [expr {$cap_x - 0.85}] $tap_cap_y [expr {$cap_x + 0.85}] [expr {$stack_y + 0.85}]
    rect metal4 [expr {min($x, $cap_x) - 0.2}] [expr {$stack_y - 0.2}] [expr {max($x, $cap_x) + 0.2}] [expr {$stack_y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$stack_y - 0.2}] [expr {$x + 0.2}] $bottom

    # settle switch beside the gate resistor: source to varbias, drain to the tap track, gate to settle
    set settle_x [expr {$side * ($gate_x + 4.0)}]
    set settle_top [expr {$couple_top - 2.5}]
    set settle_row_y [expr {$settle_top + [dict get $settle_m sy1] - ([dict get $settle_m dy1] + [dict get $settle_m dy2]) / 2.0}]
    set unit [lindex [row [list [list $settle_cell $settle_m]] $settle_row_y 0 1 $settle_x] 0]
    lassign [dict get $unit contacts] contact_s contact_d
    if {$side > 0} {
        set pads [list [expr {$contact_s - 0.9}] $varbias_y [expr {$contact_d + 0.9}] $tap_y]
    } else {
        set pads [list [expr {$contact_s - 0.9}] $tap_y [expr {$contact_d + 0.9}] $varbias_y]
    }
    set s2 [dict get $unit s2]
    foreach contact [list $contact_s $contact_d] {pad_x track_y} $pads {
        set reach [expr {$pad_x < $contact ? $pad_x - 0.2 : $pad_x + 0.2}]
        rect metal1 [expr {$contact - 0.13}] [expr {$s2 - 0.2}] [expr {$contact + 0.13}] [expr {$s2 + 0.7}]
        rect metal1 [expr {min($contact - 0.13, $reach)}] [expr {$s2 + 0.4}] [expr {max($contact + 0.13, $reach)}] [expr {$s2 + 0.7}]
        via $pad_x [expr {$s2 + 0.55}] 1 2
        rect metal2 [expr {$pad_x - 0.15}] [expr {$s2 + 0.4}] [expr {$pad_x + 0.15}] [expr {$track_y + 0.2}]
        via $pad_x $track_y 2 3
    }
    set tie_x [expr {$settle_x + $side * 2.0}]
    tap p [expr {$tie_x - 0.4}] [expr {$settle_top - 1.2}] [expr {$tie_x + 0.4}] [expr {$settle_top - 0.4}]

    set gate [dict get $unit gate]
    set gate_pad [expr {[dict get $unit b1] - 0.5}]
    rect metal1 [expr {$gate - 0.2}] [expr {$gate_pad - 0.2}] [expr {$gate + 0.2}] [dict get $unit b2]
    via $gate $gate_pad 1 4
    lane $gate $gate_pad $settle_y
}

# bank row: bits 0, 1 and 2 outward from the axis
set bank_size [expr {$bank_side + 1.2}]
set bank_y [expr {$couple_y - $couple_size / 2.0 - 1.0 - $bank_size / 2.0}]
set bank_bottom [expr {$bank_y - $bank_size / 2.0}]
set inner [expr {$tank_x - $couple_size / 2.0}]
set strap_half [expr {$bank_side / 2.0 - 0.2}]
set bank_caps {}
foreach side {-1 1} {
    set edge $inner
    foreach count $bank_units bit {0 1 2} {
        set width [expr {$count * $bank_size}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$side * ($edge + ($i + 0.5) * $bank_size)}]
            box values $x $bank_y $x $bank_y
            getcell $bank_cell child 0 0 parent $x $bank_y
            lappend bank_caps [list $side $bit [expr {$i + 1}] $x]
        }
        set group($side,$bit) [list [expr {$side * $edge}] [expr {$side * ($edge + $width)}]]
        set edge [expr {$edge + $width + 1.0}]
    }
    set bank_edge [expr {$edge - 1.0}]
    set strap_x1 [expr {$side * ($inner + 0.6)}]
    set strap_x2 [expr {$side * ($bank_edge - 0.6)}]
    rect metal6 [expr {min($strap_x1, $strap_x2)}] [expr {$bank_y - $strap_half}] [expr {max($strap_x1, $strap_x2)}] [expr {$bank_y + $strap_half}]
}

# tank trunks on topmetal1, ports where the coil lands
foreach name {tankp tankn} side {-1 1} {
    set x [expr {$side * $tank_x}]
    rect metal6 [expr {$x - $tank_width / 2}] [expr {$bank_y - $strap_half}] [expr {$x + $tank_width / 2}] [dict get $trunk_top $name]
    pin $name metal6 {*}$tank_pin($name)
}

# switch units in columns under the bank, each row with its band tracks above and its vss rail below
set wide_x [expr {$outer_x + 1.5}]
set unit_width [expr {[dict get $switch_m dx2] - [dict get $switch_m dx1]}]
set column_units {}
set column_x {}
set index 0
foreach bit $switch_columns {
    set total [lindex $switch_units $bit]
    set columns [llength [lsearch -all $switch_columns $bit]]
    set order [llength [lsearch -all [lrange $switch_columns 0 [expr {$index - 1}]] $bit]]
    lappend column_units [expr {$total / $columns + ($order < $total % $columns)}]
    lappend column_x [expr {0.31 + $unit_width / 2.0 + $index * ($unit_width + 0.62)}]
    incr index
}
set row_top [expr {$bank_bottom - 1.5}]
set rails {}
set band_tracks [dict create 0 {} 1 {} 2 {}]
set drain_bands {}
for {set r 0} {$r < [tcl::mathfunc::max {*}$column_units]} {incr r} {
    set present {}
    foreach bit $switch_columns count $column_units {
        if {$count > $r && $bit ni $present} {
            lappend present $bit
        }
    }
    set track_y [dict create]
    set y $row_top
    foreach bit [lsort -integer $present] {
        track [expr {[llength [dict get $band_tracks $bit]] == 0 ? "band$bit" : ""}] $y [expr {-$wide_x}] $wide_x
        dict lappend band_tracks $bit $y
        dict set track_y $bit $y
        set y [expr {$y - $track_pitch}]
    }
    set bar_top [expr {$y + $track_pitch - 1.0}]
    set switch_y [expr {$bar_top - [dict get $switch_m by2] + ([dict get $switch_m dy1] + [dict get $switch_m dy2]) / 2.0}]
    set column 0
    foreach bit $switch_columns count $column_units x $column_x {
        if {$count > $r} {
            foreach side {-1 1} {
                set unit [lindex [row [list [list $switch_cell $switch_m]] $switch_y 0 0 [expr {$side * $x}]] 0]
                set band [list [expr {[dict get $unit s2] - 0.7}] [dict get $unit s2]]
                rect metal3 [dict get $unit left] [lindex $band 0] [dict get $unit right] [lindex $band 1]
                set vss_y2 [expr {[dict get $unit s1] - 0.7}]
                strap $unit 0 {*}$band
                extend $unit 1 $vss_y2
                gate_to $unit [dict get $track_y $bit]
            }
            lappend drain_bands [list $column {*}$band]
        }
        incr column
    }
    set vss_y1 [expr {$vss_y2 - 1.0}]
    tap p [expr {-$wide_x}] $vss_y1 $wide_x $vss_y2
    rect metal2 [expr {-$wide_x}] $vss_y1 $wide_x $vss_y2
    rect via1 [expr {-$wide_x + 0.15}] [expr {$vss_y1 + 0.15}] [expr {$wide_x - 0.15}] [expr {$vss_y2 - 0.15}]
    lappend rails [expr {($vss_y1 + $vss_y2) / 2}]
    set row_top [expr {$vss_y1 - 1.2}]
}
pin vss metal2 [expr {-$wide_x + 1.0}] [lindex $rails 0]
foreach side {-1 1} {
    set x [expr {$side * ($wide_x - 0.3)}]
    rect metal2 [expr {$x - 0.3}] [expr {[lindex $rails end] - 0.5}] [expr {$x + 0.3}] [expr {[lindex $rails 0] + 0.5}]
}

# tap capacitor bottom plates to the first vss rail
foreach side {-1 1} {
    set cap_x [expr {$side * ($gate_x + 3.0)}]
    set tab_y [expr {$tap_cap_bottom - 1.0}]
    rect metal5 [expr {$cap_x - 0.5}] $tab_y [expr {$cap_x + 0.5}] [expr {$tap_cap_bottom + 0.3}]
    stack [expr {$cap_x - 0.4}] [expr {$tab_y - 0.4}] [expr {$cap_x + 0.4}] [expr {$tab_y + 0.4}] 4 5
    rect metal4 [expr {$cap_x - 0.2}] [expr {[lindex $rails 0] - 0.2}] [expr {$cap_x + 0.2}] $tab_y
    via $cap_x [lindex $rails 0] 2 4
}

# fixed capacitor plates down the axis to the first vss rail, clear of the band lanes at negative x
set rail_y [lindex $rails 0]
rect metal5 -0.5 [expr {$rail_y - 0.4}] 0.5 [lindex $fixed_bar 0]
rect metal5 -0.5 [expr {$rail_y - 0.4}] 1.55 [expr {$rail_y + 0.4}]
stack 0.1 [expr {$rail_y - 0.35}] 1.5 [expr {$rail_y + 0.35}] 2 5

# channel below the last rail
set channel [expr {$row_top - 0.2}]
set low_track [dict create]
foreach name {hold0 hold1 hold2 bot0 bot1 bot2} {
    dict set low_track $name $channel
    set channel [expr {$channel - $track_pitch}]
}
foreach name {hold0 hold1 hold2} {
    track "" [dict get $low_track $name] [expr {-$wide_x}] $wide_x
}
set res_reach [expr {7.0 + 2 * $res_end(plate) + 0.5}]
foreach name {bot0 bot1 bot2} {
    track "" [dict get $low_track $name] [expr {-$res_reach}] -0.6
    track "" [dict get $low_track $name] 0.6 $res_reach
}

# bottom plates: a wide metal4 lane a column and side, from a tab under its bank group
# through the column's drain bands to the channel track
foreach side {-1 1} {
    set column 0
    foreach bit $switch_columns x $column_x {
        lassign [lsort -real $group($side,$bit)] g1 g2
        set lane_x [expr {max($g1 + 1.3, min($g2 - 1.3, $side * $x))}]
        set tab_y [expr {$bank_bottom - 0.8}]
        rect metal5 [expr {$lane_x - 1.3}] [expr {$tab_y - 0.8}] [expr {$lane_x + 1.3}] [expr {$bank_bottom + 0.3}]
        stack [expr {$lane_x - 1.2}] [expr {$tab_y - 0.7}] [expr {$lane_x + 1.2}] [expr {$tab_y + 0.7}] 4 5
        rect metal4 [expr {$lane_x - 1.25}] [expr {[dict get $low_track bot$bit] - 0.2}] [expr {$lane_x + 1.25}] [expr {$tab_y + 0.75}]
        via $lane_x [dict get $low_track bot$bit] 3 4
        foreach band $drain_bands {
            lassign $band owner y1 y2
            if {$owner == $column} {
                rect via3 [expr {$lane_x - 1.2}] [expr {$y1 + 0.05}] [expr {$lane_x + 1.2}] [expr {$y2 - 0.05}]
            }
        }
        incr column
    }
}

# plate resistor rows, inner ends on the holds
set res_y [expr {[dict get $low_track bot2] - 1.5}]
foreach inner_net {hold0 hold1 hold2} outer_net {bot0 bot1 bot2} i {0 1 2} {
    set end $res_end(plate)
    foreach side {-1 1} {
        set inner_x [expr {$side * (4.0 + $i)}]
        set outer_x_res [expr {$side * (4.0 + $i + 2 * $end)}]
        set x [expr {($inner_x + $outer_x_res) / 2.0}]
        box values $x $res_y $x $res_y
        getcell $res_cell(plate) 90 child 0 0 parent $x $res_y
        foreach end_x [list $inner_x $outer_x_res] net [list $inner_net $outer_net] {
            set top [dict get $low_track $net]
            rect metal2 [expr {$end_x - 0.18}] [expr {$res_y - 0.2}] [expr {$end_x + 0.18}] [expr {$top + 0.2}]
            via $end_x $top 2 3
        }
    }
    set res_y [expr {$res_y - 1.6}]
}

# bit inverters under the axis, fed by metal4 lanes from the band tracks and the holds
set low [expr {$res_y - 0.5}]
set lanes [dict create band0 -2.0 band1 -1.2 band2 -0.4 hold0 0.4 hold1 1.2 hold2 2.0 vss 2.8]
set inverter_track [dict create]
foreach name {vss band0 band1 band2 hold0 hold1 hold2} {
    dict set inverter_track $name $low
    track "" $low -7.0 7.0
    set low [expr {$low - $track_pitch}]
}
foreach bit {0 1 2} {
    set tracks [dict get $band_tracks $bit]
    lane [dict get $lanes band$bit] [lindex $tracks 0] [dict get $inverter_track band$bit]
    foreach y [lrange $tracks 1 end] {
        via [dict get $lanes band$bit] $y 3 4
    }
    lane [dict get $lanes hold$bit] [dict get $low_track hold$bit] [dict get $inverter_track hold$bit]
}
set vss_mid [lindex $rails end]
via [dict get $lanes vss] $vss_mid 2 3
lane [dict get $lanes vss] $vss_mid [dict get $inverter_track vss]

set plate_y2 [expr {$low - 0.3}]
set plate_y1 [expr {$plate_y2 - 0.6}]
set p_top [expr {$plate_y1 - 0.6}]
set p_y [expr {$p_top - $inverter_w / 2.0}]
set n_y [expr {$p_y - $inverter_w - 1.6}]
set mid_y [expr {$p_y - $inverter_w / 2.0 - 0.8}]
set inverters_p [row [list [list $inverter_p_cell $inverter_p_m] [list $inverter_p_cell $inverter_p_m] [list $inverter_p_cell $inverter_p_m]] $p_y 3.2 1]
set inverters_n [row [list [list $inverter_n_cell $inverter_n_m] [list $inverter_n_cell $inverter_n_m] [list $inverter_n_cell $inverter_n_m]] $n_y 3.2 0]
set sub_y2 [expr {$n_y - $inverter_w / 2.0 - 0.6}]
set sub_y1 [expr {$sub_y2 - 0.6}]
tap n -7.0 $plate_y1 7.0 $plate_y2
tap p -7.0 $sub_y1 7.0 $sub_y2
rect nwell -7.3 $mid_y 7.3 [expr {$plate_y2 + 0.3}]
pin plate metal1 -6.5 [expr {($plate_y1 + $plate_y2) / 2}]
foreach p_unit $inverters_p n_unit $inverters_n bit {0 1 2} {
    lassign [dict get $n_unit contacts] drain source
    set gate [expr {($drain + $source) / 2.0}]
    set x [dict get $n_unit x]
    rect metal1 [expr {$gate - 0.255}] [dict get $n_unit b1] [expr {$gate + 0.255}] [dict get $p_unit b2]
    rect metal1 $gate [expr {$mid_y - 0.15}] [expr {$x + 1.1}] [expr {$mid_y + 0.15}]
    via [expr {$x + 0.95}] $mid_y 1 2
    set band_y [dict get $inverter_track band$bit]
    rect metal2 [expr {$x + 0.8}] $mid_y [expr {$x + 1.1}] [expr {$band_y + 0.2}]
    via [expr {$x + 0.95}] $band_y 2 3
    foreach unit [list $n_unit $p_unit] {
        set centre [expr {([dict get $unit s1] + [dict get $unit s2]) / 2.0}]
        rect via1 [expr {$drain - 0.1}] [expr {$centre - 0.1}] [expr {$drain + 0.1}] [expr {$centre + 0.1}]
    }
    set hold_y [dict get $inverter_track hold$bit]
    set n_centre [expr {([dict get $n_unit s1] + [dict get $n_unit s2]) / 2.0}]
    rect metal2 [expr {$drain - 0.13}] [expr {$n_centre - 0.15}] [expr {$drain + 0.13}] [expr {$hold_y + 0.2}]
    via $drain $hold_y 2 3
    rect metal1 [expr {$source - 0.15}] $sub_y2 [expr {$source + 0.15}] [dict get $n_unit s2]
    rect metal1 [expr {$source - 0.15}] [dict get $p_unit s1] [expr {$source + 0.15}] $plate_y1
}
set sub_x 6.0
rect metal2 [expr {$sub_x - 0.15}] [expr {$sub_y1 + 0.1}] [expr {$sub_x + 0.15}] [expr {[dict get $inverter_track vss] + 0.2}]
rect via1 [expr {$sub_x - 0.1}] [expr {$sub_y1 + 0.2}] [expr {$sub_x + 0.1}] [expr {$sub_y2 - 0.2}]
via $sub_x [dict get $inverter_track vss] 2 3


# tank wiring resistance from each port to each terminal on the tank, written as NET INSTANCE OHMS.
# Runs are measured along the drawn centre lines, and a band counts to the middle of the device it feeds.
foreach name {tankp tankn} side {-1 1} suffix {p n} {
    lassign $tank_pin($name) port_x port_y
    set couple_edge [expr {$couple_top - 0.6}]
    set to_couple [run_ohms metal6 [expr {$port_y - $couple_edge}] $tank_width]
    branch $name Ccpl$suffix $to_couple

    set to_bank [expr {$to_couple + [run_ohms metal6 $couple_side $couple_side] \
        + [run_ohms metal6 [expr {$couple_edge - $couple_side - $bank_y}] $tank_width]}]
    foreach cap $bank_caps {
        lassign $cap cap_side bit index x
        if {$cap_side == $side} {
            branch $name Cb$bit$suffix$index [expr {$to_bank + [run_ohms metal6 [expr {$x - $port_x}] [expr {2 * $strap_half}]]}]
        }
    }

    set tab_mid [expr {([lindex $fixed_tab 0] + [lindex $fixed_tab 1]) / 2}]
    branch $name Cfix$suffix [expr {[run_ohms metal6 [expr {$port_y - $tab_mid}] $tank_width] \
        + [run_ohms metal6 [expr {$side * $fixed_x - $port_x}] [expr {[lindex $fixed_tab 1] - [lindex $fixed_tab 0]}]]}]

    set clamp_mid [expr {([lindex $clamp_strap 0] + [lindex $clamp_strap 1]) / 2}]
    set to_clamp [run_ohms metal6 [expr {$port_y - $clamp_mid}] $tank_width]
    foreach s $clamp_stacks {
        lassign $s net device stack_side x1 x2 centre
        if {$net ne $name} continue
        set middle [expr {($x1 + $x2) / 2}]
        set ohms [expr {$to_clamp + [run_ohms metal6 [expr {$middle - $port_x}] [expr {[lindex $clamp_strap 1] - [lindex $clamp_strap 0]}]] \
            + [stack_ohms [expr {$x2 - $x1}] 0.8 4 6] + [stack_ohms [expr {$x2 - $x1}] [expr {$clamp_band - 0.1}] 3 4] \
            + [run_ohms metal3 [expr {$centre - $middle}] $clamp_band]}]
        branch $name Mclamp$device $ohms
    }
}

# pair: stacks of a segment in parallel, then the two segments of a side in parallel
proc stack_path {name stack x} {
    global tank_pin strap_height pair_bands
    lassign $tank_pin($name) port_x
    lassign $stack x1 x2
    lassign [dict get $pair_bands $name] y1 y2
    set middle [expr {($x1 + $x2) / 2}]
    return [expr {[run_ohms metal6 [expr {$middle - $port_x}] $strap_height] + [stack_ohms [expr {$x2 - $x1}] 0.8 4 6] \
        + [stack_ohms [expr {$x2 - $x1}] [expr {$y2 - $y1 - 0.1}] 3 4] + [run_ohms metal3 [expr {$x - $middle}] [expr {$y2 - $y1}]]}]
}
foreach kind {a b} device {Mpairp Mpairn} own {tankp tankn} other {tankn tankp} {
    set drains {}
    set gates {}
    foreach k $pair_order unit $pair {
        if {$k ne $kind} continue
        set gate [dict get $unit gate]
        set here {}
        foreach stack [dict get $pair_stacks $own] {
            if {[lindex $stack 2] eq $unit} {
                lappend here [stack_path $own $stack $gate]
            }
        }
        lappend drains [parallel {*}$here]

        set best 1e9
        foreach stack [dict get $pair_stacks $other] {
            set best [expr {min($best, [stack_path $other $stack $gate])}]
        }
        lassign [dict get $pair_bands $other] o1 o2
        set pad [expr {[dict get $unit b2] + 1.0}]
        lappend gates [expr {$best + [stack_ohms $pair_via [expr {$o2 - $o1 - 0.1}] 3 4] + [stack_ohms $pair_via $pair_via 3 4] + [stack_ohms $pair_via $pair_via 2 3] \
            + [run_ohms metal4 [expr {$pad - ($o1 + $o2) / 2}] [expr {$pair_via + 0.1}]] \
            + [run_ohms metal2 [expr {$pad - [dict get $unit b2]}] [expr {$pair_via + 0.1}]]}]
    }
    branch $own $device [parallel {*}$drains]
    branch $other $device [parallel {*}$gates]
}

set channel [open $out/vco_core.wires w]
puts $channel [join $wires \n]
close $channel

gds write $out/vco_core.gds
quit -noprompt
