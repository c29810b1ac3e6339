# phase-noise estimate from an impulse sensitivity function and phase-sampled noise
# every figure built here is an estimate: ngspice has no periodic noise analysis

namespace eval isf {
    namespace export *
    variable pi [expr {acos(-1)}]
}

# phase shift of each injection, from the rising crossings of a run with injections and one without
# windows: the start times of the windows, one injection in each; the shift is read over the
# last cycles of each window, after the amplitude has recovered
proc isf::shifts {reference injected windows period {cycles 4}} {
    variable pi
    if {[llength $reference] < 2 || [llength $injected] < 2} {
        error "isf: too few crossings"
    }
    set ends [concat [lrange $windows 1 end] [list [expr {[lindex $windows end] + [lindex $windows end] - [lindex $windows end-1]}]]]
    set shifts {}
    set before 0.0
    foreach end $ends {
        set sum 0.0
        set count 0
        foreach time $reference {
            if {$time < $end && $time >= $end - ($cycles + 0.5) * $period} {
                set other [nearest $injected $time $period]
                set sum [expr {$sum + $time - $other}]
                incr count
            }
        }
        if {$count < $cycles} {
            error "isf: $count crossings before [format %.4g $end] s, too few"
        }
        set advance [expr {2 * $pi * ($sum / $count) / $period}]
        lappend shifts [expr {$advance - $before}]
        set before $advance
    }
    return $shifts
}

# the crossing in times nearest to time, which must lie within a quarter period
proc isf::nearest {times time period} {
    set best {}
    foreach candidate $times {
        if {$best eq {} || abs($candidate - $time) < abs($best - $time)} {
            set best $candidate
        }
    }
    if {abs($best - $time) > $period / 4} {
        error "isf: no crossing within a quarter period of [format %.6g $time] s"
    }
    return $best
}

# values of a periodic function, given at equally spaced phases from 0, at count phases from offset (radians)
proc isf::resample {values count {offset 0.0}} {
    variable pi
    set size [llength $values]
    if {$size < 4} {
        error "isf: $size points are too few to interpolate"
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set phase [expr {$offset + 2 * $pi * $index / $count}]
        set sum 0.0
        set sample 0
        foreach value $values {
            set sum [expr {$sum + $value * [kernel $size [expr {$phase - 2 * $pi * $sample / $size}]]}]
            incr sample
        }
        lappend result $sum
    }
    return $result
}

# trigonometric interpolation kernel for size equally spaced points (Dirichlet kernel, even size halved at Nyquist)
proc isf::kernel {size angle} {
    set half [expr {$size / 2}]
    set sum 0.5
    for {set harmonic 1} {$harmonic < $half} {incr harmonic} {
        set sum [expr {$sum + cos($harmonic * $angle)}]
    }
    if {$size % 2 == 0} {
        set sum [expr {$sum + 0.5 * cos($half * $angle)}]
    } else {
        set sum [expr {$sum + cos($half * $angle)}]
    }
    return [expr {2.0 * $sum / $size}]
}

# phase noise (dBc/Hz) at offset (Hz) from white noise: sensitivity in rad/C and noise current in A2/Hz
# at the same equally spaced phases; L = mean(h^2 S) / (2 (2 pi offset)^2)
proc isf::tank_term {sensitivity noise offset} {
    variable pi
    if {[llength $sensitivity] != [llength $noise] || [llength $noise] == 0} {
        error "isf: [llength $sensitivity] sensitivities for [llength $noise] noise points"
    }
    set sum 0.0
    foreach h $sensitivity density $noise {
        if {$density < 0} {
            error "isf: negative noise density $density"
        }
        set sum [expr {$sum + $h * $h * $density}]
    }
    set mean [expr {$sum / [llength $noise]}]
    return [expr {10 * log10($mean / (2 * pow(2 * $pi * $offset, 2)))}]
}

