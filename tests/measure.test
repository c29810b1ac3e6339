package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

# a sine sampled on an uneven grid, as a transient writes it
proc sine {frequency amplitude duration {phase 0.0} {offset 0.0}} {
    set times {}
    set values {}
    set time 0.0
    set step 0
    while {$time <= $duration} {
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * $frequency * $time + $phase)}]
        set time [expr {$time + (3.0 + ($step % 3)) * 1e-12}]
        incr step
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

test read-good {a wrdata file gives its names and columns} -body {
    lassign [measure::read_columns [file join $cases wrdata_good.txt]] names columns
    list $names [lindex $columns 1 2]
} -result {{time vout} 0.2}

test read-missing {a missing file fails} -body {
    measure::read_columns [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no data file*}

test read-garbled {a value that is no number fails} -body {
    measure::read_columns [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*'nan' is not a number*}

test read-short-row {a row with a field missing fails} -body {
    measure::read_columns [file join $cases wrdata_short_row.txt]
} -returnCodes error -match glob -result {*has 1 fields, not 2*}

test read-empty {an empty file fails} -body {
    measure::read_columns [file join $cases wrdata_empty.txt]
} -returnCodes error -match glob -result {*holds no data*}

test crossings-edges {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {-1 1 -1 1 -1}
    list [measure::crossings $times $values 0 rise] [measure::crossings $times $values 0 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test crossings-level {a crossing is interpolated at its level} -body {
    measure::crossings {0 1} {0 4} 1 rise
} -result 0.25

test frequency-known {a 2.44 GHz sine reads 2.44 GHz} -body {
    lassign [sine 2.44e9 0.3 20e-9 0.7] times values
    near [measure::frequency $times $values] 2.44e9 1e-4
} -result 1

test frequency-window {only the window after start counts} -body {
    lassign [sine 1e9 0.3 10e-9] times values
    lassign [sine 2e9 0.3 10e-9] later laterValues
    set times [concat $times [lmap time [lrange $later 1 end] {expr {$time + 10e-9}}]]
    set values [concat $values [lrange $laterValues 1 end]]
    near [measure::frequency $times $values 10.1e-9] 2e9 1e-3
} -result 1

test frequency-too-short {a run with under three crossings fails} -body {
    lassign [sine 1e9 0.3 1.2e-9] times values
    measure::frequency $times $values
} -returnCodes error -match glob -result {*too few for a frequency*}

test amplitude-known {a 0.3 V sine has 0.6 V peak to peak} -body {
    lassign [sine 2.4e9 0.3 10e-9 0.2] times values
    near [measure::amplitude $times $values] 0.6 0.01
} -result 1

test amplitude-offset {an offset does not move the peak-to-peak value} -body {
    lassign [sine 2.4e9 0.2 10e-9 0.0 0.05] times values
    set times [measure::window $times $values 0]
    near [measure::amplitude {*}$times] 0.4 0.01
} -result 1

# an envelope that rises as 1 - exp(-t/tau) from start
proc growing {start tau duration} {
    set times {}
    set values {}
    for {set step 0} {$step * 4e-12 <= $duration} {incr step} {
        set time [expr {$step * 4e-12}]
        set envelope [expr {$time < $start ? 0.01 : 0.01 + 0.49 * (1 - exp(-($time - $start) / $tau))}]
        lappend times $time
        lappend values [expr {$envelope * sin(2 * acos(-1) * 2.4e9 * $time)}]
    }
    return [list $times $values]
}

test settle-known {t90 of a first-order envelope is tau ln 10 after its start} -body {
    lassign [growing 100e-9 40e-9 600e-9] times values
    set time [measure::settle_time $times $values 20e-9]
    # 80 ns to the envelope's start, then 92 ns, within a cycle
    expr {abs($time - (80e-9 + 40e-9 * log(10))) < 1e-9}
} -result 1

test settle-unsettled {an amplitude still growing at the end fails} -body {
    lassign [growing 100e-9 200e-9 300e-9] times values
    measure::settle_time $times $values 20e-9
} -returnCodes error -match glob -result {*not settled*}

test coverage-known {the best code and its margin} -body {
    set bands [dict create 3 {2380e6 2520e6} 4 {2350e6 2490e6}]
    lassign [measure::coverage $bands 2400e6 2483.5e6] margin code
    list [expr {round($margin / 1e6)}] $code
} -result {20 3}

test coverage-order {the best code does not depend on the order of the bands} -body {
    set bands [dict create 4 {2350e6 2490e6} 3 {2380e6 2520e6}]
    lassign [measure::coverage $bands 2400e6 2483.5e6] margin code
    list [expr {round($margin / 1e6)}] $code
} -result {20 3}

test coverage-short {a band that misses the channels gives a negative margin} -body {
    lassign [measure::coverage [dict create 0 {2420e6 2600e6}] 2400e6 2483.5e6] margin
    expr {round($margin / 1e6)}
} -result -20

test coverage-reversed {a band whose edges are swapped fails} -body {
    measure::coverage [dict create 0 {2600e6 2420e6}] 2400e6 2483.5e6
} -returnCodes error -match glob -result {*not upward*}

test overlap-known {least overlap as a share of the wider band} -body {
    set bands [dict create 0 {2500e6 2650e6} 1 {2450e6 2560e6} 2 {2400e6 2500e6}]
    lassign [measure::overlap $bands] share pair
    list [format %.3f $share] $pair
} -result {0.400 {0 1}}

test overlap-order {the least overlap does not depend on the order of the bands} -body {
    set bands [dict create 2 {2400e6 2500e6} 0 {2500e6 2650e6} 1 {2450e6 2560e6}]
    lassign [measure::overlap $bands] share pair
    list [format %.3f $share] $pair
} -result {0.400 {0 1}}

test overlap-other-pair {the other pair is picked when it overlaps less} -body {
    set bands [dict create 0 {2500e6 2650e6} 1 {2430e6 2580e6} 2 {2400e6 2450e6}]
    lassign [measure::overlap $bands] share pair
    list [format %.3f $share] $pair
} -result {0.133 {1 2}}

test overlap-gap {bands with a gap overlap by a negative share} -body {
    lassign [measure::overlap [dict create 0 {2500e6 2600e6} 1 {2400e6 2480e6}]] share
    format %.2f $share
} -result -0.20

test overlap-missing-code {a missing code fails} -body {
    measure::overlap [dict create 0 {2500e6 2600e6} 2 {2400e6 2480e6}]
} -returnCodes error -match glob -result {*code 1 is missing*}

# admittance of a parallel tank: conductance g, capacitance c, inductance l
proc tank {g c l} {
    set frequencies {}
    set conductance {}
    set susceptance {}
    for {set f 1.6e9} {$f <= 3.6e9} {set f [expr {$f + 5e6}]} {
        set w [expr {2 * acos(-1) * $f}]
        lappend frequencies $f
        lappend conductance [expr {$g + 1e-13 * ($f - 2.4e9)}]
        lappend susceptance [expr {$w * $c - 1 / ($w * $l)}]
    }
    return [list $frequencies $conductance $susceptance]
}

test loopgain-known {loop gain and parallel resistance of a tank with a negative conductance} -body {
    lassign [tank [expr {1 / 600.0}] 0.61e-12 7e-9] frequencies passive
    lassign [tank [expr {1 / 600.0 - 5e-3}] 0.61e-12 7e-9] frequencies active susceptance
    lassign [measure::loop_gain $frequencies $active $susceptance $passive] gain resistance resonance
    list [format %.3f $gain] [format %.1f $resistance] [expr {round($resonance / 1e6)}]
} -result {2.994 598.7 2436}

test loopgain-no-resonance {a sweep without the resonance fails} -body {
    lassign [tank 1e-3 0.2e-12 7e-9] frequencies passive susceptance
    measure::loop_gain $frequencies $passive $susceptance $passive
} -returnCodes error -match glob -result {*0 resonances*}

test middlebrook-loaded {a loaded loop: voltage injection alone reads A + r, the pair reads A / (1 + r)} -body {
    # A = 10 through the core; the return side's impedance is r = 0.2 of the core side's
    set gain 10.0
    set load 0.2
    set loop [measure::middlebrook [list [list [expr {$gain + $load}] 0]] [list [list [expr {($gain + 1) / $load}] 0]]]
    format %.4f [lindex $loop 0 0]
} -result 8.3333

test middlebrook-unequal {sweeps of different lengths fail} -body {
    measure::middlebrook {{1 0} {2 0}} {{1 0}}
} -returnCodes error -match glob -result {*different sweeps*}

# a loop gain with poles at p1 and p2 (Hz) and a DC gain
proc twopole {gain p1 p2 sign} {
    set frequencies {}
    set loop {}
    for {set decade 0.0} {$decade <= 9.0} {set decade [expr {$decade + 0.025}]} {
        set f [expr {10 ** $decade}]
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        # gain / ((1 + ja)(1 + jb)) = gain / ((1 - ab) + j(a + b))
        set re [expr {1 - $a * $b}]
        set im [expr {$a + $b}]
        set scale [expr {$sign * $gain / ($re * $re + $im * $im)}]
        lappend frequencies $f
        lappend loop [list [expr {$scale * $re}] [expr {-$scale * $im}]]
    }
    return [list $frequencies $loop]
}

test margin-known {a two-pole loop with its second pole at the unity-gain frequency has about 52 degrees} -body {
    lassign [twopole 1000 1e3 1e6 1] frequencies loop
    lassign [measure::phase_margin $frequencies $loop] unity margin
    list [expr {round($unity / 1e3)}] [expr {round($margin)}]
} -result {786 52}

test margin-wide {a far second pole gives nearly 90 degrees} -body {
    lassign [twopole 1000 1e3 1e8 1] frequencies loop
    lassign [measure::phase_margin $frequencies $loop] unity margin
    list [expr {round($unity / 1e3)}] [expr {round($margin)}]
} -result {1000 89}

test margin-positive-feedback {a loop that starts at 180 degrees fails} -body {
    lassign [twopole 1000 1e3 1e6 -1] frequencies loop
    measure::phase_margin $frequencies $loop
} -returnCodes error -match glob -result {*not as negative feedback*}

test margin-no-crossing {a loop that never falls through 1 fails} -body {
    lassign [twopole 1e9 1e3 1e12 1] frequencies loop
    measure::phase_margin $frequencies $loop
} -returnCodes error -match glob -result {*never falls through 1*}


test moving-mean-sine {a running mean over one period of a sine is its offset} -body {
    lassign [sine 1e9 0.5 10e-9 0.3 0.2] times values
    lassign [measure::moving_mean $times $values 1e-9] kept means
    set worst 0.0
    foreach mean $means {
        set worst [expr {max($worst, abs($mean - 0.2))}]
    }
    expr {$worst < 2e-3}
} -result 1

test moving-mean-step {a running mean of a step ramps over one window} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 400} {incr index} {
        lappend times [expr {$index * 1e-11}]
        lappend values [expr {$index < 200 ? 1.0 : 2.0}]
    }
    lassign [measure::moving_mean $times $values 1e-9] kept means
    set middle [measure::at $kept $means 2.5e-9]
    list [format %.2f [measure::at $kept $means 1.5e-9]] [expr {abs($middle - 1.5) < 0.01}] [format %.2f [measure::at $kept $means 3.5e-9]]
} -result {1.00 1 2.00}

test moving-mean-short {a record shorter than the window fails} -body {
    measure::moving_mean {0 1e-10} {1 1} 1e-9
} -returnCodes error -match glob -result {*shorter than the averaging window*}

test carrier-known {an oscillation of 0.6 V pp gives its frequency} -body {
    lassign [sine 2.44e9 0.3 20e-9] times values
    near [measure::carrier $times $values] 2.44e9 1e-4
} -result 1

test carrier-noise {crossings of a signal of 0.2 mV pp, as seed noise gives, are no carrier} -body {
    lassign [sine 2.57e9 1e-4 20e-9] times values
    measure::carrier $times $values
} -returnCodes error -match glob -result {*too little for an oscillation*}

test mean-known {the mean of a ramp from 0 to 1 over its whole length is 0.5} -body {
    near [measure::mean {0 0.3 1} {0 0.3 1} 0 1] 0.5 1e-9
} -result 1

test mean-inner-window {a window between samples is interpolated at both ends} -body {
    near [measure::mean {0 1 2} {0 1 2} 0.5 1.5] 1.0 1e-9
} -result 1

test mean-outside {a window past the record fails} -body {
    measure::mean {0 1} {0 1} 0 2
} -returnCodes error -match glob -result {*outside the record*}

proc rampWithRipple {slope ripple frequency duration} {
    lassign [sine $frequency $ripple $duration] times values
    set values [lmap time $times value $values {expr {$value + $slope * $time}}]
    return [list $times $values]
}

test drift-known {a ramp of 1 mV in 30 ns under a 2f0 ripple reads its rise between the ends} -body {
    lassign [rampWithRipple [expr {1e-3 / 30e-9}] 0.02 4.88e9 30e-9] times values
    set period [expr {1 / 2.44e9}]
    set stop [lindex $times end]
    # the two 4-period means lie the record less 4 periods apart
    set expected [expr {1e-3 / 30e-9 * ($stop - 4 * $period)}]
    near [measure::drift $times $values 0 $stop $period] $expected 0.02
} -result 1

test drift-sign {a falling node gives a negative drift} -body {
    lassign [rampWithRipple [expr {-2e-3 / 30e-9}] 0.02 4.88e9 30e-9] times values
    expr {[measure::drift $times $values 0 [lindex $times end] [expr {1 / 2.44e9}]] < -1.5e-3}
} -result 1

test drift-short {a window of fewer than eight periods fails} -body {
    lassign [sine 2.44e9 0.01 2e-9] times values
    measure::drift $times $values 0 2e-9 [expr {1 / 2.44e9}]
} -returnCodes error -match glob -result {*fewer than 8 periods*}

test stress-known {a 0.8 V peak differential sine on a pair at 0.5 V gives its three figures} -body {
    lassign [sine 2.44e9 0.4 2e-9] times positive
    set negative [lmap value $positive {expr {-$value}}]
    set source [lrepeat [llength $positive] 0.5]
    set nodes [dict create p $positive n $negative s $source]
    lassign [dict get [measure::stress $nodes {{pair n p s} {pair p n s}}] pair] gs gd ds
    list [near $gs 0.9 0.01] [near $gd 0.8 0.01] [near $ds 0.9 0.01]
} -result {1 1 1}

test stress-worst-both-orders {the larger device of a class sets its figure in either order} -body {
    set nodes [dict create a {0.2 0.3} b {1.1 1.4} c {0.0 0.0}]
    set one [dict get [measure::stress $nodes {{switch a c 0} {switch b c 0}}] switch]
    set two [dict get [measure::stress $nodes {{switch b c 0} {switch a c 0}}] switch]
    list $one $two
} -result {{1.4 1.4 0.0} {1.4 1.4 0.0}}

test stress-ground {the node 0 stands for ground} -body {
    dict get [measure::stress [dict create g {-1.2 0.3}] {{switch g 0 0}}] switch
} -result {1.2 1.2 0.0}

test stress-missing-node {a device on a node with no record fails} -body {
    measure::stress [dict create a {0 1}] {{pair a b 0}}
} -returnCodes error -match glob -result {*no record of node b*}

test stress-garbled-device {a device given with a terminal missing fails} -body {
    measure::stress [dict create a {0 1}] {{pair a 0}}
} -returnCodes error -match glob -result {*not '*'*}

test worst-drift-both-orders {the node that moves more sets its group's drift in either order} -body {
    lassign [sine 2.44e9 0.5 30e-9] times carrier
    set still [lrepeat [llength $times] 0.7]
    set moving [lmap time $times {expr {0.7 - 2e-3 * $time / 30e-9}}]
    set nodes [dict create time $times vout $carrier a $still b $moving]
    set one [dict get [measure::worst_drift $nodes vout {tail {a b}}] tail]
    set two [dict get [measure::worst_drift $nodes vout {tail {b a}}] tail]
    list [expr {$one < -1.5e-3}] [expr {$one == $two}]
} -result {1 1}

test worst-drift-missing {a group naming an unrecorded node fails} -body {
    lassign [sine 2.44e9 0.5 30e-9] times carrier
    measure::worst_drift [dict create time $times vout $carrier] vout {tail {gate}}
} -returnCodes error -match glob -result {*no record of gate*}

test read-record-names {a record names its node columns without v()} -body {
    set path [file join [temporaryDirectory] record.txt]
    set channel [open $path w]
    puts $channel " time v(xvco.tankp) vout"
    puts $channel " 0 0.1 0.2"
    puts $channel " 1e-12 0.3 0.4"
    close $channel
    dict keys [measure::read_record $path]
} -result {time xvco.tankp vout}

test from-cuts {a record cut from a time keeps every column aligned from that time on} -body {
    set nodes [dict create time {0 1e-9 2e-9 3e-9 4e-9} a {10 11 12 13 14} b {20 21 22 23 24}]
    measure::from $nodes 2e-9
} -result {time {2e-9 3e-9 4e-9} a {12 13 14} b {22 23 24}}

test from-too-late {a cut that leaves fewer than two samples fails} -body {
    measure::from [dict create time {0 1e-9 2e-9} a {1 2 3}] 2.5e-9
} -returnCodes error -match glob -result {*fewer than 2 samples*}

test worst-mean-known {the worst cycle mean of a group keeps its sign, whichever order the columns come in} -body {
    lassign [sine 2.44e9 0.5 30e-9] times carrier
    set high [lmap time $times {expr {-1.2e-3 + 0.02 * sin(4 * acos(-1) * 2.44e9 * $time)}}]
    set low [lrepeat [llength $times] 0.5e-3]
    set nodes [dict create time $times vout $carrier a $high b $low]
    set one [dict get [measure::worst_mean $nodes vout {varactor {a b}}] varactor]
    set two [dict get [measure::worst_mean $nodes vout {varactor {b a}}] varactor]
    list [expr {abs($one + 1.2e-3) < 0.02e-3}] [expr {$one == $two}]
} -result {1 1}

test worst-mean-missing {a group naming an unrecorded column fails} -body {
    lassign [sine 2.44e9 0.5 30e-9] times carrier
    measure::worst_mean [dict create time $times vout $carrier] vout {varactor {varactor_p}}
} -returnCodes error -match glob -result {*no record of varactor_p*}

test worst-mean-no-carrier {a record with no carrier cycles fails} -body {
    set times {0 1e-9 2e-9 3e-9}
    measure::worst_mean [dict create time $times vout {0.1 0.1 0.1 0.1} a {1 1 1 1}] vout {varactor {a}}
} -returnCodes error -match glob -result {*too few cycles*}

test rise-time-known {the rise to 90% of a given final amplitude is found on a linear ramp} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 40000} {incr index} {
        set time [expr {$index * 5e-12}]
        lappend times $time
        lappend values [expr {min(1.0, $time / 100e-9) * sin(2 * acos(-1) * 2.44e9 * $time)}]
    }
    set rise [measure::rise_time $times $values 0 2.0]
    set half [measure::rise_time $times $values 0 1.0]
    list [expr {abs($rise - 90e-9) < 1e-9}] [expr {abs($half - 45e-9) < 1e-9}]
} -result {1 1}

