# phase-noise estimate of the whole VCO at one corner (a command bench)
# usage: tclsh tcl/pn.tcl ln|lp ?tank?, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set; tank
# prints the tank term alone at every recorded Vtune and at the codes nearest 2402 and 2480 MHz
# every figure it prints is an estimate: ngspice has no periodic noise analysis

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here isf.tcl]
source [file join $here runs.tcl]

set mode [lindex $argv 0]
set kind [expr {[llength $argv] > 1 ? [lindex $argv 1] : "pn"}]
if {[llength $argv] > 2} {
    error "pn: too many arguments: $argv"
}
if {$mode ni {ln lp}} {
    error "pn: the mode is ln or lp, not '$mode'"
}
if {$kind ni {pn tank}} {
    error "pn: the second argument is tank or nothing, not '$kind'"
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

# 32 held phases read within 0.02 dB of 64 at tt in both modes and at ff_cold in low-noise mode
set noisePhases 32
set coilInductance 5.2e-9
set target 2.44e9
set channelTargets {2.402e9 2.48e9}

# CI takes every term at the two Vtune values where the record (make tank-record) at typical shows the
# total worst, worst first. It injects at the first and scales the sensitivity by the swing's charge at
# the second, and takes the flicker and tail shares at the first alone, where the record shows them
# largest. The record injects at each of tunes and at the channel-end codes.
set tankTunes [dict get {ln {0.35 0.15} lp {0.35 0.6}} $mode]
set holdInductance 100
set landingStride 4

# recorded tuning points; slow-path steps and the settled window after the settling window has closed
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
    set probes "v(xvco.tankp) v(xvco.tankn) v(xvco.gate_lp) v(xvco.gate_ln) v(xvco.xcore.vargp) v(xvco.xcore.vargn) v(xvco.source)"
    deck $name $parameters [join [list $extra ".control" "set wr_singlescale" "set wr_vecnames" \
        "save $probes" "tran 2p $stop $from 10p" "wrdata $name.txt $probes" ".endc"] \n]
    simulate $name
    lassign [columns $name] times positive negative gateLow gateHigh varactorP varactorN source
    set difference [lmap p $positive n $negative {expr {$p - $n}}]
    return [list $times $difference $positive $negative $gateLow $gateHigh $varactorP $varactorN $source]
}

# band code nearest a target at Vtune 0.6 V: code 4, then a jump by the expected band step, then a walk
# towards the target; every code run is kept, so later targets reuse it
set frequencies {}
set waves {}

proc visit {code} {
    global frequencies waves range steadyStop steadyFrom
    if {![dict exists $frequencies $code]} {
        set run [settled search_$code [list code $code rng $range] $steadyStop $steadyFrom]
        dict set waves $code $run
        dict set frequencies $code [measure::carrier [lindex $run 0] [lindex $run 1]]
    }
    return [dict get $frequencies $code]
}

proc nearest_code {goal} {
    global frequencies
    set bandStep 0.018
    set ratio [expr {[visit 4] / $goal - 1}]
    set code [expr {min(7, max(0, 4 + round($ratio / $bandStep)))}]
    while {![dict exists $frequencies $code]} {
        set ratio [expr {[visit $code] / $goal - 1}]
        set code [expr {$code + ($ratio > 0 ? 1 : -1)}]
        if {$code < 0 || $code > 7} {
            break
        }
    }
    return [lindex [lsort -real -index 1 [lmap {candidate frequency} $frequencies {
        list $candidate [expr {abs($frequency - $goal)}]}]] 0 0]
}