# phase noise (dBc/Hz) at offset from a slow node that moves the frequency: sensitivity in Hz per unit
# of the node (core current, varactor-gate common mode) and its noise density in unit^2/Hz at the offset
proc isf::fm_term {sensitivity density offset} {
    foreach value [list $sensitivity $density $offset] {
        if {![string is double -strict $value] || [catch {expr {double($value)}}]} {
            error "isf: '$value' is not a number"
        }
    }
    if {$density <= 0} {
        error "isf: the noise density must be positive, not $density"
    }
    return [expr {10 * log10($sensitivity * $sensitivity * $density / (2.0 * $offset * $offset))}]
}

# the tuning point whose terms (in dB) add up to the most: points is a dict of point to its terms;
# returns {point total}
proc isf::worst {points} {
    if {[dict size $points] == 0} {
        error "isf: no tuning points to judge"
    }
    set worst {}
    dict for {point terms} $points {
        if {[llength $terms] == 0} {
            error "isf: tuning point $point has no terms"
        }
        foreach term $terms {
            if {![string is double -strict $term] || [catch {expr {double($term)}}]} {
                error "isf: tuning point $point has a term '$term' that is not a number"
            }
        }
        set total [sum_db {*}$terms]
        if {$worst eq {} || $total > [lindex $worst 1]} {
            set worst [list $point $total]
        }
    }
    return $worst
}

# sum of terms given in dB
proc isf::sum_db {args} {
    set power 0.0
    foreach term $args {
        set power [expr {$power + pow(10, $term / 10.0)}]
    }
    return [expr {10 * log10($power)}]
}

# rms of a list
proc isf::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# flicker share (dBc/Hz) at offset: each source's signed root of its excess over its own white floor
# near DC (A/rtHz) at the same phases as the sensitivity, sources uncorrelated with one another;
# L = sum over sources of mean(h a)^2 / (2 (2 pi offset)^2), the ISF's phase mean for each source
proc isf::flicker_term {sensitivity sources offset} {
    variable pi
    if {[llength $sources] == 0} {
        error "isf: no noise sources for the flicker term"
    }
    set power 0.0
    foreach roots $sources {
        if {[llength $roots] != [llength $sensitivity] || [llength $roots] == 0} {
            error "isf: [llength $sensitivity] sensitivities for a source of [llength $roots] points"
        }
        set sum 0.0
        foreach h $sensitivity root $roots {
            if {![string is double -strict $root] || [catch {expr {double($root)}}]} {
                error "isf: a source root '$root' is not a number"
            }
            set sum [expr {$sum + $h * $root}]
        }
        set power [expr {$power + pow($sum / [llength $roots], 2)}]
    }
    if {$power <= 0} {
        return -inf
    }
    return [expr {10 * log10($power / (2 * pow(2 * $pi * $offset, 2)))}]
}

# a device's white floor near DC (A2/Hz) from its densities at two baseband frequencies, the flicker
# falling as 1/f between them: the pair's flicker corner reaches a few MHz, so the upper density alone
# still holds a share of flicker. None below zero.
proc isf::white_floor {near far nearFrequency farFrequency} {
    foreach value [list $near $far] {
        if {![string is double -strict $value] || [catch {expr {double($value)}}] || $value < 0} {
            error "isf: '$value' is not a noise density"
        }
    }
    foreach value [list $nearFrequency $farFrequency] {
        if {![string is double -strict $value] || [catch {expr {double($value)}}] || $value <= 0} {
            error "isf: '$value' is not a frequency"
        }
    }
    if {$farFrequency <= $nearFrequency} {
        error "isf: the floor's frequencies must rise, not $nearFrequency and $farFrequency"
    }
    return [expr {max(0.0, ($farFrequency * $far - $nearFrequency * $near) / ($farFrequency - $nearFrequency))}]
}

# signed root of a device's excess at an offset over its white floor near DC (both A2/Hz). The floor is
# taken near DC and not at the carrier: a series branch seen as a current at the tank nodes is far
# larger near DC, and that difference would read as flicker. A negative excess is clipped at zero and,
# with clipped given, counted in that variable of the caller.
proc isf::root_excess {density floor sign {clipped {}}} {
    foreach value [list $density $floor] {
        if {![string is double -strict $value] || [catch {expr {double($value)}}] || $value < 0} {
            error "isf: '$value' is not a noise density"
        }
    }
    if {$sign ni {1 -1}} {
        error "isf: the sign is 1 or -1, not '$sign'"
    }
    if {$density < $floor && $clipped ne {}} {
        upvar 1 $clipped count
        incr count
    }
    return [expr {$sign * sqrt(max(0.0, $density - $floor))}]
}