test rise-time-never {a final amplitude that is never reached fails} -body {
    lassign [sine 2.44e9 0.5 30e-9] times values
    measure::rise_time $times $values 0 2.0
} -returnCodes error -match glob -result {*never reaches*}

test rise-time-garbled {a final amplitude that is not a positive number fails} -body {
    lassign [sine 2.44e9 0.5 30e-9] times values
    measure::rise_time $times $values 0 -1.0
} -returnCodes error -match glob -result {*positive number*}

# a settled record of 12 ns: the carrier and a node at level under a 2f0 ripple, rising by slope
proc settledRecord {level {slope 0.0} {phase 0.0}} {
    lassign [sine 2.44e9 0.5 12e-9 $phase] times carrier
    lassign [sine 4.88e9 0.05 12e-9 [expr {2 * $phase}] $level] times node
    set node [lmap time $times value $node {expr {$value + $slope * $time}}]
    return [dict create time $times vout $carrier node $node]
}

test step-change-known {a node 1 mV lower in the stepped record reads -1 mV, with no drift} -body {
    lassign [measure::step_change [settledRecord 0.470] [settledRecord 0.469 0.0 1.0] vout node] change drift
    list [near $change -1e-3 0.02] [expr {abs($drift) < 2e-5}]
} -result {1 1}

