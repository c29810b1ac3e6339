package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl isf.tcl]

set pi [expr {acos(-1)}]

proc samples {count script {offset 0.0}} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$offset + 2 * acos(-1) * $index / $count}]
        lappend values [apply [list x $script] $x]
    }
    return $values
}

test resample-exact {a sine at 16 phases is rebuilt exactly at 64 shifted phases} -body {
    set coarse [samples 16 {expr {sin($x + 0.4) + 0.3 * cos(3 * $x)}}]
    set fine [isf::resample $coarse 64 0.05]
    set expected [samples 64 {expr {sin($x + 0.4) + 0.3 * cos(3 * $x)}} 0.05]
    set worst 0.0
    foreach a $fine b $expected {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    expr {$worst < 1e-9}
} -result 1

test resample-too-few {three points are too few} -body {
    isf::resample {1 2 3} 64
} -returnCodes error -match glob -result {*too few*}

test tank-lc {an ideal LC tank with its resistor's noise gives kT / (R q^2 dw^2)} -body {
    set kT [expr {1.380649e-23 * 300.15}]
    set resistance 600.0
    set charge [expr {0.61e-12 * 0.9}]
    set sensitivity [samples 64 [list expr "sin(\$x) / $charge"]]
    set noise [lrepeat 64 [expr {4 * $kT / $resistance}]]
    set estimate [isf::tank_term $sensitivity $noise 1e6]
    set expected [expr {10 * log10($kT / ($resistance * $charge * $charge * pow(2 * $pi * 1e6, 2)))}]
    expr {abs($estimate - $expected) < 0.01}
} -result 1

test tank-double-noise {twice the noise is 3 dB more} -body {
    set sensitivity [samples 64 {expr {sin($x) * 1e12}}]
    set one [isf::tank_term $sensitivity [lrepeat 64 1e-23] 1e6]
    set two [isf::tank_term $sensitivity [lrepeat 64 2e-23] 1e6]
    format %.3f [expr {$two - $one}]
} -result 3.010

test tank-offset {ten times the offset is 20 dB less} -body {
    set sensitivity [samples 64 {expr {sin($x) * 1e12}}]
    set near [isf::tank_term $sensitivity [lrepeat 64 1e-23] 1e5]
    set far [isf::tank_term $sensitivity [lrepeat 64 1e-23] 1e6]
    format %.3f [expr {$near - $far}]
} -result 20.000

# noise that flows only in a window of 0.34 rad around phase centre, as in a hard-switched pair
proc window {x centre} {
    set distance [expr {atan2(sin($x - $centre), cos($x - $centre))}]
    expr {1e-22 * exp(-0.5 * pow($distance / 0.145, 2)) + 1e-25}
}

test tank-grid-shift {a half-step shift of the 64-phase grid moves a narrow window's estimate by under 0.3 dB} -body {
    set coarse [samples 16 {expr {sin($x + 0.3) * 1e12}}]
    set step [expr {2 * $pi / 64}]
    set results {}
    foreach offset [list 0.0 [expr {$step / 2}]] {
        set sensitivity [isf::resample $coarse 64 $offset]
        set noise [samples 64 {window $x 1.7} $offset]
        lappend results [isf::tank_term $sensitivity $noise 1e6]
    }
    expr {abs([lindex $results 0] - [lindex $results 1]) < 0.3}
} -result 1

test tank-coarse-grid {the same window moves ten times as much on a 16-phase grid as on the 64-phase one} -body {
    set coarse [samples 16 {expr {sin($x + 0.3) * 1e12}}]
    set moves {}
    foreach count {16 64} {
        set results {}
        foreach offset [list 0.0 [expr {$pi / $count}]] {
            set sensitivity [isf::resample $coarse $count $offset]
            set noise [samples $count {window $x 1.7} $offset]
            lappend results [isf::tank_term $sensitivity $noise 1e6]
        }
        lappend moves [expr {abs([lindex $results 0] - [lindex $results 1])}]
    }
    expr {[lindex $moves 0] > 10 * [lindex $moves 1] && [lindex $moves 0] > 0.1}
} -result 1

test tank-unequal {sensitivity and noise of different lengths fail} -body {
    isf::tank_term {1 2 3} {1 2} 1e6
} -returnCodes error -match glob -result {*3 sensitivities for 2 noise points*}

test tank-negative {a negative noise density fails} -body {
    isf::tank_term {1 2} {1e-23 -1e-23} 1e6
} -returnCodes error -match glob -result {*negative noise density*}

test fm-push-known {pushing of 1 GHz/A on 1e-18 A2/Hz at 1 MHz} -body {
    # (1e9)^2 1e-18 / (2 1e12) = 5e-13, -123.01 dB
    format %.2f [isf::fm_term 1e9 1e-18 1e6]
} -result -123.01

test fm-gate-known {237 MHz/V on 21.8 nV/rtHz of gate common mode at 1 MHz} -body {
    # (21.8e-9 237e6)^2 / (2 1e12) = 1.335e-11, -108.75 dB
    format %.2f [isf::fm_term 237e6 [expr {21.8e-9 ** 2}] 1e6]
} -result -108.75

test fm-offset {a tenth of the offset is 20 dB more} -body {
    format %.2f [expr {[isf::fm_term 237e6 1e-16 1e5] - [isf::fm_term 237e6 1e-16 1e6]}]
} -result 20.00

test fm-zero {no noise fails} -body {
    isf::fm_term 1e9 0 1e6
} -returnCodes error -match glob -result {*must be positive*}

test fm-garbled {a sensitivity that is no number fails} -body {
    isf::fm_term nan 1e-18 1e6
} -returnCodes error -match glob -result {*not a number*}

test worst-known {the point whose terms add up to the most is picked, with its total} -body {
    lassign [isf::worst {0.15 {-120 -120} 0.6 {-118 -130}}] point total
    list $point [format %.2f $total]
} -result {0.15 -116.99}

test worst-both-orders {the worst point is the same in either order} -body {
    set one [isf::worst {0.35 {-119 -125} 1.05 {-115 -125}}]
    set two [isf::worst {1.05 {-115 -125} 0.35 {-119 -125}}]
    list [lindex $one 0] [lindex $two 0]
} -result {1.05 1.05}

test worst-empty {no tuning points fail} -body {
    isf::worst {}
} -returnCodes error -match glob -result {*no tuning points*}

test worst-garbled {a term that is no number fails} -body {
    isf::worst {0.6 {-120 abc}}
} -returnCodes error -match glob -result {*not a number*}

test sum-equal {two equal terms add 3 dB} -body {
    format %.2f [isf::sum_db -120 -120]
} -result -116.99

# rising crossings every period, with the injected run moved by each shift after its window starts
proc crossings {period windows shifts {count 200}} {
    set reference {}
    set injected {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $period}]
        set moved 0.0
        foreach start $windows shift $shifts {
            if {$time > $start} {
                set moved [expr {$moved + $shift}]
            }
        }
        lappend reference $time
        lappend injected [expr {$time - $moved / (2 * acos(-1)) * $period}]
    }
    return [list $reference $injected]
}

