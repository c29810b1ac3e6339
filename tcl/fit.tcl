# fitting of the Verilog-A model (model/vco.va) to settled transistor runs
# capacitances are per tank node, amplitudes are differential peak voltages

namespace eval fit {
    variable samples 256
}

proc fit::number {value what} {
    if {![string is double -strict $value]} {
        error "fit: $what is not a number: '$value'"
    }
    return $value
}

# capacitance on each node of a tank with differential inductance L that rings at f
proc fit::node_capacitance {frequency inductance} {
    number $frequency frequency
    number $inductance inductance
    if {$frequency <= 0 || $inductance <= 0} {
        error "fit: frequency and inductance must be positive"
    }
    return [expr {2.0 / (pow(2 * acos(-1) * $frequency, 2) * $inductance)}]
}

proc fit::frequency {capacitance inductance} {
    return [expr {1.0 / (2 * acos(-1) * sqrt($inductance * $capacitance / 2.0))}]
}

proc fit::lncosh {x} {
    set magnitude [expr {abs($x)}]
    return [expr {$magnitude + log(1.0 + exp(-2.0 * $magnitude)) - log(2.0)}]
}

# charge of a varactor of unit swing at gate-to-well voltage v, as in model/vco.va
proc fit::varactor_charge {v step width} {
    return [expr {0.5 * ($v - $width * [lncosh [expr {($v - $step) / $width}]])}]
}

# large-signal capacitance of that varactor: the fundamental of its charge over the node's
# amplitude (half the differential one), with the tank node at 0 V and the well at vtune
proc fit::varactor_share {amplitude vtune step width} {
    variable samples
    set node [expr {$amplitude / 2.0}]
    if {$node <= 0} {
        error "fit: the amplitude must be positive"
    }
    set sum 0.0
    for {set index 0} {$index < $samples} {incr index} {
        set phase [expr {2 * acos(-1) * $index / $samples}]
        set v [expr {-$vtune + $node * cos($phase)}]
        set sum [expr {$sum + [varactor_charge $v $step $width] * cos($phase)}]
    }
    return [expr {2.0 * $sum / ($samples * $node)}]
}

# tank resistance that holds a differential amplitude with a limit current i tanh(v / vlimit)
proc fit::limit_resistance {amplitude current vlimit} {
    variable samples
    foreach {value what} [list $amplitude amplitude $current current $vlimit "limit voltage"] {
        if {[number $value $what] <= 0} {
            error "fit: the $what must be positive"
        }
    }
    set sum 0.0
    for {set index 0} {$index < $samples} {incr index} {
        set phase [expr {2 * acos(-1) * $index / $samples}]
        set sum [expr {$sum + $current * tanh($amplitude * cos($phase) / $vlimit) * cos($phase)}]
    }
    return [expr {$amplitude / (2.0 * $sum / $samples)}]
}

# least squares by the normal equations; rows is a list of {x1 x2 ... y}
proc fit::least_squares {rows} {
    set count [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $count} {
        error "fit: [llength $rows] points for $count unknowns"
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            set matrix($i,$j) $sum
        }
    }

    # gaussian elimination with partial pivoting
    for {set column 0} {$column < $count} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            if {abs($matrix($i,$column)) > abs($matrix($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($matrix($pivot,$column)) < 1e-30} {
            error "fit: the points do not fix every unknown"
        }
        for {set j 0} {$j <= $count} {incr j} {
            set swap $matrix($column,$j)
            set matrix($column,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set i [expr {$column + 1}]} {$i < $count} {incr i} {
            set factor [expr {$matrix($i,$column) / $matrix($column,$column)}]
            for {set j $column} {$j <= $count} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $factor * $matrix($column,$j)}]
            }
        }
    }
    set result [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum $matrix($i,$count)
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - $matrix($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $matrix($i,$i)}]
    }
    return $result
}

# checks a list of points, each a dict with the given keys, all numbers
proc fit::points {points keys} {
    if {[llength $points] == 0} {
        error "fit: no points"
    }
    foreach point $points {
        if {[catch {dict size $point}]} {
            error "fit: a point is not a dict: '$point'"
        }
        foreach key $keys {
            if {![dict exists $point $key]} {
                error "fit: a point has no $key"
            }
            number [dict get $point $key] $key
        }
    }
}

# the linear part for a given varactor step and width: c_fixed, one bank capacitance for each
# code other than 0, and c_swing; capacitances in fF to keep the equations well scaled
proc fit::linear {points inductance step width codes} {
    set rows {}
    foreach point $points {
        set row 1.0
        foreach code $codes {
            lappend row [expr {[dict get $point code] == $code ? 1.0 : 0.0}]
        }
        lappend row [varactor_share [dict get $point amplitude] [dict get $point vtune] $step $width]
        lappend row [expr {1e15 * [node_capacitance [dict get $point frequency] $inductance]}]
        lappend rows $row
    }
    set solution [least_squares $rows]
    set cost 0.0
    foreach row $rows {
        set model 0.0
        foreach x [lrange $row 0 end-1] c $solution {
            set model [expr {$model + $x * $c}]
        }
        set cost [expr {$cost + pow($model - [lindex $row end], 2)}]
    }
    return [list $cost $solution]
}