test step-change-both-orders {base and stepped swapped give the opposite change} -body {
    set low [settledRecord 0.430]
    set high [settledRecord 0.462]
    set one [lindex [measure::step_change $low $high vout node] 0]
    set two [lindex [measure::step_change $high $low vout node] 0]
    list [near $one 32e-3 0.01] [near $two -32e-3 0.01]
} -result {1 1}

test step-change-drift {a stepped node still rising by 1 mV over the record shows it as drift} -body {
    set base [settledRecord 0.470]
    set stepped [settledRecord 0.460 [expr {1e-3 / 12e-9}]]
    lassign [measure::step_change $base $stepped vout node] change drift
    list [expr {$drift > 0.8e-3 && $drift < 1e-3}] [near $change -9.5e-3 0.02]
} -result {1 1}

test step-change-missing {a column missing from a record fails} -body {
    measure::step_change [settledRecord 0.47] [dict remove [settledRecord 0.46] node] vout node
} -returnCodes error -match glob -result {*no record of node*}

test step-change-short {a record of too few carrier cycles fails} -body {
    lassign [sine 2.44e9 0.5 2e-9] times carrier
    set short [dict create time $times vout $carrier node [lrepeat [llength $times] 0.47]]
    measure::step_change $short $short vout node
} -returnCodes error -match glob -result {*too few for a step*}

