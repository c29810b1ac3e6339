# waveform and tuning measurements shared by the benches

namespace eval measure {
    namespace export *
}

# columns of an ngspice wrdata file (with wr_singlescale and wr_vecnames), from the first row whose
# first column reaches from
proc measure::read_columns {path {least 2} {from -Inf}} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns [lrepeat $width {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {$from > -Inf && [string is double -strict [lindex $words 0]] && [lindex $words 0] < $from} {
            continue
        }
        if {[llength $words] != $width} {
            error "measure: $path line $row has [llength $words] fields, not $width"
        }
        set index 0
        foreach word $words {
            if {![regexp $number $word]} {
                error "measure: $path line $row: '$word' is not a number"
            }
            lset columns $index end+1 [expr {double($word)}]
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < $least} {
        error "measure: $path has fewer than $least rows"
    }
    return [list $names $columns]
}

# times at which values cross level, interpolated; edge is rise, fall or both
proc measure::crossings {times values level {edge rise}} {
    if {[llength $times] != [llength $values]} {
        error "measure: times and values differ in length"
    }
    set found {}
    set lastTime [lindex $times 0]
    set lastValue [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$value - $level}]
        set rising [expr {$lastValue < 0 && $value >= 0}]
        set falling [expr {$lastValue > 0 && $value <= 0}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set share [expr {double($lastValue) / ($lastValue - $value)}]
            lappend found [expr {$lastTime + $share * ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $found
}

# the part of a waveform from time start on
proc measure::window {times values start {stop Inf}} {
    set keptTimes {}
    set keptValues {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            lappend keptTimes $time
            lappend keptValues $value
        }
    }
    return [list $keptTimes $keptValues]
}

# mean frequency from rising zero crossings after start
proc measure::frequency {times values {start 0}} {
    lassign [window $times $values $start] times values
    set edges [crossings $times $values 0 rise]
    if {[llength $edges] < 3} {
        error "measure: [llength $edges] rising crossings after $start s, too few for a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# peak-to-peak value of each whole cycle, as {centre time, pp} pairs
proc measure::cycle_amplitudes {times values} {
    set edges [crossings $times $values 0 rise]
    set cycles {}
    set index 0
    set count [llength $times]
    foreach begin [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set high -Inf
        set low Inf
        while {$index < $count && [lindex $times $index] < $begin} {
            incr index
        }
        while {$index < $count && [lindex $times $index] <= $end} {
            set value [lindex $values $index]
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
            incr index
        }
        if {$high > $low} {
            lappend cycles [list [expr {($begin + $end) / 2.0}] [expr {$high - $low}]]
        }
    }
    return $cycles
}

# mean peak-to-peak value of the whole cycles after start
proc measure::amplitude {times values {start 0}} {
    lassign [window $times $values $start] times values
    set cycles [cycle_amplitudes $times $values]
    if {[llength $cycles] < 3} {
        error "measure: [llength $cycles] whole cycles after $start s, too few for an amplitude"
    }
    set sum 0.0
    foreach cycle $cycles {
        set sum [expr {$sum + [lindex $cycle 1]}]
    }
    return [expr {$sum / [llength $cycles]}]
}

# time from start until the cycle amplitude first reaches share of its final value
# the final value is the mean of the last cycles, which must agree within tolerance
proc measure::settle_time {times values start {share 0.9} {last 20} {tolerance 0.02}} {
    set cycles [cycle_amplitudes $times $values]
    if {[llength $cycles] < 2 * $last} {
        error "measure: [llength $cycles] cycles, too few to judge the final amplitude"
    }
    set tail {}
    foreach cycle [lrange $cycles end-[expr {$last - 1}] end] {
        lappend tail [lindex $cycle 1]
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / double($last)}]
    set spread [expr {([tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]) / $final}]
    if {$spread > $tolerance} {
        error "measure: the amplitude has not settled (last $last cycles spread [format %.1f [expr {100 * $spread}]]%)"
    }
    foreach cycle $cycles {
        lassign $cycle time pp
        if {$time > $start && $pp >= $share * $final} {
            return [expr {$time - $start}]
        }
    }
    error "measure: the amplitude never reaches [expr {100 * $share}]% of its final value"
}

# coverage of the channel band by the best code: bands is a dict code -> {low high} in Hz
proc measure::coverage {bands bottom top} {
    if {[dict size $bands] == 0} {
        error "measure: no bands to judge"
    }
    set best -Inf
    set bestCode {}
    dict for {code band} $bands {
        lassign [bandEdges $code $band] low high
        set margin [expr {min($bottom - $low, $high - $top)}]
        if {$margin > $best} {
            set best $margin
            set bestCode $code
        }
    }
    return [list $best $bestCode]
}

# least overlap of adjacent codes, as a share of the wider of the two bands
proc measure::overlap {bands} {
    set codes [lsort -integer [dict keys $bands]]
    if {[llength $codes] < 2} {
        error "measure: fewer than two bands to overlap"
    }
    set least Inf
    set where {}
    foreach upper [lrange $codes 0 end-1] lower [lrange $codes 1 end] {
        if {$lower != $upper + 1} {
            error "measure: band code [expr {$upper + 1}] is missing"
        }
        lassign [bandEdges $upper [dict get $bands $upper]] upperLow upperHigh
        lassign [bandEdges $lower [dict get $bands $lower]] lowerLow lowerHigh
        set wider [expr {max($upperHigh - $upperLow, $lowerHigh - $lowerLow)}]
        set share [expr {($lowerHigh - $upperLow) / $wider}]
        if {$share < $least} {
            set least $share
            set where [list $upper $lower]
        }
    }
    return [list $least $where]
}

proc measure::bandEdges {code band} {
    if {[llength $band] != 2 || ![string is double -strict [lindex $band 0]] || ![string is double -strict [lindex $band 1]]} {
        error "measure: band $code is not a pair of frequencies: $band"
    }
    lassign $band low high
    if {$low >= $high} {
        error "measure: band $code runs from $low to $high, not upward"
    }
    return $band
}

# value of a sampled curve at x, interpolated linearly
proc measure::at {xs ys x} {
    set lastX [lindex $xs 0]
    set lastY [lindex $ys 0]
    foreach nextX [lrange $xs 1 end] nextY [lrange $ys 1 end] {
        if {($x >= $lastX && $x <= $nextX) || ($x <= $lastX && $x >= $nextX)} {
            if {$nextX == $lastX} {
                return $lastY
            }
            return [expr {$lastY + ($x - $lastX) / ($nextX - $lastX) * ($nextY - $lastY)}]
        }
        set lastX $nextX
        set lastY $nextY
    }
    error "measure: $x lies outside the sweep"
}

# oscillation start from the tank admittance: the pair's negative conductance over the passive tank's,
# at the frequency where the active tank's susceptance rises through zero
proc measure::loop_gain {frequencies activeConductance activeSusceptance passiveConductance} {
    set zeros [crossings $frequencies $activeSusceptance 0 rise]
    if {[llength $zeros] != 1} {
        error "measure: the active tank has [llength $zeros] resonances in the sweep, not one"
    }
    set resonance [lindex $zeros 0]
    set active [at $frequencies $activeConductance $resonance]
    set passive [at $frequencies $passiveConductance $resonance]
    if {$passive <= 0} {
        error "measure: the passive tank has no loss at [format %.4g $resonance] Hz"
    }
    return [list [expr {($passive - $active) / $passive}] [expr {1.0 / $passive}] $resonance]
}

# Middlebrook's loop gain from the voltage and current injection ratios, each a list of {real imag}
proc measure::middlebrook {voltageRatios currentRatios} {
    if {[llength $voltageRatios] != [llength $currentRatios]} {
        error "measure: the two injections have different sweeps"
    }
    set loop {}
    foreach voltage $voltageRatios current $currentRatios {
        lassign $voltage vr vi
        lassign $current cr ci
        # (Tv Ti - 1) / (Tv + Ti + 2)
        set nr [expr {$vr * $cr - $vi * $ci - 1}]
        set ni [expr {$vr * $ci + $vi * $cr}]
        set dr [expr {$vr + $cr + 2}]
        set di [expr {$vi + $ci}]
        set scale [expr {$dr * $dr + $di * $di}]
        lappend loop [list [expr {($nr * $dr + $ni * $di) / $scale}] [expr {($ni * $dr - $nr * $di) / $scale}]]
    }
    return $loop
}

# unity-gain frequency and phase margin of a loop gain given as {real imag} per frequency
proc measure::phase_margin {frequencies loop} {
    set magnitudes {}
    set phases {}
    set last 0.0
    set turn 0.0
    foreach point $loop {
        lassign $point re im
        lappend magnitudes [expr {log10(hypot($re, $im))}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        # unwrap from the first point
        if {[llength $phases] > 0} {
            while {$phase + $turn - $last > 180} {set turn [expr {$turn - 360}]}
            while {$phase + $turn - $last < -180} {set turn [expr {$turn + 360}]}
        }
        set last [expr {$phase + $turn}]
        lappend phases $last
    }
    if {[lindex $magnitudes 0] <= 0} {
        error "measure: the loop gain is under 1 at the start of the sweep"
    }
    set unity [crossings $frequencies $magnitudes 0 fall]
    if {[llength $unity] == 0} {
        error "measure: the loop gain never falls through 1"
    }
    set frequency [lindex $unity 0]
    set start [lindex $phases 0]
    if {abs($start) >= 90} {
        error "measure: the loop starts at [format %.0f $start] degrees, not as negative feedback"
    }
    return [list $frequency [expr {180 + [at $frequencies $phases $frequency]}]]
}

# running mean over a window of the given length, sampled at the original times from one window in
proc measure::moving_mean {times values length} {
    set count [llength $times]
    if {$count < 2 || [lindex $times end] - [lindex $times 0] < $length} {
        error "measure: the record is shorter than the averaging window"
    }
    set keptTimes {}
    set keptValues {}
    set begin 0
    set area 0.0
    for {set index 1} {$index < $count} {incr index} {
        set area [expr {$area + 0.5 * ([lindex $values $index] + [lindex $values [expr {$index - 1}]]) * ([lindex $times $index] - [lindex $times [expr {$index - 1}]])}]
        while {[lindex $times $index] - [lindex $times [expr {$begin + 1}]] >= $length} {
            set area [expr {$area - 0.5 * ([lindex $values $begin] + [lindex $values [expr {$begin + 1}]]) * ([lindex $times [expr {$begin + 1}]] - [lindex $times $begin])}]
            incr begin
        }
        set span [expr {[lindex $times $index] - [lindex $times $begin]}]
        if {$span >= $length * 0.999} {
            lappend keptTimes [lindex $times $index]
            lappend keptValues [expr {$area / $span}]
        }
    }
    return [list $keptTimes $keptValues]
}

# frequency of an oscillation whose mean peak-to-peak value after start is at least floor;
# below it the crossings are those of the seed noise, which give a frequency but no carrier
proc measure::carrier {times values {start 0} {floor 0.02}} {
    set swing [amplitude $times $values $start]
    if {$swing < $floor} {
        error "measure: [format %.3g [expr {$swing * 1e3}]] mV peak to peak, too little for an oscillation"
    }
    return [frequency $times $values $start]
}

# mean of a sampled waveform from start to stop, by the trapezoid rule
proc measure::mean {times values start stop} {
    if {$stop <= $start} {
        error "measure: an empty averaging window"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: the window [format %.4g $start] to [format %.4g $stop] s lies outside the record"
    }
    set area 0.0
    set lastTime $start
    set lastValue [at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set area [expr {$area + 0.5 * ($value + $lastValue) * ($time - $lastTime)}]
        set lastTime $time
        set lastValue $value
    }
    set value [at $times $values $stop]
    set area [expr {$area + 0.5 * ($value + $lastValue) * ($stop - $lastTime)}]
    return [expr {$area / ($stop - $start)}]
}

# change of a slow node's cycle mean across a window: the mean over the last whole periods less
# the mean over the first, so a ripple at the carrier or its harmonics cancels
proc measure::drift {times values start stop period {cycles 4}} {
    set span [expr {$cycles * $period}]
    if {$period <= 0 || 2 * $span > $stop - $start} {
        error "measure: the window holds fewer than [expr {2 * $cycles}] periods"
    }
    set first [mean $times $values $start [expr {$start + $span}]]
    set last [mean $times $values [expr {$stop - $span}] $stop]
    return [expr {$last - $first}]
}

# largest gate-source, gate-drain and drain-source magnitudes of each device class
# nodes: a dict of node name to samples on one time grid (the node 0 is ground)
# devices: a list of {class gate drain source}; a varactor is given with its well as drain and source
proc measure::stress {nodes devices} {
    set result {}
    foreach device $devices {
        if {[llength $device] != 4} {
            error "measure: a device is {class gate drain source}, not '$device'"
        }
        lassign $device class gate drain source
        set waves {}
        foreach node [list $gate $drain $source] {
            if {$node eq "0"} {
                lappend waves {}
            } elseif {[dict exists $nodes $node]} {
                lappend waves [dict get $nodes $node]
            } else {
                error "measure: no record of node $node"
            }
        }
        set count [tcl::mathfunc::max {*}[lmap wave $waves {llength $wave}]]
        foreach index {0 1 2} {
            if {[llength [lindex $waves $index]] == 0} {
                lset waves $index [lrepeat $count 0.0]
            } elseif {[llength [lindex $waves $index]] != $count} {
                error "measure: the records of device class $class differ in length"
            }
        }
        lassign [if {[dict exists $result $class]} {dict get $result $class} {list 0.0 0.0 0.0}] gs gd ds
        foreach g [lindex $waves 0] d [lindex $waves 1] s [lindex $waves 2] {
            set gs [expr {max($gs, abs($g - $s))}]
            set gd [expr {max($gd, abs($g - $d))}]
            set ds [expr {max($ds, abs($d - $s))}]
        }
        dict set result $class [list $gs $gd $ds]
    }
    return $result
}

# times and rising carrier crossings of a record, at least three of them; purpose ends the error
proc measure::record_edges {nodes carrier purpose} {
    foreach name [list time $carrier] {
        if {![dict exists $nodes $name]} {
            error "measure: no record of $name"
        }
    }
    set times [dict get $nodes time]
    set edges [crossings $times [dict get $nodes $carrier] 0 rise]
    if {[llength $edges] < 3} {
        error "measure: too few cycles $purpose"
    }
    return [list $times $edges]
}

# worst drift of each group of slow nodes over a record: nodes is a dict of name to samples with the
# times under "time", carrier names the oscillating column that gives the period, and groups is a
# dict of group to node names; returns a dict of group to its signed worst change
proc measure::worst_drift {nodes carrier groups} {
    lassign [record_edges $nodes $carrier "to judge the drift"] times edges
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    set result {}
    dict for {group names} $groups {
        set worst 0.0
        foreach name $names {
            if {![dict exists $nodes $name]} {
                error "measure: no record of $name"
            }
            set change [drift $times [dict get $nodes $name] [lindex $times 0] [lindex $times end] $period]
            if {abs($change) > abs($worst)} {
                set worst $change
            }
        }
        dict set result $group $worst
    }
    return $result
}

# a wrdata file as a dict of column name to samples, times under "time" and v(node) named node
proc measure::read_record {path {from -Inf}} {
    lassign [read_columns $path 2 $from] names columns
    set result {}
    foreach column $names values $columns {
        dict set result [regsub {^v\((.*)\)$} $column {\1}] $values
    }
    return $result
}

# the part of a record from time start on, every column cut alike
proc measure::from {nodes start} {
    if {![dict exists $nodes time]} {
        error "measure: no record of time"
    }
    set first 0
    foreach time [dict get $nodes time] {
        if {$time >= $start} {
            break
        }
        incr first
    }
    if {[llength [dict get $nodes time]] - $first < 2} {
        error "measure: the record holds fewer than 2 samples from [format %.4g $start] s"
    }
    return [dict map {name values} $nodes {lrange $values $first end}]
}

# worst cycle mean of each group of columns over the whole carrier cycles of a record; nodes, carrier
# and groups as for worst_drift; returns a dict of group to its signed worst mean
proc measure::worst_mean {nodes carrier groups} {
    lassign [record_edges $nodes $carrier "for a mean"] times edges
    set result {}
    dict for {group names} $groups {
        set worst {}
        foreach name $names {
            if {![dict exists $nodes $name]} {
                error "measure: no record of $name"
            }
            set value [mean $times [dict get $nodes $name] [lindex $edges 0] [lindex $edges end]]
            if {$worst eq {} || abs($value) > abs($worst)} {
                set worst $value
            }
        }
        if {$worst eq {}} {
            error "measure: group $group names no column"
        }
        dict set result $group $worst
    }
    return $result
}

# time from start until the cycle amplitude first reaches share of a final amplitude taken elsewhere
proc measure::rise_time {times values start final {share 0.9}} {
    if {![string is double -strict $final] || $final <= 0} {
        error "measure: the final amplitude must be a positive number, not '$final'"
    }
    foreach cycle [cycle_amplitudes $times $values] {
        lassign $cycle time pp
        if {$time > $start && $pp >= $share * $final} {
            return [expr {$time - $start}]
        }
    }
    error "measure: the amplitude never reaches [expr {100 * $share}]% of [format %.4g $final]"
}

# change of a column's mean over whole carrier cycles from a base record to a stepped one, and how
# much that change still moves across the records (its value over the last cycles less the first)
proc measure::step_change {base stepped carrier column {cycles 4}} {
    set means {}
    set drifts {}
    foreach nodes [list $base $stepped] {
        foreach name [list time $carrier $column] {
            if {![dict exists $nodes $name]} {
                error "measure: no record of $name"
            }
        }
        set times [dict get $nodes time]
        set edges [crossings $times [dict get $nodes $carrier] 0 rise]
        if {[llength $edges] < 2 * $cycles + 1} {
            error "measure: [llength $edges] carrier cycles, too few for a step"
        }
        set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
        set values [dict get $nodes $column]
        lappend means [mean $times $values [lindex $edges 0] [lindex $edges end]]
        lappend drifts [drift $times $values [lindex $edges 0] [lindex $edges end] $period $cycles]
    }
    lassign $means baseMean steppedMean
    lassign $drifts baseDrift steppedDrift
    return [list [expr {$steppedMean - $baseMean}] [expr {$steppedDrift - $baseDrift}]]
}

# ratio of the source node's change to the replica drain's after a step at the OTA output; the OTA
# sees their difference, so the loop is negative feedback at low frequency only under 1
proc measure::tail_ratio {replica tail {resolution 1e-5}} {
    foreach value [list $replica $tail] {
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "measure: '$value' is not a voltage change"
        }
    }
    if {abs($replica) < $resolution} {
        error "measure: a replica drain change of [format %.3g $replica] V is under the resolution of $resolution V"
    }
    return [expr {double($tail) / $replica}]
}

# the bias loop's figures from the two rows of loop.txt (the DC point and the settled end): each
# saturation margin is the smaller of the two, the loop gain and the start-up sink's current are
# taken at the settled end
proc measure::bias_loop {path} {
    lassign [read_columns $path 2] names columns
    set margins {ota_floor ota_ceiling ota_out_floor ota_out_ceiling sink_cascode}
    foreach name [concat $margins loop_gain startup_sink] {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            error "measure: $path has no column $name"
        }
        set values [lindex $columns $index]
        if {[llength $values] != 2} {
            error "measure: $path holds [llength $values] rows of $name, not 2"
        }
        dict set found $name $values
    }
    set result {}
    foreach name $margins {
        dict set result $name [tcl::mathfunc::min {*}[dict get $found $name]]
    }
    set gain [lindex [dict get $found loop_gain] 1]
    if {$gain <= 0} {
        error "measure: $path gives a loop gain of $gain"
    }
    dict set result loop_gain_db [expr {20 * log10($gain)}]
    dict set result startup_sink [lindex [dict get $found startup_sink] 1]
    dict set result dc_loop_gain_db [expr {20 * log10(max([lindex [dict get $found loop_gain] 0], 1e-30))}]
    return $result
}