test shifts-known {each injection's phase shift is read against the run without injections} -body {
    set period 0.41e-9
    set windows [list 1.0e-9 11.0e-9 21.0e-9 31.0e-9]
    set expected {0.010 -0.004 0.0 0.007}
    lassign [crossings $period $windows $expected] reference injected
    lmap value [isf::shifts $reference $injected $windows $period] {format %.4f $value}
} -result {0.0100 -0.0040 0.0000 0.0070}

test shifts-sign {a run that lags reads a negative shift} -body {
    set period 0.41e-9
    set windows [list 1.0e-9 11.0e-9]
    lassign [crossings $period $windows {-0.02 0.0}] reference injected
    format %.3f [lindex [isf::shifts $reference $injected $windows $period] 0]
} -result -0.020

test shifts-missing {a run with no crossings near the window ends fails} -body {
    isf::shifts {1e-9 2e-9 3e-9} {1e-9 2e-9 3e-9} {10e-9 20e-9} 0.41e-9
} -returnCodes error -match glob -result {*too few*}

set cases [file join [file dirname [file normalize [info script]]] cases]

test flicker-known {a sensitivity with a mean of 2e11 rad/C on a root excess of 1e-11 A/rtHz gives (2e11 1e-11)^2 / (2 (2 pi f)^2)} -body {
    set sensitivity [samples 64 {expr {3e12 * sin($x) + 2e11}}]
    set roots [lrepeat 64 1e-11]
    set expected [expr {10 * log10(4.0 / (2 * pow(2 * $pi * 1e6, 2)))}]
    format %.3f [expr {[isf::flicker_term $sensitivity [list $roots] 1e6] - $expected}]
} -result 0.000

