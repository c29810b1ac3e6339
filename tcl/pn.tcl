# phase-noise estimate of the whole VCO at one corner (a command bench)
# usage: tclsh tcl/pn.tcl ln|lp, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set
# every figure it prints is an estimate: ngspice has no periodic noise analysis

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here isf.tcl]
source [file join $here runs.tcl]

set mode [lindex $argv 0]
if {$mode ni {ln lp}} {
    error "pn: the mode is ln or lp, not '$mode'"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        error "pn: $name is not set"
    }
}
set tag pn
set folder $env(SIGNOFF_DIR)
set bench [file join [file dirname $here] bench]
set range [expr {$mode eq "ln" ? 1 : 0}]

# settling and injection plan; runs from the DC point open the settling window at the start
set settle 62e-9
set window 8e-9
set phases 16
set noisePhases 64
set coilInductance 5.2e-9
set target 2.44e9

# slow paths: tuning points, steps and the settled window after the settling window has closed
set tunes {0.15 0.35 0.6 0.8 1.05}
set pushStep 0.02
set gateStep 0.5e-6
set steadyFrom 60e-9
set steadyStop 72e-9
set driftLimit 1e-3

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc columns {name} {
    global folder
    lassign [measure::read_columns [file join $folder $name.txt]] names columns
    return $columns
}

# a settled run that writes both tank nodes, the tail gates and the varactor gates
proc settled {name parameters stop from {extra {}}} {
    set probes "v(xvco.tankp) v(xvco.tankn) v(xvco.gate_lp) v(xvco.gate_ln) v(xvco.xcore.vargp) v(xvco.xcore.vargn)"
    deck $name $parameters [join [list $extra ".control" "set wr_singlescale" "set wr_vecnames" \
        "save $probes" "tran 2p $stop $from 10p" "wrdata $name.txt $probes" ".endc"] \n]
    simulate $name
    lassign [columns $name] times positive negative gateLow gateHigh varactorP varactorN
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    return [list $times $difference $positive $negative $gateLow $gateHigh $varactorP $varactorN]
}

