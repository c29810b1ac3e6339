# fit of the Verilog-A model to the transistors at one corner, and its frequency error at
# Vtune 0.6 V, which the fit never sees (a command bench)
# usage: tclsh tcl/model.tcl, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here fit.tcl]
source [file join $here runs.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        error "model: $name is not set"
    }
}
set tag model
set folder $env(SIGNOFF_DIR)
set bench [file join [file dirname $here] bench]

set inductance 5.2e-9
set limitVoltage 0.1
set driftLimit 1e-3
set slowGroups {tail {xvco.gate_lp xvco.gate_ln} varactor {xvco.xcore.vargp xvco.xcore.vargn}}

# fit points: low-power mode at four Vtune values, and two low-noise points for the mode's own
# capacitance, current and amplitude; the check points at 0.6 V stay out of the fit
set fitPoints {}
foreach code {0 4 7} {
    foreach tune {0.15 0.35 0.85 1.05} {
        lappend fitPoints [list 0 $code $tune]
    }
}
lappend fitPoints {1 4 0.35} {1 4 0.85}
set checkPoints {}
foreach mode {1 0} {
    foreach code {0 4 7} {
        lappend checkPoints [list $mode $code 0.6]
    }
}

proc label {point} {
    lassign $point mode code tune
    return [expr {$mode ? "ln" : "lp"}]_c${code}_[string map {. {}} $tune]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ngspice runs through the points, each point from its own start, split into parts that run
# side by side
proc sweep {name points hookup parameters stop from probes lets columns {extra {}} {parts 1}} {
    set decks {}
    for {set part 0} {$part < $parts} {incr part} {
        set body [list {*}$extra ".control" "set wr_singlescale" "set wr_vecnames"]
        foreach point [lrange $points [expr {$part * [llength $points] / $parts}] \
                [expr {($part + 1) * [llength $points] / $parts - 1}]] {
            lassign $point mode code tune
            lappend body "alterparam rng = $mode" "alterparam code = $code" "alterparam vt = $tune" "reset" \
                "save $probes" "tran 2p $stop $from 10p" {*}$lets \
                "let outdiff = v(outp) - v(outn)" "let outcm = (v(outp) + v(outn)) / 2" \
                "wrdata ${name}_[label $point].txt $columns" "destroy all"
        }
        lappend body ".endc"
        set deckName [expr {$parts == 1 ? $name : "${name}_part$part"}]
        deck $deckName $parameters [join $body \n] $hookup
        lappend decks $deckName
    }
    simulate {*}$decks
}

# frequency, differential amplitude (peak) and means of one record
proc reading {name point {settled 1}} {
    global folder slowGroups driftLimit unsettled
    set nodes [measure::read_record [file join $folder ${name}_[label $point].txt]]
    set times [dict get $nodes time]
    set vout [dict get $nodes vout]
    if {$settled} {
        dict for {group change} [measure::worst_drift $nodes vout $slowGroups] {
            if {abs($change) > $driftLimit} {
                lappend unsettled "[label $point]: the $group gates drift by [format %.2f [expr {$change * 1e3}]] mV"
            }
        }
    }
    set edges [measure::crossings $times $vout 0 rise]
    set first [lindex $edges 0]
    set last [lindex $edges end]
    set result [dict create frequency [measure::carrier $times $vout] \
        amplitude [expr {[measure::amplitude $times $vout] / 2}] \
        gain [expr {[measure::amplitude $times [dict get $nodes outdiff]] / [measure::amplitude $times $vout]}] \
        level [measure::mean $times [dict get $nodes outcm] $first $last]]
    foreach column {core supply iref} {
        if {[dict exists $nodes $column]} {
            dict set result $column [measure::mean $times [dict get $nodes $column] $first $last]
        }
    }
    lassign $point mode code tune
    return [dict merge $result [dict create mode $mode code $code vtune $tune]]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# a run that is not settled fails the bench, once the fit and its figures are written for the records
set unsettled {}

# transistors, from the DC point with the window opened as in harness.inc
set probes "xvco.tankp xvco.tankn outp outn iref i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2) i(vsupply)\
    xvco.gate_lp xvco.gate_ln xvco.xcore.vargp xvco.xcore.vargn"
set columns "vout outdiff outcm v(iref) core supply v(xvco.gate_lp) v(xvco.gate_ln)\
    v(xvco.xcore.vargp) v(xvco.xcore.vargn)"
set lets [list "let vout = v(xvco.tankp) - v(xvco.tankn)" "let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)" \
    "let supply = -i(vsupply)"]
# two runs side by side, because this bench is the last of a sign-off run and would otherwise
# hold it up alone
sweep transistors [concat $fitPoints $checkPoints] harness {} 72n 60n $probes $lets $columns {} 2
set measured {}
foreach point [concat $fitPoints $checkPoints] {
    dict set measured [label $point] [reading transistors $point]
}

# the fit
set lowPower {}
set lowNoise {}
foreach point $fitPoints {
    set reading [dict get $measured [label $point]]
    if {[lindex $point 0]} {
        lappend lowNoise $reading
    } else {
        lappend lowPower $reading
    }
}
set parameters [fit::bank [fit::tuning $lowPower $inductance]]
dict set parameters c_low_noise [fit::mode_capacitance $parameters $lowNoise $inductance]
foreach mode {low_noise low_power} readings [list $lowNoise $lowPower] {
    set current [mean [lmap reading $readings {dict get $reading core}]]
    set amplitude [mean [lmap reading $readings {dict get $reading amplitude}]]
    dict set parameters i_$mode $current
    dict set parameters r_$mode [fit::limit_resistance $amplitude $current $limitVoltage]
    dict set parameters supply_$mode [mean [lmap reading $readings {dict get $reading supply}]]
}
set all [concat $lowNoise $lowPower]
dict set parameters v_limit $limitVoltage
dict set parameters v_iref [mean [lmap reading $all {dict get $reading iref}]]
dict set parameters out_level [mean [lmap reading $all {dict get $reading level}]]
dict set parameters out_gain [mean [lmap reading $all {dict get $reading gain}]]
dict set parameters inductance $inductance
set rms [dict get $parameters rms_ff]
dict unset parameters rms_ff

# the model, started by its enable kick; its tank nodes are inside the device, so the buffer
# outputs carry the carrier
proc model {name points parameters} {
    global folder
    set card [join [lmap {key value} $parameters {format "+ %s=%.8g" $key $value}] \n]
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel [join [list "* the model of vco fitted at this corner by tcl/model.tcl" \
        ".subckt vco vdd vss vtune band0 band1 band2 range en iref outp outn" \
        "nmodel vdd vss vtune band0 band1 band2 range en iref outp outn vco_model" \
        ".model vco_model vco" $card ".ends vco"] \n]
    close $channel
    sweep $name $points model_hookup {en0 0 ten 1n} 50n 30n "outp outn" [list "let vout = v(outp) - v(outn)"] \
        "vout outdiff outcm" [list ".include $path"]
    set result {}
    foreach point $points {
        dict set result [label $point] [dict get [reading $name $point 0] frequency]
    }
    return $result
}

# the fit above takes each tank node as a sine; the model's own waveform is not one, so its
# parameters are refined by Gauss-Newton steps on simulated runs of the model at the fit points
proc shortfall {name parameters} {
    global fitPoints measured inductance
    set frequencies [model $name $fitPoints $parameters]
    return [lmap point $fitPoints {expr {1e15 * ([fit::node_capacitance [dict get $measured [label $point] frequency] $inductance] \
        - [fit::node_capacitance [dict get $frequencies [label $point]] $inductance])}}]
}
set refined {c_fixed 1e-15 c_code4 1e-15 c_code7 1e-15 c_swing 1e-15 v_step 5e-3 v_width 2e-3 c_low_noise 1e-15}
for {set iteration 0} {$iteration < 3} {incr iteration} {
    set base [shortfall model_trial $parameters]
    set columns {}
    dict for {key step} $refined {
        set trial [fit::bank [dict replace $parameters $key [expr {[dict get $parameters $key] + $step}]]]
        lappend columns [lmap a [shortfall model_trial $trial] b $base {expr {$a - $b}}]
    }
    set rows {}
    for {set index 0} {$index < [llength $base]} {incr index} {
        lappend rows [concat [lmap column $columns {expr {-[lindex $column $index]}}] [lindex $base $index]]
    }
    foreach {key step} $refined change [fit::least_squares $rows] {
        dict set parameters $key [expr {[dict get $parameters $key] + $change * $step}]
    }
    dict set parameters v_width [expr {max(0.01, [dict get $parameters v_width])}]
    set parameters [fit::bank $parameters]
}
set final [model model [concat $fitPoints $checkPoints] $parameters]

# fitted parameters
foreach {key scale unit} {c_fixed 1e15 ff c_code4 1e15 ff c_code7 1e15 ff c_swing 1e15 ff c_low_noise 1e15 ff
        v_step 1 v v_width 1 v i_low_noise 1e3 ma i_low_power 1e3 ma r_low_noise 1 ohm r_low_power 1 ohm} {
    figure ${key}_$unit [expr {[dict get $parameters $key] * $scale}]
}
figure fit_rms_ff $rms

# residuals at the fit points and errors at the check points, model against transistors
foreach point $fitPoints {
    set label [label $point]
    figure residual_${label}_pct [fit::error_pct [dict get $final $label] [dict get $measured $label frequency]]
}
set errors {}
foreach point $checkPoints {
    set label [label $point]
    figure f_${label}_mhz [expr {[dict get $measured $label frequency] / 1e6}]
    dict set errors $label [fit::error_pct [dict get $final $label] [dict get $measured $label frequency]]
    figure err_${label}_pct [dict get $errors $label]
}
lassign [fit::worst $errors] worstPoint worstError
puts "worst check point: $worstPoint"
figure freq_err_pct [expr {abs($worstError)}]

if {[llength $unsettled]} {
    puts stderr "model: not settled at [join $unsettled {; }]"
    exit 1
}