test flicker-halves {an odd sensitivity cancels the lumped noise of both halves, while each half counted on its own adds} -body {
    set sensitivity [samples 64 {expr {1e12 * sin($x)}}]
    set positive [samples 64 {expr {1e-11 * max(0.0, sin($x))}}]
    set negative [samples 64 {expr {1e-11 * max(0.0, -sin($x))}}]
    set lumped [lmap p $positive n $negative {expr {sqrt($p * $p + $n * $n)}}]
    set one [isf::flicker_term $sensitivity [list $positive] 1e6]
    set both [isf::flicker_term $sensitivity [list $positive $negative] 1e6]
    list [format %.2f [expr {$both - $one}]] [expr {[isf::flicker_term $sensitivity [list $lumped] 1e6] < $one - 100}]
} -result {3.01 1}

test flicker-split-sign {a tail source signed by the conducting half gives mean(|sin|) = 2/pi; unsigned it cancels} -body {
    set sensitivity [samples 64 {expr {1e12 * sin($x)}}]
    set signed [samples 64 {expr {1e-11 * ($x < acos(-1) ? 1 : -1)}}]
    set expected [expr {10 * log10(pow(1e12 * 1e-11 * 2 / $pi, 2) / (2 * pow(2 * $pi * 1e5, 2)))}]
    set estimate [isf::flicker_term $sensitivity [list $signed] 1e5]
    list [expr {abs($estimate - $expected) < 0.05}] [expr {[isf::flicker_term $sensitivity [list [lrepeat 64 1e-11]] 1e5] < $estimate - 100}]
} -result {1 1}

test flicker-unequal {a source with other phases than the sensitivity fails} -body {
    isf::flicker_term {1 2 3} {{1 2}} 1e6
} -returnCodes error -match glob -result {*3 sensitivities for a source of 2 points*}

test flicker-none {no sources fail} -body {
    isf::flicker_term {1 2 3} {} 1e6
} -returnCodes error -match glob -result {*no noise sources*}

test flicker-garbled {a root that is no number fails} -body {
    isf::flicker_term {1 2} {{1e-11 abc}} 1e6
} -returnCodes error -match glob -result {*not a number*}

test excess-known {the root of the excess carries the sign; none below the white part} -body {
    list [format %.3g [isf::root_excess 5e-22 1e-22 -1]] [isf::root_excess 1e-22 5e-22 1]
} -result {-2e-11 0.0}

test floor-known {a device of white floor 1e-22 A2/Hz and flicker 3e-22 at 1 MHz, falling as 1/f, has a floor of 1e-22 from its densities at 1 and 10 MHz and an excess of 3e-22} -body {
    set floor [isf::white_floor [expr {1e-22 + 3e-22}] [expr {1e-22 + 3e-23}] 1e6 1e7]
    list [format %.4g $floor] [format %.4g [isf::root_excess [expr {1e-22 + 3e-22}] $floor 1]] \
        [format %.4g [isf::root_excess [expr {1e-22 + 3e-21}] $floor -1]]
} -result {1e-22 1.732e-11 -5.477e-11}

test floor-series {a series branch, flat to 10 MHz, keeps its density as its floor} -body {
    format %.4g [isf::white_floor 5e-21 5e-21 1e6 1e7]
} -result 5e-21