# band code nearest the target at Vtune 0.6 V: code 4, then a jump by the expected band step, then
# a walk towards the target
set frequencies {}
set waves {}
set code 4
set bandStep 0.018
while {![dict exists $frequencies $code]} {
    lassign [settled search_$code [list code $code rng $range] $steadyStop $steadyFrom] times difference
    dict set waves $code [list $times $difference]
    dict set frequencies $code [measure::carrier $times $difference]
    set ratio [expr {[dict get $frequencies $code] / $target - 1}]
    if {[dict size $frequencies] == 1} {
        set next [expr {min(7, max(0, $code + round($ratio / $bandStep)))}]
    } else {
        set next [expr {$code + ($ratio > 0 ? 1 : -1)}]
    }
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
set swing [expr {[measure::amplitude $times $difference] / 2}]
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
        runTimes runDifference positive negative gateLow gateHigh varactorP varactorN
    set runEdges [measure::crossings $runTimes $runDifference 0 rise]
    if {$scale == 0} {
        set referenceEdges $runEdges
        set reference [list $runTimes $positive $negative $gateLow $gateHigh $varactorP $varactorN]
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

# differential noise current at 64 phases of the settled cycle, tank nodes and tail gates held;
# the varactor gates are held through 1 H, open at the carrier, so their noise still reaches the tank
lassign $reference runTimes positive negative gateLow gateHigh varactorP varactorN
set cycleEnd [lindex $referenceEdges [lsearch -real -bisect $referenceEdges [expr {$settle - 1e-9}]]]
set cycleStart [expr {$cycleEnd - $period}]
set holdLow [measure::at $runTimes $gateLow $cycleStart]
set holdHigh [measure::at $runTimes $gateHigh $cycleStart]
set body [list "vholdp xvco.tankp 0 dc 0 ac 1" "vholdn xvco.tankn 0 dc 0" \
    "vholdl xvco.gate_lp 0 $holdLow" "vholdh xvco.gate_ln 0 $holdHigh" \
    "lholdvp xvco.xcore.vargp holdvp 1" "vholdvp holdvp 0 dc 0" \
    "lholdvn xvco.xcore.vargn holdvn 1" "vholdvn holdvn 0 dc 0" \
    "hsensep sensep 0 vholdp 1" "hsensen sensen 0 vholdn 1" ".control"]
for {set index 0} {$index < $noisePhases} {incr index} {
    set time [expr {$cycleStart + $period * $index / double($noisePhases)}]
    lappend body "alter vholdp dc = [measure::at $runTimes $positive $time]" \
        "alter vholdn dc = [measure::at $runTimes $negative $time]" \
        "alter vholdvp dc = [measure::at $runTimes $varactorP $time]" \
        "alter vholdvn dc = [measure::at $runTimes $varactorN $time]" \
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
set heldNoise $noise

# slow paths to the frequency at every tuning point: the core current (pushing) and the varactor-gate
# common mode, each from two separate settled runs, with their noise from .noise at the DC point
set slowGroups {tail {xvco.gate_lp xvco.gate_ln} varactor {xvco.xcore.vargp xvco.xcore.vargn}}

# a run from the DC point, measured once the settling window has closed; the tail and varactor gates
# must hold within the drift limit over the measurement, or the run is not settled
proc steady {name parameters extra} {
    global steadyFrom steadyStop slowGroups driftLimit folder
    set probes {xvco.tankp xvco.tankn xvco.gate_lp xvco.gate_ln xvco.xcore.vargp xvco.xcore.vargn xvco.varbias}
    deck $name $parameters [join [list $extra ".control" "set wr_singlescale" "set wr_vecnames" \
        "save $probes i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2)" \
        "tran 2p $steadyStop $steadyFrom 10p" \
        "let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)" \
        "let vout = v(xvco.tankp) - v(xvco.tankn)" \
        "wrdata $name.txt vout core [join [lmap probe [lrange $probes 2 end] {string cat v( $probe )}]]" \
        ".endc"] \n]
    simulate $name
    set nodes [measure::read_record [file join $folder $name.txt]]
    set times [dict get $nodes time]
    set vout [dict get $nodes vout]
    dict for {group change} [measure::worst_drift $nodes vout $slowGroups] {
        if {abs($change) > $driftLimit} {
            error "pn: $name is not settled: the $group gates drift by [format %.2f [expr {$change * 1e3}]] mV"
        }
    }
    set edges [measure::crossings $times $vout 0 rise]
    set first [lindex $edges 0]
    set last [lindex $edges end]
    return [dict create frequency [measure::carrier $times $vout] \
        core [measure::mean $times [dict get $nodes core] $first $last] \
        varbias [measure::mean $times [dict get $nodes xvco.varbias] $first $last]]
}

# densities of the core current and of the gate common mode at the offsets, at the DC point
proc densities {name parameters} {
    set body [list "vcentre centre 0 dc 0 ac 1" "hcentre centre_sense 0 vcentre 1" \
        "egate gate_common 0 poly(2) xcore.vargp 0 xcore.vargn 0 0 0.5 0.5" ".control"]
    foreach {quantity output offset} {i1m centre_sense 1meg i100k centre_sense 100k g1m gate_common 1meg g100k gate_common 100k} {
        lappend body "noise v($output) vcentre lin 1 $offset $offset" \
            "let density = onoise_spectrum" "echo $quantity \$&density" "destroy all"
    }

    # spectra from 10 kHz to 10 MHz for the record of noise against offset
    foreach {quantity output} {core centre_sense gate gate_common} {
        lappend body "noise v($output) vcentre dec 5 10k 10meg" "setplot noise1" "let density = onoise_spectrum" \
            "set wr_singlescale" "set wr_vecnames" "wrdata ${name}_$quantity.txt density" "destroy all"
    }
    lappend body ".endc"
    deck $name $parameters [join $body \n] pn_hookup
    set text [simulate $name]
    set result {}
    foreach quantity {i1m i100k g1m g100k} {
        if {![regexp "(?m)^$quantity (\\S+)\\s*$" $text -> value] || ![string is double -strict $value] || $value <= 0} {
            error "pn: $name gives no $quantity"
        }
        dict set result $quantity [expr {$value ** 2}]
    }
    return $result
}

set points1m {}
set points100k {}
set slopes {}
foreach tune $tunes {
    set label [string map {. {}} $tune]
    set here [dict merge $parameters [list vt $tune]]
    # three runs in place of four: each figure is a difference between two runs that differ in
    # its own input alone, so the pushing is taken with the varbias offset up and the gate
    # sensitivity with iref up
    set runs {}
    set up "igate 0 xvco.varbias dc $gateStep"
    set down "igate 0 xvco.varbias dc -$gateStep"
    foreach {run extra irefv} [list \
            high $up [expr {50e-6 * (1 + $pushStep)}] \
            iref_low $up [expr {50e-6 * (1 - $pushStep)}] \
            gate_low $down [expr {50e-6 * (1 + $pushStep)}]] {
        dict set runs $run [steady ${run}_$label [dict merge $here [list irefv $irefv]] $extra]
    }
    set pushing [expr {([dict get $runs high frequency] - [dict get $runs iref_low frequency]) / \
        ([dict get $runs high core] - [dict get $runs iref_low core])}]
    set gateShift [expr {[dict get $runs high varbias] - [dict get $runs gate_low varbias]}]
    if {abs($gateShift) < 1e-3} {
        error "pn: the varbias offset moved it by only [format %.3g [expr {$gateShift * 1e3}]] mV at Vtune $tune"
    }
    set gate [expr {([dict get $runs high frequency] - [dict get $runs gate_low frequency]) / $gateShift}]
    set noise [densities noise_$label $here]
    set push1m [isf::fm_term $pushing [dict get $noise i1m] 1e6]
    set gate1m [isf::fm_term $gate [dict get $noise g1m] 1e6]
    set push100k [isf::fm_term $pushing [dict get $noise i100k] 1e5]
    set gate100k [isf::fm_term $gate [dict get $noise g100k] 1e5]
    figure pushing_${label}_mhz_per_ma [expr {$pushing / 1e9}]
    figure gate_${label}_mhz_per_v [expr {$gate / 1e6}]
    figure core_noise_${label}_pa [expr {sqrt([dict get $noise i1m]) * 1e12}]
    figure gate_noise_${label}_nv [expr {sqrt([dict get $noise g1m]) * 1e9}]
    figure push_l1m_${label}_dbchz $push1m
    figure gate_l1m_${label}_dbchz $gate1m
    figure l1m_${label}_dbchz [isf::sum_db $tank1m $push1m $gate1m]
    dict set slopes $tune [list $pushing $gate]
    dict set points1m $tune [list $tank1m $push1m $gate1m]
    dict set points100k $tune [list $tank100k $push100k $gate100k]
}

# the row's figures at the worst tuning point; the tank term is taken at Vtune 0.6 V
lassign [isf::worst $points1m] worst total
lassign [dict get $points1m $worst] tank push gate
figure tank_l1m_dbchz $tank1m
figure worst_vtune $worst
figure push_l1m_dbchz $push
figure gate_l1m_dbchz $gate
figure l1m_dbchz $total
lassign [isf::worst $points100k] worst100k total100k
figure worst_vtune_100k $worst100k
figure l100k_dbchz $total100k

# noise against offset at the worst tuning point, for the record (make pn-offsets)
lassign [dict get $slopes $worst] pushing gate
set label [string map {. {}} $worst]
set spectra {}
foreach quantity {core gate} {
    lassign [columns noise_${label}_$quantity] offsets densities
    dict set spectra $quantity $densities
}
set channel [open [file join $folder offsets.txt] w]
puts $channel "# offset_hz tank push gate total (dBc/Hz), Vtune $worst V, code $code, an estimate"
foreach offset $offsets core [dict get $spectra core] gateNoise [dict get $spectra gate] {
    set tank [isf::tank_term $sensitivity $heldNoise $offset]
    set push [isf::fm_term $pushing [expr {$core ** 2}] $offset]
    set gateTerm [isf::fm_term $gate [expr {$gateNoise ** 2}] $offset]
    puts $channel [format "%.6g %.2f %.2f %.2f %.2f" $offset $tank $push $gateTerm [isf::sum_db $tank $push $gateTerm]]
}
close $channel
