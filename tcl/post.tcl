# figures of a bench from the waveforms that its deck wrote into the run folder
# usage: tclsh tcl/post.tcl BENCH [enable time in s]

source [file join [file dirname [info script]] measure.tcl]

proc data {name} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    lassign [measure::read_columns [file join $env(SIGNOFF_DIR) $name.txt]] names columns
    return $columns
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc wave {name} {
    lassign [data $name] times values
    return [list $times $values]
}

proc tuning {} {
    set bands {}
    foreach code {0 1 2 3 4 5 6 7} {
        set edges {}
        foreach tune {1.05 0.15} {
            lassign [wave tune_${code}_$tune] times values
            set frequency [measure::frequency $times $values]
            figure f${code}_[string map {. {}} $tune]_mhz [expr {$frequency / 1e6}]
            lappend edges $frequency
        }
        dict set bands $code $edges
    }
    lassign [measure::coverage $bands 2400e6 2483.5e6] margin code
    figure cover_mhz [expr {$margin / 1e6}]
    figure cover_code $code
    lassign [measure::overlap $bands] share pair
    figure overlap_pct [expr {100 * $share}]
    figure overlap_code [lindex $pair 0]
}

proc startup {enable} {
    set worst -Inf
    foreach tune {0.15 1.05} {
        lassign [wave startup_$tune] times values
        set time [measure::settle_time $times $values $enable]
        figure t90_[string map {. {}} $tune]_ns [expr {$time * 1e9}]
        set worst [expr {max($worst, $time)}]
    }
    figure t90_ns [expr {$worst * 1e9}]
}

proc loopgain {} {
    set least [dict create 1 Inf 0 Inf]
    set resistance Inf
    foreach mode {1 0} {
        foreach code {0 7} {
            foreach tune {0.15 1.05} {
                lassign [data loopgain_${mode}_${code}_${tune}_1] frequencies activeG activeB
                lassign [data loopgain_${mode}_${code}_${tune}_0] passiveFrequencies passiveG
                if {$passiveFrequencies ne $frequencies} {
                    error "post: the active and passive sweeps differ"
                }
                lassign [measure::loop_gain $frequencies $activeG $activeB $passiveG] gain parallel
                set label [expr {$mode ? "ln" : "lp"}]_c${code}_[string map {. {}} $tune]
                figure ${label}_gain $gain
                figure ${label}_rp_ohm $parallel
                dict set least $mode [expr {min([dict get $least $mode], $gain)}]
                set resistance [expr {min($resistance, $parallel)}]
            }
        }
    }
    figure ln_min [dict get $least 1]
    figure lp_min [dict get $least 0]
    figure rp_min_ohm $resistance
}

proc replica {} {
    foreach mode {1 0} label {ln lp} {
        lassign [data replica_${mode}_voltage] frequencies voltageReal voltageImag
        lassign [data replica_${mode}_current] currentFrequencies currentReal currentImag
        if {$currentFrequencies ne $frequencies} {
            error "post: the two injections have different sweeps"
        }
        set loop [measure::middlebrook [lmap re $voltageReal im $voltageImag {list $re $im}] \
                      [lmap re $currentReal im $currentImag {list $re $im}]]
        lassign [measure::phase_margin $frequencies $loop] unity margin
        figure ${label}_pm_deg $margin
        figure ${label}_ugf_mhz [expr {$unity / 1e6}]
    }
}

switch -- [lindex $argv 0] {
    osc {
        lassign [wave osc] times values
        figure freq_mhz [expr {[measure::frequency $times $values] / 1e6}]
        figure vpp_mv [expr {[measure::amplitude $times $values] * 1e3}]
    }
    tune {
        tuning
    }
    startup {
        startup [lindex $argv 1]
    }
    buffer {
        set least Inf
        foreach end {top bottom} {
            lassign [wave buffer_$end] times values
            set swing [measure::amplitude $times $values]
            figure lp_${end}_vpp_mv [expr {$swing * 1e3}]
            set least [expr {min($least, $swing)}]
        }
        figure lp_vpp_mv [expr {$least * 1e3}]
    }
    loopgain {
        loopgain
    }
    replica {
        replica
    }
    default {
        error "post: unknown bench '[lindex $argv 0]'"
    }
}