# one settled cycle from a run of settled: the held phases start at a rising crossing of the
# differential tank voltage, where the sensitivity's phase starts too
proc cycle_of {run} {
    global coilInductance steadyFrom
    lassign $run times difference positive negative gateLow gateHigh varactorP varactorN source
    set edges [measure::crossings $times $difference 0 rise]
    if {[llength $edges] < 8} {
        error "pn: [llength $edges] rising crossings, too few for a settled cycle"
    }
    set period [expr {([lindex $edges end] - [lindex $edges end-5]) / 5.0}]
    set swing [expr {[measure::amplitude $times $difference] / 2}]
    set start [lindex $edges 1]
    return [dict create times $times positive $positive negative $negative varactorP $varactorP \
        varactorN $varactorN source $source period $period frequency [expr {1.0 / $period}] start $start \
        holdLow [measure::at $times $gateLow $start] holdHigh [measure::at $times $gateHigh $start] \
        charge [expr {$swing / (pow(2 * acos(-1) / $period, 2) * $coilInductance)}]]
}

# sensitivity in rad/C at 16 phases from charge injections, one a window, at phase k/16 of the cycle
# that starts the window, because the frequency still drifts by about 0.01 % in 25 ns; the run with the
# single charge, when asked for, shows that the response is linear
proc sensitivity_at {suffix parameters cycle linearity} {
    global settle window phases
    set period [dict get $cycle period]
    set stop [expr {$settle + ($phases + 1) * $window}]
    lassign [settled plan$suffix $parameters $stop [expr {$settle - 20e-9}]] planTimes planDifference
    set planEdges [measure::crossings $planTimes $planDifference 0 rise]
    set windows {}
    set times {}
    for {set index 0} {$index < $phases} {incr index} {
        set start [expr {$settle + $index * $window}]
        set at [lsearch -real -bisect $planEdges $start]
        set edge [lindex $planEdges $at]
        set next [lindex $planEdges [expr {$at + 1}]]
        lappend windows $edge
        lappend times [expr {$edge + ($next - $edge) * $index / double($phases)}]
    }

    # runs with no charge, one charge and twice that charge; all share the same breakpoints
    set charge [expr {0.01 * [dict get $cycle charge]}]
    set shifts {}
    foreach scale [expr {$linearity ? "0 1 2" : "0 2"}] {
        set points {0 0}
        foreach time $times {
            set peak [expr {$scale * $charge / 2e-12}]
            lappend points [expr {$time - 2e-12}] 0 $time $peak [expr {$time + 2e-12}] 0
        }
        set source "iinject xvco.tankn xvco.tankp pwl([join $points { }])"
        lassign [settled inject${suffix}_$scale $parameters $stop [expr {$settle - 20e-9}] $source] runTimes runDifference
        set runEdges [measure::crossings $runTimes $runDifference 0 rise]
        if {$scale == 0} {
            set referenceEdges $runEdges
            foreach time $times start $windows index [lsearch -all $times *] {
                set phase [expr {($time - [isf::nearest $runEdges $start $period]) / $period * 2 * acos(-1)}]
                set planned [expr {2 * acos(-1) * $index / double($phases)}]
                if {abs($phase - $planned) > 0.05} {
                    error "pn: an injection landed [format %.3f [expr {$phase - $planned}]] rad off its phase"
                }
            }
        } else {
            dict set shifts $scale [isf::shifts $referenceEdges $runEdges $windows $period]
        }
    }
    set double [lmap shift [dict get $shifts 2] {expr {$shift / (2 * $charge)}}]
    set result [dict create sensitivity $double]
    if {$linearity} {
        set worst 0.0
        foreach shift [dict get $shifts 1] two $double {
            set worst [expr {max($worst, abs($two - $shift / $charge))}]
        }
        set largest [tcl::mathfunc::max {*}[lmap value $double {expr {abs($value)}}]]
        dict set result linearity [expr {100 * $worst / $largest}]
    }
    return $result
}