test tail-ratio-known {source 1.2 mV and repd 33 mV lower give 0.0364} -body {
    near [measure::tail_ratio -33e-3 -1.2e-3] [expr {1.2 / 33}] 1e-9
} -result 1

test tail-ratio-both-orders {a tail path that moves source more than repd gives over 1} -body {
    list [expr {[measure::tail_ratio -33e-3 -40e-3] > 1}] [expr {[measure::tail_ratio -40e-3 -33e-3] < 1}]
} -result {1 1}

test tail-ratio-opposite {a source node that rises as repd falls gives a negative ratio} -body {
    expr {[measure::tail_ratio -15e-3 0.18e-3] < 0}
} -result 1

test tail-ratio-unresolved {a replica drain change under the resolution fails} -body {
    measure::tail_ratio 2e-6 -1e-3
} -returnCodes error -match glob -result {*under the resolution*}

test tail-ratio-garbled {a change that is no number fails} -body {
    measure::tail_ratio -33e-3 nan
} -returnCodes error -match glob -result {*not a voltage change*}

test read-record-from {a record read from a time leaves out the rows before it} -body {
    set path [file join [temporaryDirectory] record_from.txt]
    set channel [open $path w]
    puts $channel " time vout"
    puts $channel " 0 0.1"
    puts $channel " 1e-9 0.2"
    puts $channel " 2e-9 0.3"
    puts $channel " 3e-9 0.4"
    close $channel
    measure::read_record $path 2e-9
} -cleanup {
    file delete $path
} -result {time {2e-9 3e-9} vout {0.3 0.4}}