# per-device output densities from ngspice's "print line all" of a noise plot with one point a
# device: returns a dict of device vector to its values; each device's parts (name_part) are left out.
# With frequencies given, the plot's frequencies must be those and every device must have one value each.
proc isf::read_devices {path {frequencies {}}} {
    if {![file exists $path]} {
        error "isf: no device listing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set vectors {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S.*?) = (?:\(\s*(.*?)\s*\)|(\S+))\s*$} $line -> name list single]} {
            error "isf: unparsed line in $path: $line"
        }
        set values [regexp -all -inline {\S+} [expr {$list ne "" ? $list : $single}]]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "isf: '$value' in $path is not a number"
            }
        }
        dict set vectors $name $values
    }
    if {[llength $frequencies]} {
        if {![dict exists $vectors frequency]} {
            error "isf: no frequencies in $path"
        }
        set found [dict get $vectors frequency]
        if {[llength $found] != [llength $frequencies]} {
            error "isf: [llength $found] frequencies in $path, not [llength $frequencies]"
        }
        foreach value $found expected $frequencies {
            if {abs($value - $expected) > 1e-6 * abs($expected)} {
                error "isf: frequency $value in $path, not $expected"
            }
        }
    }
    set devices {}
    dict for {name values} $vectors {
        if {![string match onoise_* $name] || $name in {onoise_spectrum onoise_total}} {
            continue
        }
        set part 0
        set start 0
        while {[set cut [string first _ $name $start]] > 0} {
            if {[string range $name 0 [expr {$cut - 1}]] ne "onoise" && [dict exists $vectors [string range $name 0 [expr {$cut - 1}]]]} {
                set part 1
                break
            }
            set start [expr {$cut + 1}]
        }
        if {$part} {
            continue
        }
        if {[llength $frequencies] && [llength $values] != [llength $frequencies]} {
            error "isf: $name in $path has [llength $values] values for [llength $frequencies] frequencies"
        }
        dict set devices $name $values
    }
    if {[dict size $devices] == 0} {
        error "isf: no device densities in $path"
    }
    return $devices
}

# instance paths whose noise splits between the pair halves: every instance of the given cells with a
# node named source and none on a tank node; cells is a dict of cell to its instance path
proc isf::split_devices {netlist cells} {
    if {![file exists $netlist]} {
        error "isf: no netlist $netlist"
    }
    set channel [open $netlist]
    set lines [split [string map {"\n+" " "} [read $channel]] \n]
    close $channel
    set found {}
    set cell {}
    foreach line $lines {
        set words [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $words -> name]} {
            set cell [expr {[dict exists $cells $name] ? $name : {}}]
            continue
        }
        if {[string match .ends* $words]} {
            set cell {}
            continue
        }
        if {$cell eq {} || ![regexp {^[xrm]} $words]} {
            continue
        }
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend nodes $word
        }
        set nodes [lrange $nodes 0 end-1]
        if {"source" in $nodes && [lsearch -glob $nodes tank*] < 0} {
            lappend found [dict get $cells $cell].[lindex $words 0]
        }
    }
    if {[llength $found] == 0} {
        error "isf: no instance on source in $netlist"
    }
    return $found
}

# tuning points whose term is within margin dB of the worst, and at least least of them, worst first
proc isf::pick_tunes {terms {margin 1.0} {least 2}} {
    if {[dict size $terms] < $least} {
        error "isf: [dict size $terms] tuning points, fewer than $least"
    }
    dict for {point term} $terms {
        if {![string is double -strict $term] || [catch {expr {double($term)}}]} {
            error "isf: tuning point $point has a term '$term' that is not a number"
        }
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $terms]
    set worst [lindex $ranked 1]
    set picked {}
    foreach {point term} $ranked {
        if {[llength $picked] < $least || $term >= $worst - $margin} {
            lappend picked $point
        }
    }
    return $picked
}