# noise at the held phases of a settled cycle, tank nodes and tail gates held. The varactor gates and the
# common source node are held through inductors, open at the carrier and at the offsets, so their noise
# still reaches the tank; a voltage source on source would short the tail's noise. Each phase lists every
# device's share of the differential current at the carrier (white) and at 100 kHz, 1 MHz and 10 MHz.
proc held {name parameters cycle sensitivity {full 1}} {
    global noisePhases holdInductance landingStride folder splitDevices
    dict with cycle {}
    set body [list "vholdp xvco.tankp 0 dc 0 ac 1" "vholdn xvco.tankn 0 dc 0" \
        "vholdl xvco.gate_lp 0 $holdLow" "vholdh xvco.gate_ln 0 $holdHigh" \
        "lholdvp xvco.xcore.vargp holdvp 1" "vholdvp holdvp 0 dc 0" \
        "lholdvn xvco.xcore.vargn holdvn 1" "vholdvn holdvn 0 dc 0" \
        "lholds xvco.source holds $holdInductance" "vholds holds 0 dc 0" \
        "hsensep sensep 0 vholdp 1" "hsensen sensen 0 vholdn 1" ".option itl1=1000 noopiter" ".control" "set width=1000"]
    set targets {}
    set signs {}
    for {set index 0} {$index < $noisePhases} {incr index} {
        set time [expr {$start + $period * $index / double($noisePhases)}]
        set held [measure::at $times $source $time]
        set p [measure::at $times $positive $time]
        set n [measure::at $times $negative $time]
        lappend targets $held
        lappend signs [expr {$p >= $n ? 1 : -1}]
        lappend body "alter vholdp dc = $p" "alter vholdn dc = $n" \
            "alter vholdvp dc = [measure::at $times $varactorP $time]" \
            "alter vholdvn dc = [measure::at $times $varactorN $time]" "alter vholds dc = $held"
        if {!$full} {
            lappend body "noise v(sensep, sensen) vholdp lin 1 $frequency $frequency" \
                "let density = onoise_spectrum" "echo phase $index \$&density" "destroy all"
            continue
        }
        if {$index % $landingStride == 0} {
            lappend body "op" "echo landed $index \$&v(xvco.source) \$&i(vholds)" "destroy all"
        }

        # 10 MHz sets each device's white floor near DC, which the flicker excess is taken over. It lies
        # well under the coil's R-L corner (about 200 MHz), so a series branch's current at the tank
        # nodes is still its DC value there; the pair's flicker corner reaches about 4 MHz, so the floor
        # takes out the 1/f share left at 10 MHz. The deck's wide lines keep ngspice from wrapping
        # a device's three values.
        lappend body "noise v(sensep, sensen) vholdp lin 1 $frequency $frequency 1" "setplot noise1" \
            "print line all > ${name}_white_$index.txt" "destroy all" \
            "noise v(sensep, sensen) vholdp dec 1 100k 10meg 1" "setplot noise1" \
            "print line all > ${name}_offset_$index.txt" "destroy all"
    }
    lappend body ".endc"
    deck $name $parameters [join $body \n]
    set text [simulate $name]

    # ngspice falls back to a transient operating point when Newton fails, and that leaves the held
    # nodes off their targets. The direct Newton from the junction start fails at every held phase (tt
    # and ss_cold alike), so noopiter goes straight to gmin stepping, which reaches the same point two to
    # five times sooner. The Newton limit still bounds gmin stepping's solves: at 100 steps, before
    # noopiter, ngspice fell back to a transient point at some phases at ss_cold, at 1000 it did not.
    set channel [open [file join $folder $name.err]]
    set notes [read $channel]
    close $channel
    if {[regexp {(?i)transient op started} $notes]} {
        error "pn: $name: an operating point fell back to a transient one"
    }
    if {!$full} {
        set whites {}
        for {set index 0} {$index < $noisePhases} {incr index} {
            if {![regexp "(?m)^phase $index (\\S+)\\s*$" $text -> density] || ![string is double -strict $density]} {
                error "pn: $name gives no noise density at phase $index"
            }
            lappend whites [expr {$density * $density / 4}]
        }
        return [dict create whites $whites white1m [isf::tank_term $sensitivity $whites 1e6] \
            white100k [isf::tank_term $sensitivity $whites 1e5]]
    }

    # landing of the held source node and the current its hold carries in place of the source capacitor
    set landing 0.0
    set current 0.0
    for {set index 0} {$index < $noisePhases} {incr index $landingStride} {
        if {![regexp "(?m)^landed $index (\\S+) (\\S+)\\s*$" $text -> value through] || \
                ![string is double -strict $value] || ![string is double -strict $through]} {
            error "pn: $name gives no operating point of source at phase $index"
        }
        set landing [expr {max($landing, abs($value - [lindex $targets $index]))}]
        set current [expr {max($current, abs($through))}]
    }
    if {$landing > 1e-3} {
        error "pn: $name holds source [format %.1f [expr {$landing * 1e3}]] mV off its running value"
    }

    # (ip - in) / 2 is the current between the tank nodes, so each density is a quarter of the output's
    set whites {}
    set roots {}
    set tails {}
    set devices {}
    set clipped {}
    for {set index 0} {$index < $noisePhases} {incr index} {
        set white [isf::read_devices [file join $folder ${name}_white_$index.txt] [list $frequency]]
        set offset [isf::read_devices [file join $folder ${name}_offset_$index.txt] {1e5 1e6 1e7}]
        if {$index == 0} {
            set devices [lsort [dict keys $offset]]
            if {[lsort [dict keys $white]] ne $devices} {
                error "pn: $name lists other devices at the carrier than at the offsets"
            }
        } elseif {[lsort [dict keys $offset]] ne $devices || [lsort [dict keys $white]] ne $devices} {
            error "pn: $name lists other devices at phase $index than at phase 0"
        }
        set total 0.0
        foreach device $devices {
            set total [expr {$total + [lindex [dict get $white $device] 0] ** 2 / 4}]
            set split [expr {[regexp {^onoise_[a-z]\.(.*)\.[^.]+$} $device -> path] && $path in $splitDevices}]
            set sign [expr {$split ? [lindex $signs $index] : 1}]
            lassign [lmap value [dict get $offset $device] {expr {$value ** 2 / 4}}] near far base
            set floor [isf::white_floor $far $base 1e6 1e7]
            foreach offsetValue {1e5 1e6} density [list $near $far] {
                set count 0
                dict lappend roots [list $offsetValue $device] [isf::root_excess $density $floor $sign count]
                if {$count && $offsetValue == 1e6} {
                    dict incr clipped $device
                }
                if {$split} {
                    dict lappend tails [list $offsetValue $device] [isf::root_excess $density 0 $sign]
                }
            }
        }
        lappend whites $total
        file delete [file join $folder ${name}_white_$index.txt] [file join $folder ${name}_offset_$index.txt]
    }
    set result [dict create landing $landing current $current whites $whites clipped $clipped]
    foreach offsetValue {1e5 1e6} label {100k 1m} {
        set sources [lmap device $devices {dict get $roots [list $offsetValue $device]}]
        set tailSources {}
        dict for {key values} $tails {
            if {[lindex $key 0] == $offsetValue} {
                lappend tailSources $values
            }
        }
        if {[llength $tailSources] == 0} {
            error "pn: $name lists no device of the tail"
        }
        set white [isf::tank_term $sensitivity $whites $offsetValue]
        set flicker [isf::flicker_term $sensitivity $sources $offsetValue]
        set tail [isf::flicker_term $sensitivity $tailSources $offsetValue]
        dict set result white$label $white
        dict set result flicker$label $flicker
        dict set result tank$label [isf::sum_db $white $flicker]
        dict set result tail$label $tail
    }
    return $result
}