test read-record-from-garbled {a garbled row after the start of a record still fails} -body {
    set path [file join [temporaryDirectory] record_garbled.txt]
    set channel [open $path w]
    puts $channel " time vout"
    puts $channel " 0 0.1"
    puts $channel " 2e-9 x"
    close $channel
    measure::read_record $path 1e-9
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*not a number*}

test bias-loop-known {each margin is the lesser of its two rows, the gain is the settled row's} -body {
    set loop [measure::bias_loop [file join $cases loop_good.txt]]
    list [dict get $loop ota_floor] [dict get $loop ota_ceiling] [dict get $loop ota_out_floor] \
        [dict get $loop ota_out_ceiling] [dict get $loop sink_cascode] \
        [format %.3f [dict get $loop loop_gain_db]] [format %.3f [dict get $loop dc_loop_gain_db]] \
        [format %.3g [dict get $loop startup_sink]]
} -result {0.07 0.2 0.06 0.35 -0.01 40.000 60.000 2e-09}

test bias-loop-no-gain {a file without the loop gain fails} -body {
    measure::bias_loop [file join $cases loop_no_gain.txt]
} -returnCodes error -match glob -result {*no column loop_gain}

test bias-loop-one-row {a file with the DC point alone fails} -body {
    measure::bias_loop [file join $cases loop_one_row.txt]
} -returnCodes error -match glob -result {*fewer than 2 rows}

test bias-loop-garbled {a garbled margin fails} -body {
    measure::bias_loop [file join $cases loop_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}

test bias-loop-missing {a missing file fails} -body {
    measure::bias_loop [file join $cases no_such_loop.txt]
} -returnCodes error -match glob -result {*no data file*}
