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

# a record of named columns from the run folder, from the start of the settled window
set recordFrom 60e-9

proc record {name} {
    global env recordFrom
    if {![info exists env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    return [measure::from [measure::read_record [file join $env(SIGNOFF_DIR) $name.txt] $recordFrom] $recordFrom]
}

# device classes for the stress figures: {class gate drain source}, a varactor with its well as both
set devices {
    {pair xvco.tankn xvco.tankp xvco.source} {pair xvco.tankp xvco.tankn xvco.source}
    {tail xvco.gate_lp xvco.source vdd} {tail xvco.gate_ln xvco.source vdd} {tail xvco.gate_rep xvco.repd vdd}
    {switch band0 xvco.xcore.bot0p 0} {switch band0 xvco.xcore.bot0n 0}
    {switch band1 xvco.xcore.bot1p 0} {switch band1 xvco.xcore.bot1n 0}
    {switch band2 xvco.xcore.bot2p 0} {switch band2 xvco.xcore.bot2n 0}
    {inverter band0 xvco.xcore.hold0 xvco.plate} {inverter band0 xvco.xcore.hold0 0}
    {inverter band1 xvco.xcore.hold1 xvco.plate} {inverter band1 xvco.xcore.hold1 0}
    {inverter band2 xvco.xcore.hold2 xvco.plate} {inverter band2 xvco.xcore.hold2 0}
    {buffer xvco.xbuffer.gp vdd outp} {buffer xvco.xbuffer.gn vdd outn}
    {buffer xvco.xbuffer.sinkg outp 0} {buffer xvco.xbuffer.sinkg outn 0}
    {varactor xvco.xcore.vargp vtune vtune} {varactor xvco.xcore.vargn vtune vtune}
}

# slow nodes against their running values (bench/start.ctl): the tail gates less gate_rep must hold
# still over a settled window, and the varactor gates must also sit at their running mean
set slowNodes {tail {tail_lp tail_ln} varactor {varactor_p varactor_n}}
set driftLimit 1e-3
set offsetLimit 1e-3

proc tuning {} {
    global devices slowNodes driftLimit offsetLimit
    set bands {}
    set stress {}
    set drift {tail 0.0 varactor 0.0}
    set offset {}
    foreach code {0 1 2 3 4 5 6 7} {
        set edges {}
        foreach tune {1.05 0.15} {
            set nodes [record tune_${code}_$tune]
            set times [dict get $nodes time]
            set frequency [measure::carrier $times [dict get $nodes vout]]
            figure f${code}_[string map {. {}} $tune]_mhz [expr {$frequency / 1e6}]
            lappend edges $frequency
            dict for {class figures} [measure::stress $nodes $devices] {
                if {[dict exists $stress $class]} {
                    set figures [lmap new $figures old [dict get $stress $class] {expr {max($new, $old)}}]
                }
                dict set stress $class $figures
            }
            dict for {group change} [measure::worst_drift $nodes vout $slowNodes] {
                if {abs($change) > abs([dict get $drift $group])} {
                    dict set drift $group $change
                }
            }
            dict for {group level} [measure::worst_mean $nodes vout {tail_lp tail_lp tail_ln tail_ln varactor {varactor_p varactor_n}}] {
                if {![dict exists $offset $group] || abs($level) > abs([dict get $offset $group])} {
                    dict set offset $group $level
                }
            }
        }
        dict set bands $code $edges
    }
    lassign [measure::coverage $bands 2400e6 2483.5e6] margin code
    figure cover_mhz [expr {$margin / 1e6}]
    figure cover_code $code
    lassign [measure::overlap $bands] share pair
    figure overlap_pct [expr {100 * $share}]
    figure overlap_code [lindex $pair 0]

    # oxide: gate to source and drain of a transistor, gate to well of a varactor
    set oxide 0.0
    set drain 0.0
    dict for {class figures} $stress {
        lassign $figures gs gd ds
        figure ${class}_gs_v $gs
        figure ${class}_gd_v $gd
        if {$class ne "varactor"} {
            figure ${class}_ds_v $ds
            set drain [expr {max($drain, $ds)}]
        }
        set oxide [expr {max($oxide, $gs, $gd)}]
    }
    figure oxide_v $oxide
    figure drain_v $drain

    dict for {group change} $drift {
        figure ${group}_drift_mv [expr {$change * 1e3}]
    }
    dict for {group level} $offset {
        figure ${group}_offset_mv [expr {$level * 1e3}]
    }
    dict for {group change} $drift {
        if {abs($change) > $driftLimit} {
            error "post: the $group gates drift by [format %.2f [expr {$change * 1e3}]] mV in a settled window"
        }
    }
    if {abs([dict get $offset varactor]) > $offsetLimit} {
        error "post: the varactor gates sit [format %.2f [expr {[dict get $offset varactor] * 1e3}]] mV off their running mean"
    }
}

# a record from the DC point whose slow nodes must hold still over it
proc settledRecord {name} {
    global slowNodes driftLimit offsetLimit
    set nodes [record $name]
    set name [string map {. {}} $name]
    dict for {group change} [measure::worst_drift $nodes vout $slowNodes] {
        figure ${name}_${group}_drift_mv [expr {$change * 1e3}]
        if {abs($change) > $driftLimit} {
            error "post: $name is not settled: the $group gates drift by [format %.2f [expr {$change * 1e3}]] mV"
        }
    }
    # the ln tail gate sits near vdd in low-power mode, where its tail is off
    set levels [measure::worst_mean $nodes vout {tail_lp tail_lp tail_ln tail_ln varactor {varactor_p varactor_n}}]
    dict for {group level} $levels {
        figure ${name}_${group}_offset_mv [expr {$level * 1e3}]
    }
    if {abs([dict get $levels varactor]) > $offsetLimit} {
        error "post: $name is not settled: the varactor gates sit [format %.2f [expr {[dict get $levels varactor] * 1e3}]] mV off their running mean"
    }
    return $nodes
}

# mean of a column over the whole carrier cycles of a record
proc cycleMean {nodes column} {
    set times [dict get $nodes time]
    set edges [measure::crossings $times [dict get $nodes vout] 0 rise]
    if {[llength $edges] < 3} {
        error "post: too few cycles for a mean"
    }
    return [measure::mean $times [dict get $nodes $column] [lindex $edges 0] [lindex $edges end]]
}

# core current and supply power from one settled run; nominal is the core current in A
proc current {nominal} {
    if {![string is double -strict $nominal] || $nominal <= 0} {
        error "post: the nominal core current must be a positive number, not '$nominal'"
    }
    set nodes [settledRecord settled]
    figure freq_mhz [expr {[measure::carrier [dict get $nodes time] [dict get $nodes vout]] / 1e6}]
    set core [cycleMean $nodes core]
    figure icore_ma [expr {$core * 1e3}]
    figure supply_mw [expr {[cycleMean $nodes supply] * 1e3}]
    figure err_pct [expr {100 * abs($core - $nominal) / $nominal}]

    # bias loop at the DC point and settled
    global env
    set loop [measure::bias_loop [file join $env(SIGNOFF_DIR) loop.txt]]
    figure loop_gain_db [dict get $loop loop_gain_db]
    figure dc_loop_gain_db [dict get $loop dc_loop_gain_db]
    set least Inf
    foreach name {ota_floor ota_ceiling ota_out_floor ota_out_ceiling} {
        figure ${name}_mv [expr {[dict get $loop $name] * 1e3}]
        set least [expr {min($least, [dict get $loop $name])}]
    }
    figure ota_margin_mv [expr {$least * 1e3}]
    figure sink_cascode_mv [expr {[dict get $loop sink_cascode] * 1e3}]
    figure startup_sink_ua [expr {[dict get $loop startup_sink] * 1e6}]
}

# enable to 90% of the running amplitude, which a run from the DC point at the same state gives
proc startup {enable} {
    set worst -Inf
    foreach tune {0.15 1.05} {
        set label [string map {. {}} $tune]
        set nodes [settledRecord running_$tune]
        set final [measure::amplitude [dict get $nodes time] [dict get $nodes vout]]
        lassign [wave startup_$tune] times values
        set time [measure::rise_time $times $values $enable $final]
        figure running_${label}_mv [expr {$final * 1e3}]
        figure end_${label}_mv [expr {[measure::amplitude $times $values [expr {[lindex $times end] - 8e-9}]] * 1e3}]
        figure t90_${label}_ns [expr {$time * 1e9}]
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

# margin and unity-gain frequency of one injection pair of the replica bench
proc loopMargin {mode loop} {
    lassign [data replica_${mode}_${loop}_voltage] frequencies voltageReal voltageImag
    lassign [data replica_${mode}_${loop}_current] currentFrequencies currentReal currentImag
    if {$currentFrequencies ne $frequencies} {
        error "post: the two injections have different sweeps"
    }
    set loop [measure::middlebrook [lmap re $voltageReal im $voltageImag {list $re $im}] \
                  [lmap re $currentReal im $currentImag {list $re $im}]]
    return [measure::phase_margin $frequencies $loop]
}

# the row takes the worse of the whole loop at the DC point and the replica loop alone at the
# oscillating point; the replica loop alone at the DC point is printed for comparison
proc replica {} {
    foreach mode {1 0} label {ln lp} {
        set worst {}
        foreach loop {0 1 2} name {whole replica_dc replica} {
            lassign [loopMargin $mode $loop] unity margin
            figure ${label}_pm_${name}_deg $margin
            figure ${label}_ugf_${name}_mhz [expr {$unity / 1e6}]
            if {$name ne "replica_dc" && ($worst eq {} || $margin < [lindex $worst 0])} {
                set worst [list $margin $unity]
            }
        }
        figure ${label}_pm_deg [lindex $worst 0]
        figure ${label}_ugf_mhz [expr {[lindex $worst 1] / 1e6}]
        sign $mode $label
    }
}

# low-frequency sign at the oscillating point, from two settled runs with the gates held and stepped
proc sign {mode label} {
    set base [record replica_${mode}_sign_0]
    set stepped [record replica_${mode}_sign_1]
    foreach column {gate_lp repd source} {
        lassign [measure::step_change $base $stepped vout $column] change drift
        if {abs($drift) > 0.05 * abs($change) + 1e-5} {
            error "post: the $column step of [format %.3f [expr {$change * 1e3}]] mV still moves by [format %.3f [expr {$drift * 1e3}]] mV"
        }
        figure ${label}_sign_${column}_mv [expr {$change * 1e3}]
        set changes($column) $change
    }
    figure ${label}_tail_ratio [measure::tail_ratio $changes(repd) $changes(source)]
}

# overshoot and settling of the core current after the reference steps at 150 ns
# two 4 ns running means in cascade remove the ripple at twice the carrier, which one
# window of no whole number of its periods leaves in
proc irefStep {} {
    lassign [data iref_step] times current
    lassign [measure::moving_mean $times $current 4e-9] times current
    lassign [measure::moving_mean $times $current 4e-9] times current
    lassign [measure::window $times $current 130e-9 148e-9] beforeTimes before
    lassign [measure::window $times $current 400e-9] afterTimes after
    set initial [expr {[tcl::mathop::+ {*}$before] / [llength $before]}]
    set final [expr {[tcl::mathop::+ {*}$after] / [llength $after]}]
    set step [expr {$final - $initial}]
    if {abs($step) < 1e-3 * abs($initial)} {
        error "post: the core current did not follow the reference step"
    }
    lassign [measure::window $times $current 150e-9] stepTimes stepCurrent
    set peak [tcl::mathfunc::max {*}[lmap value $stepCurrent {expr {($value - $initial) / $step}}]]
    set settled 150e-9
    foreach time $stepTimes value $stepCurrent {
        if {abs($value - $final) > 0.1 * abs($step)} {
            set settled $time
        }
    }
    figure step_pct [expr {100 * $step / $initial}]
    figure overshoot_pct [expr {100 * ($peak - 1)}]
    figure settle10_ns [expr {($settled - 150e-9) * 1e9}]
}

switch -- [lindex $argv 0] {
    osc {
        lassign [wave osc] times values
        figure freq_mhz [expr {[measure::carrier $times $values] / 1e6}]
        figure vpp_mv [expr {[measure::amplitude $times $values] * 1e3}]
    }
    tune {
        tuning
    }
    startup {
        startup [lindex $argv 1]
    }
    current {
        current [lindex $argv 1]
    }
    power {
        foreach mode {1 0} label {ln lp} {
            set nodes [settledRecord power_$mode]
            measure::carrier [dict get $nodes time] [dict get $nodes vout]
            figure ${label}_mw [expr {[cycleMean $nodes supply] * 1e3}]
        }
    }
    accuracy {
        foreach mode {1 0} label {ln lp} {
            foreach step {10p 2p} {
                set nodes [settledRecord accuracy_${mode}_$step]
                set carrier($step) [measure::carrier [dict get $nodes time] [dict get $nodes vout]]
                figure ${label}_[string map {p ps} $step]_mhz [expr {$carrier($step) / 1e6}]
            }
            figure ${label}_error_mhz [expr {($carrier(10p) - $carrier(2p)) / 1e6}]
        }
    }
    buffer {
        set least Inf
        foreach end {top bottom} {
            set nodes [settledRecord buffer_$end]
            set times [dict get $nodes time]
            set values [dict get $nodes vout]
            set swing [measure::amplitude $times $values]
            figure lp_${end}_vpp_mv [expr {$swing * 1e3}]
            set least [expr {min($least, $swing)}]
        }
        figure lp_vpp_mv [expr {$least * 1e3}]
    }
    loopgain {
        loopgain
    }
    iref_step {
        irefStep
    }
    replica {
        replica
    }
    default {
        error "post: unknown bench '[lindex $argv 0]'"
    }
}