test excess-clipped {a resistor coupled through a capacitor, quieter at the offset than near DC, gives no excess and is counted} -body {
    set count 0
    set root [isf::root_excess 1e-26 1e-24 1 count]
    isf::root_excess 2e-24 1e-24 1 count
    list $root $count
} -result {0.0 1}

test floor-missing {a missing density fails} -body {
    isf::white_floor {} 1e-22 1e6 1e7
} -returnCodes error -match glob -result {*not a noise density*}

test floor-garbled {a density that is no number fails} -body {
    isf::white_floor 1e-22 1e-2x 1e6 1e7
} -returnCodes error -match glob -result {*not a noise density*}

test floor-order {frequencies that do not rise fail} -body {
    isf::white_floor 1e-22 1e-22 1e7 1e6
} -returnCodes error -match glob -result {*must rise*}

test excess-floor-missing {a missing floor fails} -body {
    isf::root_excess 1e-22 {} 1
} -returnCodes error -match glob -result {*not a noise density*}

# an oscillator whose only noise is its coil's series resistance, seen as a current at the held tank
# nodes, 4kT Rs / (Rs^2 + (2 pi f L)^2), with a sensitivity whose phase mean is 3.5% of its rms
proc coil_density {frequency} {
    set kT [expr {1.380649e-23 * 300.15}]
    set inductance 5.2e-9
    set series [expr {2 * acos(-1) * 2.44e9 * $inductance / 12}]
    expr {4 * $kT * $series / ($series ** 2 + (2 * acos(-1) * $frequency * $inductance) ** 2)}
}

test flicker-white-only {a white-only symmetric oscillator shows no flicker term against its floor near DC, where the carrier's density would read one 7.5 dB under its white term} -body {
    set kT [expr {1.380649e-23 * 300.15}]
    set charge [expr {0.61e-12 * 0.9}]
    set sensitivity [samples 64 [list expr "(sin(\$x) + 0.035 / sqrt(2)) / $charge"]]
    set white [isf::tank_term $sensitivity [lrepeat 64 [coil_density 2.44e9]] 1e6]
    set floor [isf::white_floor [coil_density 1e6] [coil_density 1e7] 1e6 1e7]
    set roots [lrepeat 64 [isf::root_excess [coil_density 1e6] $floor 1]]
    set flicker [isf::flicker_term $sensitivity [list $roots] 1e6]
    set parallel [expr {4 * $kT / [coil_density 2.44e9]}]
    set closed [expr {10 * log10($kT / ($parallel * $charge * $charge * pow(2 * $pi * 1e6, 2)))}]
    set carrierRoots [lrepeat 64 [isf::root_excess [coil_density 1e6] [coil_density 2.44e9] 1]]
    set carrierFlicker [isf::flicker_term $sensitivity [list $carrierRoots] 1e6]
    list [expr {$flicker < $white - 30}] [expr {abs([isf::sum_db $white $flicker] - $closed) < 0.05}] \
        [format %.1f [expr {$carrierFlicker - $white}]]
} -result {1 1 -7.5}

test excess-negative {a negative density fails} -body {
    isf::root_excess -1e-22 1e-22 1
} -returnCodes error -match glob -result {*not a noise density*}

test excess-sign {a sign other than 1 or -1 fails} -body {
    isf::root_excess 1e-22 1e-23 0
} -returnCodes error -match glob -result {*the sign is 1 or -1*}

test devices-known {each device's total is read at both offsets and its parts are left out} -body {
    set devices [isf::read_devices [file join $cases devices_offset.txt]]
    list [lsort [dict keys $devices]] [dict get $devices onoise_n.xvco.xcore.x8.nsg13_lv_pmos]
} -result {{onoise_n.xvco.xbias.xr2.nr1 onoise_n.xvco.xcore.x5.nsg13_lv_pmos onoise_n.xvco.xcore.x8.nsg13_lv_pmos onoise_rband0} {4.0000000000e-11 2.0000000000e-11}}