proc shown {value} {
    expr {max($value, -999.0)}
}

# the tank term at one point, printed with its parts
proc tank_point {label parameters cycle sensitivity} {
    global noisePhases folder
    set point [held held_$label $parameters $cycle $sensitivity]
    figure tank_l1m_${label}_dbchz [dict get $point tank1m]
    figure white_l1m_${label}_dbchz [dict get $point white1m]
    figure flicker_l1m_${label}_dbchz [shown [dict get $point flicker1m]]
    figure tank_l100k_${label}_dbchz [dict get $point tank100k]
    figure flicker_l100k_${label}_dbchz [shown [dict get $point flicker100k]]
    figure tail_l1m_${label}_dbchz [shown [dict get $point tail1m]]
    figure source_hold_${label}_mv [expr {[dict get $point landing] * 1e3}]
    figure source_current_${label}_ma [expr {[dict get $point current] * 1e3}]

    # devices quieter at 1 MHz than their white floor near DC, listed with how many phases
    set clipped [dict get $point clipped]
    figure clipped_${label} [dict size $clipped]
    set channel [open [file join $folder clipped_$label.txt] w]
    puts $channel "# device, held phases of $noisePhases where its excess at 1 MHz was negative and clipped at zero"
    dict for {device count} $clipped {
        puts $channel "$device $count"
    }
    close $channel
    return $point
}

