# phase-noise estimate of the whole VCO at one corner (a command bench)
# usage: tclsh tcl/pn.tcl ln|lp, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set
# every figure it prints is an estimate: ngspice has no periodic noise analysis

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here isf.tcl]

set mode [lindex $argv 0]
if {$mode ni {ln lp}} {
    error "pn: the mode is ln or lp, not '$mode'"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        error "pn: $name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set bench [file join [file dirname $here] bench]
set range [expr {$mode eq "ln" ? 1 : 0}]

# settling and injection plan
set settle 150e-9
set window 8e-9
set phases 16
set noisePhases 64
set coilInductance 5.2e-9
set target 2.44e9

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# a deck: the cells, the harness with the given parameters, and the analysis
proc deck {name parameters body {hookup harness}} {
    global env folder bench
    set lines [list "pn $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set values [dict merge {vt 0.6 code 4 rng 1 en0 1 ten 5n irefv 50u} $parameters]
    lappend lines ".param [join [lmap {key value} $values {string cat $key = $value}]]"
    lappend lines ".include [file join $bench $hookup.inc]" $body ".end"
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# runs a deck in the run folder; any ngspice error, failed measure or time-step stop is fatal
proc simulate {name} {
    global folder
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "pn: ngspice failed on $name: $message; see $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach pattern {{(?im)^\s*error\b.*$} {(?i)timestep too small.*} {(?im)^.*measure.*failed.*$}} {
        if {[regexp $pattern $text found]} {
            error "pn: $name: $found"
        }
    }
    return $text
}

proc columns {name} {
    global folder
    lassign [measure::read_columns [file join $folder $name.txt]] names columns
    return $columns
}

# a settled run that writes both tank nodes and the tail gates
proc settled {name parameters stop from {extra {}}} {
    deck $name $parameters [join [list $extra ".control" "set wr_singlescale" "set wr_vecnames" \
        "save v(xvco.tankp) v(xvco.tankn) v(xvco.gate_lp) v(xvco.gate_ln)" \
        "tran 2p $stop $from 5p" \
        "wrdata $name.txt v(xvco.tankp) v(xvco.tankn) v(xvco.gate_lp) v(xvco.gate_ln)" ".endc"] \n]
    simulate $name
    lassign [columns $name] times positive negative gateLow gateHigh
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    return [list $times $difference $positive $negative $gateLow $gateHigh]
}

# band code nearest the target at Vtune 0.6 V, walking from code 4
set frequencies {}
set waves {}
set code 4
while {![dict exists $frequencies $code]} {
    lassign [settled search_$code [list code $code rng $range] [expr {$settle + 10e-9}] 100e-9] times difference
    dict set waves $code [list $times $difference]
    dict set frequencies $code [measure::carrier $times $difference]
    set step [expr {[dict get $frequencies $code] > $target ? 1 : -1}]
    set next [expr {$code + $step}]
    if {$next < 0 || $next > 7 || [dict exists $frequencies $next]} {
        break
    }
    set code $next
}
set code [lindex [lsort -real -index 1 [lmap {candidate frequency} $frequencies {
    list $candidate [expr {abs($frequency - $target)}]}]] 0 0]
set parameters [list code $code rng $range]
lassign [dict get $waves $code] times difference
set edges [measure::crossings $times $difference 0 rise]
set period [expr {([lindex $edges end] - [lindex $edges end-5]) / 5.0}]
set frequency [expr {1.0 / $period}]
set swing [expr {[measure::amplitude $times $difference 110e-9] / 2}]
set chargeFull [expr {$swing / (pow(2 * acos(-1) * $frequency, 2) * $coilInductance)}]
figure code $code
figure freq_mhz [expr {$frequency / 1e6}]

# injection times from a run as long as the injection runs: one a window, at phase k/16 of
# the cycle that starts the window, because the frequency still drifts by about 0.01 % in 25 ns
set stop [expr {$settle + ($phases + 1) * $window}]
lassign [settled plan $parameters $stop [expr {$settle - 20e-9}]] planTimes planDifference
set planEdges [measure::crossings $planTimes $planDifference 0 rise]
set windows {}
set times {}
for {set index 0} {$index < $phases} {incr index} {
    set start [expr {$settle + $index * $window}]
    set edge [lindex $planEdges [lsearch -real -bisect $planEdges $start]]
    set next [lindex $planEdges [expr {[lsearch -real -bisect $planEdges $start] + 1}]]
    lappend windows $edge
    lappend times [expr {$edge + ($next - $edge) * $index / double($phases)}]
}

# runs with no charge, one charge and twice that charge; all share the same breakpoints
set charge [expr {0.01 * $chargeFull}]
set shifts {}
foreach scale {0 1 2} {
    set points {0 0}
    foreach time $times {
        set peak [expr {$scale * $charge / 2e-12}]
        lappend points [expr {$time - 2e-12}] 0 $time $peak [expr {$time + 2e-12}] 0
    }
    set source "iinject xvco.tankn xvco.tankp pwl([join $points { }])"
    lassign [settled inject_$scale $parameters $stop [expr {$settle - 20e-9}] $source] \
        runTimes runDifference positive negative gateLow gateHigh
    set runEdges [measure::crossings $runTimes $runDifference 0 rise]
    if {$scale == 0} {
        set referenceEdges $runEdges
        set reference [list $runTimes $positive $negative $gateLow $gateHigh]
        foreach time $times start $windows {
            set phase [expr {($time - [isf::nearest $runEdges $start $period]) / $period * 2 * acos(-1)}]
            set planned [expr {2 * acos(-1) * [lsearch $times $time] / double($phases)}]
            if {abs($phase - $planned) > 0.05} {
                error "pn: an injection landed [format %.3f [expr {$phase - $planned}]] rad off its phase"
            }
        }
    } else {
        lappend shifts [isf::shifts $referenceEdges $runEdges $windows $period]
    }
}

# sensitivity in rad/C from the larger charge; the smaller one shows that it is linear
set single [lmap shift [lindex $shifts 0] {expr {$shift / $charge}}]
set double [lmap shift [lindex $shifts 1] {expr {$shift / (2 * $charge)}}]
set worst 0.0
foreach one $single two $double {
    set worst [expr {max($worst, abs($two - $one))}]
}
set largest [tcl::mathfunc::max {*}[lmap value $double {expr {abs($value)}}]]
figure isf_rms [expr {[isf::rms $double] * $chargeFull}]
figure isf_linearity_pct [expr {100 * $worst / $largest}]

# differential noise current at 64 phases of the settled cycle, tank nodes and tail gates held
lassign $reference runTimes positive negative gateLow gateHigh
set cycleEnd [lindex $referenceEdges [lsearch -real -bisect $referenceEdges [expr {$settle - 1e-9}]]]
set cycleStart [expr {$cycleEnd - $period}]
set holdLow [measure::at $runTimes $gateLow $cycleStart]
set holdHigh [measure::at $runTimes $gateHigh $cycleStart]
set body [list "vholdp xvco.tankp 0 dc 0 ac 1" "vholdn xvco.tankn 0 dc 0" \
    "vholdl xvco.gate_lp 0 $holdLow" "vholdh xvco.gate_ln 0 $holdHigh" \
    "hsensep sensep 0 vholdp 1" "hsensen sensen 0 vholdn 1" ".control"]
for {set index 0} {$index < $noisePhases} {incr index} {
    set time [expr {$cycleStart + $period * $index / double($noisePhases)}]
    lappend body "alter vholdp dc = [measure::at $runTimes $positive $time]" \
        "alter vholdn dc = [measure::at $runTimes $negative $time]" \
        "noise v(sensep, sensen) vholdp lin 1 $frequency $frequency" \
        "let density = onoise_spectrum" "echo phase $index \$&density" "destroy all"
}
lappend body ".endc"
deck held $parameters [join $body \n]
set text [simulate held]
set noise {}
for {set index 0} {$index < $noisePhases} {incr index} {
    if {![regexp "(?m)^phase $index (\\S+)\\s*$" $text -> density] || ![string is double -strict $density]} {
        error "pn: no noise density at phase $index"
    }
    # (ip - in) / 2 is the current between the tank nodes
    lappend noise [expr {$density * $density / 4}]
}
set sensitivity [isf::resample $double $noisePhases]
set tank1m [isf::tank_term $sensitivity $noise 1e6]
set tank100k [isf::tank_term $sensitivity $noise 1e5]

# current pushing: two settled runs at iref plus and minus 2 %
set pushed {}
foreach scale {0.98 1.02} {
    set name push_[string map {. {}} $scale]
    deck $name [concat $parameters [list irefv [expr {50e-6 * $scale}]]] [join [list ".control" \
        "set wr_singlescale" "set wr_vecnames" \
        "save v(xvco.tankp) v(xvco.tankn) i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2)" \
        "tran 2p 260n 200n 5p" \
        "let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)" \
        "let difference = v(xvco.tankp) - v(xvco.tankn)" \
        "wrdata $name.txt difference core" ".endc"] \n]
    simulate $name
    lassign [columns $name] times difference core
    set edges [measure::crossings $times $difference 0 rise]
    if {[llength $edges] < 20} {
        error "pn: $name does not oscillate"
    }
    # the mean current over whole cycles
    lassign [measure::window $times $core [lindex $edges 0] [lindex $edges end]] cycleTimes cycleCore
    set area 0.0
    foreach time [lrange $cycleTimes 1 end] last [lrange $cycleTimes 0 end-1] value [lrange $cycleCore 1 end] before [lrange $cycleCore 0 end-1] {
        set area [expr {$area + 0.5 * ($value + $before) * ($time - $last)}]
    }
    set mean [expr {$area / ([lindex $cycleTimes end] - [lindex $cycleTimes 0])}]
    lappend pushed [list $mean [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]]
}
lassign $pushed low high
set pushing [expr {([lindex $high 1] - [lindex $low 1]) / ([lindex $high 0] - [lindex $low 0])}]
figure pushing_mhz_per_ma [expr {$pushing / 1e9}]

# core-current noise of the closed bias loop at the DC operating point, through the coil's centre tap
set body [list "vcentre centre 0 dc 0 ac 1" "hcentre centre_sense 0 vcentre 1" ".control"]
foreach {quantity offset} {i1m 1meg i100k 100k} {
    lappend body "noise v(centre_sense) vcentre lin 1 $offset $offset" \
        "let density = onoise_spectrum" "echo $quantity \$&density" "destroy all"
}
lappend body ".endc"
deck current $parameters [join $body \n] pn_hookup
set text [simulate current]
foreach quantity {i100k i1m} {
    if {![regexp "(?m)^$quantity (\\S+)\\s*$" $text -> measured($quantity)] || ![string is double -strict $measured($quantity)]} {
        error "pn: the core-current noise run gives no $quantity"
    }
}
set push1m [isf::push_term $pushing [expr {$measured(i1m) ** 2}] 1e6]
set push100k [isf::push_term $pushing [expr {$measured(i100k) ** 2}] 1e5]

figure tank_l1m_dbchz $tank1m
figure push_l1m_dbchz $push1m
figure push_l100k_dbchz $push100k
figure l1m_dbchz [isf::sum_db $tank1m $push1m]
figure l100k_dbchz [isf::sum_db $tank100k $push100k]