test devices-white {one value a device at the carrier, adding up to the total} -body {
    set devices [isf::read_devices [file join $cases devices_white.txt]]
    set sum 0.0
    dict for {name value} $devices {
        set sum [expr {$sum + $value ** 2}]
    }
    format %.4e [expr {sqrt($sum)}]
} -result 1.5811e-11

test devices-baseband {the offsets and the floor near DC are read for each device, with the plot's frequencies checked} -body {
    set devices [isf::read_devices [file join $cases devices_baseband.txt] {1e5 1e6 1e7}]
    list [lsort [dict keys $devices]] [dict get $devices onoise_n.xvco.xcore.xrwire3.nr1]
} -result {{onoise_n.xvco.xcore.x5.nsg13_lv_pmos onoise_n.xvco.xcore.xrwire3.nr1} {1.0000000000e-14 1.0000000000e-13 1.0000000000e-12}}

test devices-baseband-short {a device without its floor near DC fails} -body {
    isf::read_devices [file join $cases devices_baseband_short.txt] {1e5 1e6 1e7}
} -returnCodes error -match glob -result {*2 values for 3 frequencies*}

test devices-baseband-missing {a plot without the floor's frequency fails} -body {
    isf::read_devices [file join $cases devices_offset.txt] {1e5 1e6 1e7}
} -returnCodes error -match glob -result {*2 frequencies in*not 3*}

test devices-wrong-frequency {a plot at other frequencies fails} -body {
    isf::read_devices [file join $cases devices_baseband.txt] {1e5 1e6 2e7}
} -returnCodes error -match glob -result {*frequency 1.0000000000e+07*not 2e7*}

test devices-garbled {a value that is no number fails} -body {
    isf::read_devices [file join $cases devices_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test devices-truncated {a line cut short fails} -body {
    isf::read_devices [file join $cases devices_truncated.txt]
} -returnCodes error -match glob -result {*unparsed line*}

test devices-missing {a missing listing fails} -body {
    isf::read_devices [file join $cases no_such_listing.txt]
} -returnCodes error -match glob -result {*no device listing*}

test split-known {the tail, the source capacitor and the sense resistor are on source and off the tank; the pair and other cells are not} -body {
    lsort [isf::split_devices [file join $cases split_netlist.spice] {vco_core xvco.xcore vco_bias xvco.xbias}]
} -result {xvco.xbias.xr2 xvco.xcore.x160 xvco.xcore.x45 xvco.xcore.x8}

test split-none {a netlist with nothing on source fails} -body {
    isf::split_devices [file join $cases split_netlist_empty.spice] {vco_core xvco.xcore}
} -returnCodes error -match glob -result {*no instance on source*}

test split-missing {a missing netlist fails} -body {
    isf::split_devices [file join $cases no_such_netlist.spice] {vco_core xvco.xcore}
} -returnCodes error -match glob -result {*no netlist*}

test tunes-known {every Vtune within 1 dB of the worst tank term, worst first} -body {
    isf::pick_tunes {0.15 -112.0 0.35 -112.5 0.6 -113.8 0.8 -114.0 1.05 -113.2}
} -result {0.15 0.35}

test tunes-both-orders {the same pick in either order, with unequal terms} -body {
    set one [isf::pick_tunes {0.6 -113.1 1.05 -112.4 0.15 -113.9}]
    set two [isf::pick_tunes {0.15 -113.9 1.05 -112.4 0.6 -113.1}]
    list $one $two
} -result {{1.05 0.6} {1.05 0.6}}

test tunes-least {the next worst joins when the worst stands alone} -body {
    isf::pick_tunes {0.35 -115.0 0.6 -110.0 0.15 -116.0}
} -result {0.6 0.35}

test tunes-garbled {a term that is no number fails} -body {
    isf::pick_tunes {0.6 -113 0.35 x}
} -returnCodes error -match glob -result {*not a number*}

test tunes-too-few {fewer points than asked for fail} -body {
    isf::pick_tunes {0.6 -113}
} -returnCodes error -match glob -result {*fewer than 2*}
