set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

# pair: two segments a side, common centroid a b b a
set pair_w 5.0
set pair_l 0.13
set pair_nf 15
set pair_order {dummy a b b a dummy}
set pair_dummy_nf 2

# tail units and the replica in one row, replica in the middle
set tail_w 9.0
set tail_l 0.5
set tail_nf 8
set replica_nf 4
set tail_dummy_nf 2
set tail_order {dummy ln lp ln lp ln rep ln lp ln lp ln dummy}

# varactors
set var_w 2.0
set var_l 0.5
set var_nf 52

# capacitors
set couple_side 23.5
set fixed_side 6.0
set bank_side 6.1
set bank_units {1 2 4}

# band switches and bit inverters
set switch_w 2.0
set switch_l 0.13
set switch_nf {13 26 52}
set inverter_w 0.5
set inverter_l 0.13

# resistors: varactor gate feed, then the plate holds of bits 0 to 2
set gate_res {rppd 0.5 76}
set plate_res {rppd 0.5 76}

# floor plan
set tank_x 15.5
set tank_width 3.0
set lane_pitch 0.8
set track_pitch 1.0
set track_width 0.5
set row_gap 1.5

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

proc via {x y from to} {
    stack [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] $from $to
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

proc mos {kind w l nf} {
    set cell [generate $kind w $w l $l nf $nf m 1 guard 0 botc 0 conn_gates 1 viasrc 90 viadrn 90]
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
proc gate_to {unit y} {
    set x [dict get $unit gate]
    set half [expr {[dict get $unit pitch] + 0.1}]
    set b1 [dict get $unit b1]
    set b2 [dict get $unit b2]
    rect metal2 [expr {$x - $half}] [expr {$b1 + 0.045}] [expr {$x + $half}] [expr {$b2 - 0.045}]
    if {$y < $b1} {
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $b2
    } else {
        rect metal2 [expr {$x - 0.2}] $b1 [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    via $x $y 2 3
}

proc track {name y x1 x2} {
    global track_width
    rect metal3 $x1 [expr {$y - $track_width / 2}] $x2 [expr {$y + $track_width / 2}]
    if {$name ne ""} {
        pin $name metal3 [expr {$x1 + 0.5}] $y
    }
}

# metal4 lane between two metal3 points
proc lane {x y1 y2} {
    rect metal4 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    via $x $y1 3 4
    via $x $y2 3 4
}

proc bbox_of {units} {
    set x1 1e9; set x2 -1e9
    foreach unit $units {
        set x1 [expr {min($x1, [dict get $unit left])}]
        set x2 [expr {max($x2, [dict get $unit right])}]
    }
    return [list $x1 $x2]
}

# device cells
lassign [mos sg13_lv_pmos $pair_w $pair_l $pair_nf] pair_cell pair_m
lassign [mos sg13_lv_pmos $pair_w $pair_l $pair_dummy_nf] pair_dummy_cell pair_dummy_m
lassign [mos sg13_lv_pmos $tail_w $tail_l $tail_nf] tail_cell tail_m
lassign [mos sg13_lv_pmos $tail_w $tail_l $replica_nf] replica_cell replica_m
lassign [mos sg13_lv_pmos $tail_w $tail_l $tail_dummy_nf] tail_dummy_cell tail_dummy_m
lassign [mos sg13_lv_pmos $var_w $var_l $var_nf] var_cell var_m
foreach nf $switch_nf {
    lappend switch_cells [mos sg13_lv_nmos $switch_w $switch_l $nf]
}
lassign [small sg13_lv_nmos $inverter_w $inverter_l] inverter_n_cell inverter_n_m
lassign [small sg13_lv_pmos $inverter_w $inverter_l] inverter_p_cell inverter_p_m
set couple_cell [generate cap_cmim w $couple_side l $couple_side]
set fixed_cell [generate cap_cmim w $fixed_side l $fixed_side]
set bank_cell [generate cap_cmim w $bank_side l $bank_side]
foreach {name spec} [list gate $gate_res plate $plate_res] {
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
set y 0.0
set tail_devices {}
foreach kind $tail_order {
    switch $kind {
        dummy {lappend tail_devices [list $tail_dummy_cell $tail_dummy_m]}
        rep {lappend tail_devices [list $replica_cell $replica_m]}
        default {lappend tail_devices [list $tail_cell $tail_m]}
    }
}
set tail [row $tail_devices $y 0.62 1]
set tail_top [dict get [lindex $tail 0] s2]
set tail_bottom [dict get [lindex $tail 0] s1]
set source_band [list [expr {$tail_top - 2.0}] [expr {$tail_top - 0.2}]]
set repd_band [list [expr {$tail_top - 4.2}] [expr {$tail_top - 2.4}]]
lassign [bbox_of $tail] tail_x1 tail_x2
set rail_y1 [expr {$tail_top + 0.135 + 0.7}]
set rail_y2 [expr {$rail_y1 + 1.0}]

# gate tracks below the tail
set gate_bar [dict get [lindex $tail 1] b1]
set gate_tracks [dict create rep [expr {$gate_bar - 0.8}] lp [expr {$gate_bar - 0.8 - $track_pitch}] ln [expr {$gate_bar - 0.8 - 2 * $track_pitch}]]

# pair row, gate bars up
set pair_y [expr {[dict get $gate_tracks ln] - 1.6 - [dict get $pair_m by1] + ([dict get $pair_m dy1] + [dict get $pair_m dy2]) / 2.0}]
set pair_devices {}
foreach kind $pair_order {
    if {$kind eq "dummy"} {
        lappend pair_devices [list $pair_dummy_cell $pair_dummy_m]
    } else {
        lappend pair_devices [list $pair_cell $pair_m]
    }
}
set pair [row $pair_devices $pair_y 0.62 0]
set pair_s1 [dict get [lindex $pair 1] s1]
set pair_s2 [dict get [lindex $pair 1] s2]
set pair_bands [dict create \
    source [list [expr {$pair_s2 - 1.0}] [expr {$pair_s2 - 0.1}]] \
    tankn [list [expr {$pair_s2 - 2.4}] [expr {$pair_s2 - 1.5}]] \
    tankp [list [expr {$pair_s2 - 3.8}] [expr {$pair_s2 - 2.9}]]]
lassign [bbox_of $pair] pair_x1 pair_x2

# nwell of tail and pair with its vdd ring
set well_x1 [expr {min($tail_x1, -$tank_x - 2) - 1.2}]
set well_x2 [expr {-$well_x1}]
set ring_y1 [expr {$pair_s1 - 0.135 - 0.7 - 0.6}]
set ring_y2 $rail_y2
ring n $well_x1 $ring_y1 $well_x2 $ring_y2 0.6
rect nwell [expr {$well_x1 - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$well_x2 + 0.3}] [expr {$ring_y2 + 0.3}]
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

# pair wiring
set band_x2 [expr {max($pair_x2, $tank_x + 1.0)}]
foreach {name band} $pair_bands {
    rect metal3 [expr {-$band_x2}] [lindex $band 0] $band_x2 [lindex $band 1]
}
set source_mid [expr {([lindex [dict get $pair_bands source] 0] + [lindex [dict get $pair_bands source] 1]) / 2}]
set tail_source_mid [expr {([lindex $source_band 0] + [lindex $source_band 1]) / 2}]
foreach kind $pair_order unit $pair {
    switch $kind {
        dummy {
            solid $unit [expr {$ring_y1 + 0.3}]
            rect metal2 [expr {[dict get $unit left] - 0.1}] $ring_y1 [expr {[dict get $unit right] + 0.1}] [expr {$ring_y1 + 0.6}]
        }
        a {
            strap $unit 0 {*}[dict get $pair_bands tankp]
            strap $unit 1 {*}[dict get $pair_bands source]
        }
        b {
            strap $unit 0 {*}[dict get $pair_bands tankn]
            strap $unit 1 {*}[dict get $pair_bands source]
        }
    }
    if {$kind ne "dummy"} {
        # cross-coupled gate: bar up to a metal3 pad, down on metal4 to the other side's band
        set other [expr {$kind eq "a" ? "tankn" : "tankp"}]
        set band [dict get $pair_bands $other]
        set x [dict get $unit gate]
        set pad [expr {[dict get $unit b2] + 0.4}]
        gate_to $unit $pad
        lane $x $pad [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
    }
}
rect metal2 $well_x1 $ring_y1 $well_x2 [expr {$ring_y1 + 0.6}]
rect via1 [expr {$well_x1 + 0.15}] [expr {$ring_y1 + 0.15}] [expr {$well_x2 - 0.15}] [expr {$ring_y1 + 0.45}]

# source lanes from the tail band to the pair band, at the a-b joints
set joints {}
for {set i 1} {$i < [llength $pair]} {incr i} {
    set k1 [lindex $pair_order [expr {$i - 1}]]
    set k2 [lindex $pair_order $i]
    if {$k1 ne "dummy" && $k2 ne "dummy"} {
        lappend joints [expr {([dict get [lindex $pair [expr {$i - 1}]] right] + [dict get [lindex $pair $i] left]) / 2}]
    }
}
foreach x $joints {
    lane $x $tail_source_mid $source_mid
}

# tank nets up to topmetal1
# The ports sit on the trunks, where the coil lands, so the capacitor branches see topmetal1 alone.
# The stack is wide because the pair current returns through it.
set tank_top -1e9
foreach {name sign} {tankp -1 tankn 1} {
    set band [dict get $pair_bands $name]
    set x [expr {$sign * $tank_x}]
    set y [expr {([lindex $band 0] + [lindex $band 1]) / 2}]
    stack [expr {$x - 1.3}] [expr {[lindex $band 0] + 0.05}] [expr {$x + 1.3}] [expr {[lindex $band 1] - 0.05}] 3 4
    stack [expr {$x - 1.3}] [expr {$y - 1.3}] [expr {$x + 1.3}] [expr {$y + 1.3}] 4 6
    set tank_top [expr {max($tank_top, $y + 1.65)}]
    set tank_pin($name) [list $x [expr {$y - 3.0}]]
}

# varactor row in its own vtune well, gate bars down
set var_ring_y2 [expr {$ring_y1 - 2.6}]
set var_y [expr {$var_ring_y2 - 0.6 - 0.8 - $var_w / 2.0}]
set varactors [row [list [list $var_cell $var_m] [list $var_cell $var_m]] $var_y 2.0 1]
lassign [bbox_of $varactors] var_x1 var_x2
set var_ring_y1 [expr {[dict get [lindex $varactors 0] b1] - 0.5 - 0.6}]
set var_ring_x2 [expr {$var_x2 + 1.0}]
ring n [expr {-$var_ring_x2}] $var_ring_y1 $var_ring_x2 $var_ring_y2 0.6
rect nwell [expr {-$var_ring_x2 - 0.3}] [expr {$var_ring_y1 - 0.3}] [expr {$var_ring_x2 + 0.3}] [expr {$var_ring_y2 + 0.3}]
rect metal2 [expr {-$var_ring_x2}] [expr {$var_ring_y2 - 0.6}] $var_ring_x2 $var_ring_y2
rect via1 [expr {-$var_ring_x2 + 0.15}] [expr {$var_ring_y2 - 0.45}] [expr {$var_ring_x2 - 0.15}] [expr {$var_ring_y2 - 0.15}]
pin vtune metal2 [expr {-$var_ring_x2 + 1.0}] [expr {$var_ring_y2 - 0.3}]
set var_gate_y [expr {$var_ring_y1 - 1.0}]
foreach unit $varactors side {-1 1} name {vargp vargn} {
    set contacts [dict get $unit contacts]
    rect metal2 [expr {[lindex $contacts 0] - 0.1}] [expr {[dict get $unit s1] + 0.1}] [expr {[lindex $contacts end] + 0.1}] [expr {$var_ring_y2 - 0.3}]
    gate_to $unit $var_gate_y
}

# varactor gate tracks
set outer_x [expr {max($var_ring_x2, $well_x2) + 2.0}]
track "" $var_gate_y [expr {-$outer_x - 0.5}] -1.0
track "" $var_gate_y 1.0 [expr {$outer_x + 0.5}]

# coupling capacitors, bottom plates up to the varactor gate tracks
set couple_size [expr {$couple_side + 1.2}]
set couple_top [expr {$var_gate_y - 1.5}]
set couple_y [expr {$couple_top - $couple_size / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * $tank_x}]
    box values $x $couple_y $x $couple_y
    getcell $couple_cell child 0 0 parent $x $couple_y
    set tab [expr {$x + $side * ($couple_size / 2.0 - 2.0)}]
    rect metal5 [expr {$tab - 0.5}] [expr {$couple_top - 0.2}] [expr {$tab + 0.5}] [expr {$var_gate_y + 0.3}]
    via $tab $var_gate_y 3 5
}

# bank row: bit 0, bit 1, bit 2 and the fixed capacitor outward from the axis
set bank_size [expr {$bank_side + 1.2}]
set fixed_size [expr {$fixed_side + 1.2}]
set bank_y [expr {$couple_y - $couple_size / 2.0 - 1.0 - $bank_size / 2.0}]
set bank_bottom [expr {$bank_y - $bank_size / 2.0}]
set inner [expr {$tank_x - $couple_size / 2.0}]
set groups {}
foreach side {-1 1} {
    set edge $inner
    foreach count $bank_units bit {0 1 2} {
        set width [expr {$count * $bank_size}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$side * ($edge + ($i + 0.5) * $bank_size)}]
            box values $x $bank_y $x $bank_y
            getcell $bank_cell child 0 0 parent $x $bank_y
        }
        lappend groups [list $side $bit [expr {$side * ($edge + $width / 2.0)}]]
        set edge [expr {$edge + $width + 1.0}]
    }
    set fixed_x($side) [expr {$side * ($edge + $fixed_size / 2.0)}]
    box values $fixed_x($side) $bank_y $fixed_x($side) $bank_y
    getcell $fixed_cell child 0 0 parent $fixed_x($side) $bank_y
    set bank_edge [expr {$edge + $fixed_size}]
    set strap_x1 [expr {$side * ($inner + 0.6)}]
    set strap_x2 [expr {$side * ($bank_edge - 0.6)}]
    set strap_half [expr {$bank_side / 2.0 - 0.2}]
    rect metal6 [expr {min($strap_x1, $strap_x2)}] [expr {$bank_y - $strap_half}] [expr {max($strap_x1, $strap_x2)}] [expr {$bank_y + $strap_half}]
}

# tank trunks on topmetal1
foreach side {-1 1} {
    set x [expr {$side * $tank_x}]
    rect metal6 [expr {$x - $tank_width / 2}] [expr {$bank_y - $strap_half}] [expr {$x + $tank_width / 2}] $tank_top
}

pin tankp metal6 {*}$tank_pin(tankp)
pin tankn metal6 {*}$tank_pin(tankn)

# band tracks between the bank row and the switches
set band_track [dict create 2 [expr {$bank_bottom - 1.5}] 1 [expr {$bank_bottom - 1.5 - $track_pitch}] 0 [expr {$bank_bottom - 1.5 - 2 * $track_pitch}]]
set wide_x [expr {max($outer_x, $bank_edge) + 1.5}]
foreach bit {0 1 2} {
    track band$bit [dict get $band_track $bit] [expr {-$wide_x}] $wide_x
}

# switches under their bank groups, gate bars up
set switch_top [expr {[dict get $band_track 0] - 1.0}]
set switch_y [expr {$switch_top - 0.2 - ([dict get [lindex $switch_cells 0 1] by2] - [dict get [lindex $switch_cells 0 1] dy2]) - $switch_w / 2.0}]
set vss_y2 [expr {$switch_y - $switch_w / 2.0 - 0.7}]
set vss_y1 [expr {$vss_y2 - 1.0}]
tap p [expr {-$wide_x}] $vss_y1 $wide_x $vss_y2
rect metal2 [expr {-$wide_x}] $vss_y1 $wide_x $vss_y2
rect via1 [expr {-$wide_x + 0.15}] [expr {$vss_y1 + 0.15}] [expr {$wide_x - 0.15}] [expr {$vss_y2 - 0.15}]
pin vss metal2 [expr {-$wide_x + 1.0}] [expr {($vss_y1 + $vss_y2) / 2}]

# channel below the vss rail
set channel [expr {$vss_y1 - 1.2}]
set low_track [dict create]
foreach name {varbias hold0 hold1 hold2 bot0 bot1 bot2 vgate} {
    dict set low_track $name $channel
    set channel [expr {$channel - $track_pitch}]
}
foreach name {varbias hold0 hold1 hold2} {
    track [expr {$name eq "varbias" ? "varbias" : ""}] [dict get $low_track $name] [expr {-$wide_x}] $wide_x
}
set res_reach [expr {7.0 + 2 * max($res_end(gate), $res_end(plate)) + 0.5}]
foreach name {bot0 bot1 bot2 vgate} {
    track "" [dict get $low_track $name] [expr {-$res_reach}] -0.6
    track "" [dict get $low_track $name] 0.6 $res_reach
}

foreach group $groups {
    lassign $group side bit x
    set cell [lindex $switch_cells $bit]
    set unit [lindex [row [list $cell] $switch_y 0 0 $x] 0]
    set band [list [expr {[dict get $unit s2] - 0.7}] [dict get $unit s2]]
    rect metal3 [dict get $unit left] [lindex $band 0] [dict get $unit right] [lindex $band 1]
    strap $unit 0 {*}$band
    extend $unit 1 $vss_y2
    gate_to $unit [dict get $band_track $bit]
    # bottom plate down on metal4 through the switch drain band to its channel track
    set lane_x [expr {[dict get $unit x] + 0.6}]
    set tab_y [expr {$bank_bottom + 0.3}]
    stack [expr {$lane_x - 0.15}] [expr {$tab_y - 0.15}] [expr {$lane_x + 0.15}] [expr {$tab_y + 0.15}] 4 5
    lane $lane_x [expr {[lindex $band 0] + 0.35}] [dict get $low_track bot$bit]
    rect metal4 [expr {$lane_x - 0.2}] [expr {[lindex $band 0] + 0.35}] [expr {$lane_x + 0.2}] [expr {$tab_y + 0.2}]
}

# fixed capacitors to vss, varactor gates down the outer edges
foreach side {-1 1} {
    set x [expr {$fixed_x($side) + $side * 1.5}]
    set tab_y [expr {$bank_bottom + 0.3}]
    stack [expr {$x - 0.15}] [expr {$tab_y - 0.15}] [expr {$x + 0.15}] [expr {$tab_y + 0.15}] 4 5
    rect metal4 [expr {$x - 0.2}] [expr {$vss_y1 + 0.3}] [expr {$x + 0.2}] $tab_y
    via $x [expr {($vss_y1 + $vss_y2) / 2}] 2 4
    lane [expr {$side * $outer_x}] $var_gate_y [dict get $low_track vgate]
}

# resistor rows, inner ends on varbias and the holds
set res_y [expr {[dict get $low_track vgate] - 1.5}]
foreach name {gate plate plate plate} inner_net {varbias hold0 hold1 hold2} outer_net {vgate bot0 bot1 bot2} i {0 1 2 3} {
    set end $res_end($name)
    foreach side {-1 1} {
        set inner_x [expr {$side * (4.0 + $i)}]
        set outer_x_res [expr {$side * (4.0 + $i + 2 * $end)}]
        set x [expr {($inner_x + $outer_x_res) / 2.0}]
        box values $x $res_y $x $res_y
        getcell $res_cell($name) 90 child 0 0 parent $x $res_y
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
    lane [dict get $lanes band$bit] [dict get $band_track $bit] [dict get $inverter_track band$bit]
    lane [dict get $lanes hold$bit] [dict get $low_track hold$bit] [dict get $inverter_track hold$bit]
}
set vss_mid [expr {($vss_y1 + $vss_y2) / 2}]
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

# settle has no device in the core yet, so its port is a labelled stub
rect metal3 -12.0 [dict get $inverter_track band1] -10.0 [expr {[dict get $inverter_track band1] + 0.5}]
pin settle metal3 -11.0 [expr {[dict get $inverter_track band1] + 0.25}]

gds write $out/vco_core.gds
quit -noprompt