# sensitivity scaled from the injected one by the charge of the swing
proc scaled {sensitivity from to} {
    lmap value $sensitivity {expr {$value * [dict get $from charge] / [dict get $to charge]}}
}

set splitDevices [isf::split_devices $env(SIGNOFF_NETLIST) {vco_core xvco.xcore vco_bias xvco.xbias}]
set code [nearest_code $target]
set parameters [list code $code rng $range]
set main [cycle_of [dict get $waves $code]]
figure code $code
figure freq_mhz [expr {[dict get $main frequency] / 1e6}]

# sensitivity from injections of its own at one point, resampled to the held phases
proc inject {name label parameters cycle linearity} {
    global noisePhases
    set injected [sensitivity_at _$label $parameters $cycle $linearity]
    set rms [expr {[isf::rms [dict get $injected sensitivity]] * [dict get $cycle charge]}]
    figure $name $rms
    if {$linearity} {
        figure isf_linearity_pct [dict get $injected linearity]
    }
    dict set injected rms $rms
    dict set injected sensitivity [isf::resample [dict get $injected sensitivity] $noisePhases]
    return $injected
}

# slow paths to the frequency: the core current (pushing) and the varactor-gate common mode, each from
# two separate settled runs, with their noise from .noise at the DC point
set slowGroups {tail {xvco.gate_lp xvco.gate_ln} varactor {xvco.xcore.vargp xvco.xcore.vargn}}