# fits the varactor and the bank to points of one mode: dicts of code, vtune, frequency and
# amplitude; the step is searched on a grid, then refined by halving steps in step and width
proc fit::tuning {points inductance} {
    points $points {code vtune frequency amplitude}
    set codes [lsort -integer -unique [lmap point $points {dict get $point code}]]
    if {[lindex $codes 0] != 0} {
        error "fit: code 0 is needed as the bank's reference"
    }
    set codes [lrange $codes 1 end]
    if {[llength $points] < [llength $codes] + 4} {
        error "fit: [llength $points] points are too few for [expr {[llength $codes] + 4}] unknowns"
    }

    set best {}
    for {set step -1.2} {$step <= 0.2001} {set step [expr {$step + 0.05}]} {
        foreach width {0.03 0.05 0.07 0.1 0.15 0.2 0.3} {
            lassign [linear $points $inductance $step $width $codes] cost solution
            if {$best eq {} || $cost < [lindex $best 0]} {
                set best [list $cost $step $width $solution]
            }
        }
    }
    lassign $best cost step width solution
    set stepSize 0.025
    set widthSize [expr {$width / 4.0}]
    while {$stepSize > 1e-4} {
        set moved 0
        foreach {ds dw} [list $stepSize 0 -$stepSize 0 0 $widthSize 0 -$widthSize] {
            set trialWidth [expr {$width + $dw}]
            if {$trialWidth < 0.01} {
                continue
            }
            lassign [linear $points $inductance [expr {$step + $ds}] $trialWidth $codes] trialCost trialSolution
            if {$trialCost < $cost} {
                lassign [list $trialCost [expr {$step + $ds}] $trialWidth $trialSolution] cost step width solution
                set moved 1
            }
        }
        if {!$moved} {
            set stepSize [expr {$stepSize / 2.0}]
            set widthSize [expr {$widthSize / 2.0}]
        }
    }

    set result [dict create v_step $step v_width $width c_fixed [expr {[lindex $solution 0] * 1e-15}]]
    dict set result c_code0 0.0
    foreach code $codes value [lrange $solution 1 end-1] {
        dict set result c_code$code [expr {$value * 1e-15}]
    }
    dict set result c_swing [expr {[lindex $solution end] * 1e-15}]
    if {[dict get $result c_swing] <= 0} {
        error "fit: the varactor's capacitance step comes out negative"
    }
    dict set result rms_ff [expr {sqrt($cost / [llength $points])}]
    return $result
}

# node capacitance that the fitted model gives at one point, without any mode capacitance
proc fit::model_capacitance {parameters point} {
    set code [dict get $point code]
    if {![dict exists $parameters c_code$code]} {
        error "fit: no bank capacitance for code $code"
    }
    return [expr {[dict get $parameters c_fixed] + [dict get $parameters c_code$code] \
        + [dict get $parameters c_swing] * [varactor_share [dict get $point amplitude] \
            [dict get $point vtune] [dict get $parameters v_step] [dict get $parameters v_width]]}]
}

# extra node capacitance of a mode: the mean of what its points need beyond the fitted model
proc fit::mode_capacitance {parameters points inductance} {
    points $points {code vtune frequency amplitude}
    set sum 0.0
    foreach point $points {
        set needed [node_capacitance [dict get $point frequency] $inductance]
        set sum [expr {$sum + $needed - [model_capacitance $parameters $point]}]
    }
    return [expr {$sum / [llength $points]}]
}

# every code's bank capacitance from codes 0, 4 and 7, with bits 0 and 1 split 1 to 2 as the
# drawn unit capacitors are
proc fit::bank {parameters} {
    foreach code {0 4 7} {
        if {![dict exists $parameters c_code$code]} {
            error "fit: code $code is needed for the bank"
        }
    }
    set high [dict get $parameters c_code4]
    set unit [expr {([dict get $parameters c_code7] - $high) / 3.0}]
    for {set code 1} {$code < 8} {incr code} {
        if {$code in {4 7}} {
            continue
        }
        dict set parameters c_code$code [expr {($code & 1) * $unit + (($code >> 1) & 1) * 2 * $unit \
            + (($code >> 2) & 1) * $high}]
    }
    return $parameters
}

# the entry of largest magnitude in a dict of name -> value
proc fit::worst {values} {
    if {[dict size $values] == 0} {
        error "fit: nothing to pick the worst of"
    }
    set worst {}
    dict for {name value} $values {
        number $value "the value of $name"
        if {$worst eq {} || abs($value) > abs([lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

proc fit::error_pct {model reference} {
    number $model "the model's frequency"
    number $reference "the transistors' frequency"
    if {$reference <= 0} {
        error "fit: the transistors' frequency must be positive"
    }
    return [expr {100.0 * ($model - $reference) / $reference}]
}
