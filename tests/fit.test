package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl fit.tcl]

# points made by the fit's own equations from known parameters
proc synthetic {parameters} {
    set points {}
    foreach code {0 4 7} {
        foreach tune {0.15 0.35 0.85 1.05} {
            set amplitude [expr {0.55 + 0.01 * $code + 0.05 * $tune}]
            set point [dict create code $code vtune $tune amplitude $amplitude frequency 0]
            set capacitance [fit::model_capacitance $parameters $point]
            dict set point frequency [fit::frequency $capacitance 5.2e-9]
            lappend points $point
        }
    }
    return $points
}

set truth {c_fixed 1.28e-12 c_code0 0.0 c_code4 1.46e-13 c_code7 2.52e-13 c_swing 2.33e-13 v_step -0.61 v_width 0.07}

test node-capacitance-known {a 5.2 nH tank at 2.44 GHz needs 1.636 pF a node} -body {
    format %.4g [expr {1e12 * [fit::node_capacitance 2.44e9 5.2e-9]}]
} -result 1.636

test node-capacitance-garbled {a frequency that is no number fails} -body {
    fit::node_capacitance 2.4GHz 5.2e-9
} -returnCodes error -match glob -result {*not a number*}

test tuning-known {the fit finds the parameters that made its points} -body {
    set result [fit::tuning [synthetic $truth] 5.2e-9]
    set worst 0.0
    foreach key {c_fixed c_code4 c_code7 c_swing} {
        set worst [expr {max($worst, abs([dict get $result $key] - [dict get $truth $key]))}]
    }
    list [expr {$worst < 0.5e-15}] [expr {abs([dict get $result v_step] + 0.61) < 2e-3}] \
        [expr {abs([dict get $result v_width] - 0.07) < 2e-3}]
} -result {1 1 1}

test tuning-needs-code-0 {without code 0 the bank has no reference} -body {
    fit::tuning [lmap point [synthetic $truth] {expr {[dict get $point code] ? $point : [continue]}}] 5.2e-9
} -returnCodes error -match glob -result {*code 0*}

test tuning-too-few {three points do not fix four unknowns} -body {
    fit::tuning [lrange [synthetic $truth] 0 2] 5.2e-9
} -returnCodes error -match glob -result {*too few*}

test tuning-missing-key {a point without its amplitude fails} -body {
    set points [synthetic $truth]
    lset points 2 [dict remove [lindex $points 2] amplitude]
    fit::tuning $points 5.2e-9
} -returnCodes error -match glob -result {*no amplitude*}

test tuning-garbled {a point whose frequency is text fails} -body {
    set points [synthetic $truth]
    lset points 5 [dict replace [lindex $points 5] frequency 2.6e9x]
    fit::tuning $points 5.2e-9
} -returnCodes error -match glob -result {*not a number*}

test mode-capacitance-known {points 20 fF a node heavier give 20 fF} -body {
    set heavier [lmap point [synthetic $truth] {
        dict replace $point frequency [fit::frequency [expr {[fit::model_capacitance $truth $point] + 20e-15}] 5.2e-9]
    }]
    format %.3f [expr {1e15 * [fit::mode_capacitance $truth $heavier 5.2e-9]}]
} -result 20.000

test bank-bits {codes between 0, 4 and 7 follow the 1 to 2 to 4 bit weights} -body {
    set bank [fit::bank {c_code0 0.0 c_code4 120e-15 c_code7 210e-15}]
    lmap code {1 2 3 5 6} {format %.1f [expr {1e15 * [dict get $bank c_code$code]}]}
} -result {30.0 60.0 90.0 150.0 180.0}

test limit-resistance-hard {with a sharp limit, r is pi A / 4 I} -body {
    set r [fit::limit_resistance 1.0 1e-3 1e-6]
    expr {abs($r - acos(-1) / 4e-3) / $r < 1e-3}
} -result 1

test limit-resistance-garbled {a negative current fails} -body {
    fit::limit_resistance 1.0 -1e-3 0.1
} -returnCodes error -match glob -result {*positive*}

test worst-first-order {the largest magnitude wins, listed first} -body {
    fit::worst {a -0.8 b 0.3 c 0.5}
} -result {a -0.8}

test worst-second-order {the largest magnitude wins, listed last} -body {
    fit::worst {c 0.5 b 0.3 a -0.8}
} -result {a -0.8}

test worst-empty {nothing to pick fails} -body {
    fit::worst {}
} -returnCodes error -match glob -result {*nothing*}

test worst-garbled {a value that is no number fails} -body {
    fit::worst {a 0.2 b nan%}
} -returnCodes error -match glob -result {*not a number*}

test error-known {2410 MHz against 2400 MHz is +0.4167%} -body {
    format %.4f [fit::error_pct 2410e6 2400e6]
} -result 0.4167

test least-squares-underdetermined {two equal rows cannot fix two unknowns} -body {
    fit::least_squares {{1 1 2} {1 1 2}}
} -returnCodes error -match glob -result {*every unknown*}