# a run from the DC point, measured once the settling window has closed; the tail and varactor gates
# must hold within the drift limit over the measurement, or the run is not settled
proc steady {name parameters extra} {
    global steadyFrom steadyStop slowGroups driftLimit folder
    set probes {xvco.tankp xvco.tankn xvco.gate_lp xvco.gate_ln xvco.xcore.vargp xvco.xcore.vargn xvco.varbias xvco.source}
    deck $name $parameters [join [list $extra ".control" "set wr_singlescale" "set wr_vecnames" \
        "save $probes i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2)" \
        "tran 2p $steadyStop $steadyFrom 10p" \
        "let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)" \
        "let vout = v(xvco.tankp) - v(xvco.tankn)" \
        "wrdata $name.txt vout core [join [lmap probe $probes {string cat v( $probe )}]]" \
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
    set run [list $times $vout]
    foreach probe {xvco.tankp xvco.tankn xvco.gate_lp xvco.gate_ln xvco.xcore.vargp xvco.xcore.vargn xvco.source} {
        lappend run [dict get $nodes $probe]
    }
    return [dict create frequency [measure::carrier $times $vout] \
        core [measure::mean $times [dict get $nodes core] $first $last] \
        varbias [measure::mean $times [dict get $nodes xvco.varbias] $first $last] run $run]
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

# the slow terms at one point; each figure is a difference from the nominal run, whose settled cycle
# also serves the held phases
proc slow_terms {label parameters} {
    global pushStep gateStep
    set runs {}
    foreach {run extra irefv} [list \
            nominal {} 50e-6 \
            iref_up {} [expr {50e-6 * (1 + $pushStep)}] \
            gate_up "igate 0 xvco.varbias dc $gateStep" 50e-6] {
        dict set runs $run [steady ${run}_$label [dict merge $parameters [list irefv $irefv]] $extra]
    }
    set pushing [expr {([dict get $runs iref_up frequency] - [dict get $runs nominal frequency]) / \
        ([dict get $runs iref_up core] - [dict get $runs nominal core])}]
    set gateShift [expr {[dict get $runs gate_up varbias] - [dict get $runs nominal varbias]}]
    if {abs($gateShift) < 1e-3} {
        error "pn: the varbias offset moved it by only [format %.3g [expr {$gateShift * 1e3}]] mV at $label"
    }
    set gate [expr {([dict get $runs gate_up frequency] - [dict get $runs nominal frequency]) / $gateShift}]
    set noise [densities noise_$label $parameters]
    set result [dict create cycle [cycle_of [dict get $runs nominal run]] pushing $pushing gate $gate \
        push1m [isf::fm_term $pushing [dict get $noise i1m] 1e6] gate1m [isf::fm_term $gate [dict get $noise g1m] 1e6] \
        push100k [isf::fm_term $pushing [dict get $noise i100k] 1e5] gate100k [isf::fm_term $gate [dict get $noise g100k] 1e5]]
    figure pushing_${label}_mhz_per_ma [expr {$pushing / 1e9}]
    figure gate_${label}_mhz_per_v [expr {$gate / 1e6}]
    figure core_noise_${label}_pa [expr {sqrt([dict get $noise i1m]) * 1e12}]
    figure gate_noise_${label}_nv [expr {sqrt([dict get $noise g1m]) * 1e9}]
    figure push_l1m_${label}_dbchz [dict get $result push1m]
    figure gate_l1m_${label}_dbchz [dict get $result gate1m]
    return $result
}

# the record: the tank term at every Vtune and at the channel-end codes, each with injections of its own
if {$kind eq "tank"} {
    set rows {}
    foreach tune $tunes {
        set label [string map {. {}} $tune]
        set here [dict merge $parameters [list vt $tune]]
        set slow [slow_terms $label $here]
        set cycle [dict get $slow cycle]
        figure freq_${label}_mhz [expr {[dict get $cycle frequency] / 1e6}]
        set injected [inject isf_rms_$label $label $here $cycle [expr {$tune == 0.6}]]
        set point [tank_point $label $here $cycle [dict get $injected sensitivity]]
        lappend rows [list $code [expr {$target / 1e6}] $tune $cycle $point $injected $slow]
        if {$tune == 0.6} {
            set centre [lindex $rows end]
        }
    }
    foreach goal $channelTargets {
        set channelCode [nearest_code $goal]
        figure code_[expr {round($goal / 1e6)}] $channelCode
        if {$channelCode == $code} {
            lappend rows [lreplace $centre 0 1 $channelCode [expr {$goal / 1e6}]]
            continue
        }
        set label [format "c%d_06" $channelCode]
        set here [list code $channelCode rng $range vt 0.6]
        set slow [slow_terms $label $here]
        set cycle [dict get $slow cycle]
        figure freq_${label}_mhz [expr {[dict get $cycle frequency] / 1e6}]
        set injected [inject isf_rms_$label $label $here $cycle 0]
        set point [tank_point $label $here $cycle [dict get $injected sensitivity]]
        lappend rows [list $channelCode [expr {$goal / 1e6}] 0.6 $cycle $point $injected $slow]
    }

    set channel [open [file join $folder tank.txt] w]
    puts $channel "# code target_mhz vtune_v carrier_mhz tank_l1m white_l1m flicker_l1m tank_l100k flicker_l100k tail_l1m push_l1m gate_l1m total_l1m total_l100k (dBc/Hz) source_hold_mv source_current_ma isf_rms"
    foreach row $rows {
        lassign $row rowCode goal tune cycle point injected slow
        set total1m [isf::sum_db [dict get $point tank1m] [dict get $slow push1m] [dict get $slow gate1m]]
        set total100k [isf::sum_db [dict get $point tank100k] [dict get $slow push100k] [dict get $slow gate100k]]
        puts $channel [format "%d %.0f %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.2f %.4f %.3f %.4f" $rowCode $goal $tune \
            [expr {[dict get $cycle frequency] / 1e6}] [dict get $point tank1m] [dict get $point white1m] \
            [shown [dict get $point flicker1m]] [dict get $point tank100k] [shown [dict get $point flicker100k]] \
            [shown [dict get $point tail1m]] [dict get $slow push1m] [dict get $slow gate1m] $total1m $total100k \
            [expr {[dict get $point landing] * 1e3}] [expr {[dict get $point current] * 1e3}] [dict get $injected rms]]
    }
    puts $channel [format "# injection linearity %.2f %% at code %d, Vtune 0.6 V" [dict get [lindex $centre 5] linearity] $code]

    # what CI's scaling by the swing's charge would give, from the worst Vtune's injections
    set tuneRows [lrange $rows 0 [llength $tunes]-1]
    set worst [lindex $tuneRows 0]
    foreach row $tuneRows {
        if {[dict get [lindex $row 4] tank1m] > [dict get [lindex $worst 4] tank1m]} {
            set worst $row
        }
    }
    lassign $worst - - worstTune worstCycle - worstInjected
    foreach row $tuneRows {
        lassign $row - - tune cycle point
        if {$tune == $worstTune} {
            continue
        }
        set scaledWhite [isf::tank_term [scaled [dict get $worstInjected sensitivity] $worstCycle $cycle] [dict get $point whites] 1e6]
        puts $channel [format "# Vtune %.2f V: white part %.2f dBc/Hz scaled from the injections at %.2f V, %+.2f dB against its own" \
            $tune $scaledWhite $worstTune [expr {$scaledWhite - [dict get $point white1m]}]]
    }
    close $channel
    exit 0
}

# every term at the two Vtune values of tankTunes: the slow paths from settled runs, then the tank term
# with the injections at the first
set cycles {}
set slow1m {}
set slow100k {}
set slopes {}
foreach tune $tankTunes {
    set label [string map {. {}} $tune]
    set slow [slow_terms $label [dict merge $parameters [list vt $tune]]]
    dict set cycles $tune [dict get $slow cycle]
    dict set slopes $tune [list [dict get $slow pushing] [dict get $slow gate]]
    dict set slow1m $tune [list [dict get $slow push1m] [dict get $slow gate1m]]
    dict set slow100k $tune [list [dict get $slow push100k] [dict get $slow gate100k]]
}

# the tank term at the first in full, at the second white with the first's flicker and tail shares
set first [lindex $tankTunes 0]
set injected [inject isf_rms [string map {. {}} $first] [dict merge $parameters [list vt $first]] [dict get $cycles $first] 0]
set tankPoints {}
set points1m {}
set points100k {}
foreach tune $tankTunes {
    set label [string map {. {}} $tune]
    set cycle [dict get $cycles $tune]
    set here [scaled [dict get $injected sensitivity] [dict get $cycles $first] $cycle]
    figure freq_${label}_mhz [expr {[dict get $cycle frequency] / 1e6}]
    if {$tune == $first} {
        set point [tank_point $label [dict merge $parameters [list vt $tune]] $cycle $here]
    } else {
        set point [held held_$label [dict merge $parameters [list vt $tune]] $cycle $here 0]
        foreach part {flicker1m flicker100k tail1m tail100k landing current} {
            dict set point $part [dict get $tankPoints $first $part]
        }
        foreach band {1m 100k} {
            dict set point tank$band [isf::sum_db [dict get $point white$band] [dict get $point flicker$band]]
        }
        figure tank_l1m_${label}_dbchz [dict get $point tank1m]
        figure white_l1m_${label}_dbchz [dict get $point white1m]
        figure tank_l100k_${label}_dbchz [dict get $point tank100k]
    }
    dict set point sensitivity $here
    dict set tankPoints $tune $point
    dict set points1m $tune [list [dict get $point tank1m] {*}[dict get $slow1m $tune]]
    dict set points100k $tune [list [dict get $point tank100k] {*}[dict get $slow100k $tune]]
    figure l1m_${label}_dbchz [isf::sum_db {*}[dict get $points1m $tune]]
    figure l100k_${label}_dbchz [isf::sum_db {*}[dict get $points100k $tune]]
}

# the row's figures at the worst tuning point. The tail's own noise near the carrier is counted twice,
# through the sensitivity's mean in the tank term and through the pushing; tail_twice_db is how much
# the total would fall with it counted once.
lassign [isf::worst $points1m] worst total
lassign [dict get $points1m $worst] tank push gate
set point [dict get $tankPoints $worst]
figure worst_vtune $worst
figure tank_l1m_dbchz $tank
figure flicker_l1m_dbchz [shown [dict get $point flicker1m]]
figure push_l1m_dbchz $push
figure gate_l1m_dbchz $gate
figure l1m_dbchz $total
set once [expr {pow(10, $total / 10.0) - pow(10, [dict get $point tail1m] / 10.0)}]
figure tail_twice_db [expr {$once > 0 ? $total - 10 * log10($once) : 99.0}]
lassign [isf::worst $points100k] worst100k total100k
set point100k [dict get $tankPoints $worst100k]
figure worst_vtune_100k $worst100k
figure flicker_l100k_dbchz [shown [dict get $point100k flicker100k]]
figure l100k_dbchz $total100k
set landing 0.0
dict for {tune tankPoint} $tankPoints {
    set landing [expr {max($landing, [dict get $tankPoint landing])}]
}
figure source_hold_mv [expr {$landing * 1e3}]

# noise against offset at the worst tuning point, for the record (make pn-offsets); the flicker share
# follows the power law through its values at 100 kHz and 1 MHz
lassign [dict get $slopes $worst] pushing gate
set label [string map {. {}} $worst]
set spectra {}
foreach quantity {core gate} {
    lassign [columns noise_${label}_$quantity] offsets densities
    dict set spectra $quantity $densities
}
set flickerNear [dict get $point flicker100k]
set flickerFar [dict get $point flicker1m]
set channel [open [file join $folder offsets.txt] w]
puts $channel "# offset_hz tank push gate total (dBc/Hz), Vtune $worst V, code $code, an estimate; tank with flicker"
foreach offset $offsets core [dict get $spectra core] gateNoise [dict get $spectra gate] {
    set tank [isf::tank_term [dict get $point sensitivity] [dict get $point whites] $offset]
    if {$flickerNear > -999 && $flickerFar > -999} {
        set flicker [expr {$flickerFar + ($flickerNear - $flickerFar) * log10(1e6 / $offset)}]
        set tank [isf::sum_db $tank $flicker]
    }
    set push [isf::fm_term $pushing [expr {$core ** 2}] $offset]
    set gateTerm [isf::fm_term $gate [expr {$gateNoise ** 2}] $offset]
    puts $channel [format "%.6g %.2f %.2f %.2f %.2f" $offset $tank $push $gateTerm [isf::sum_db $tank $push $gateTerm]]
}
close $channel
