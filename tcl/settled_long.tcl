# core current of a settled_long run: the mean over whole carrier cycles from 380 to 400 ns, and
# from 280 to 300 ns, before the tail gates let go; nominal is the core current in A
# usage: tclsh tcl/settled_long.tcl NOMINAL, with SIGNOFF_DIR set

source [file join [file dirname [info script]] measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# every column of a record from start to stop
proc part {nodes start stop} {
    set nodes [measure::from $nodes $start]
    set count 0
    foreach time [dict get $nodes time] {
        if {$time > $stop} {
            break
        }
        incr count
    }
    if {$count < 2} {
        error "settled_long: the record holds fewer than 2 samples from [format %.4g $start] to [format %.4g $stop] s"
    }
    return [dict map {name values} $nodes {lrange $values 0 [expr {$count - 1}]}]
}

set nominal [lindex $argv 0]
if {![string is double -strict $nominal] || $nominal <= 0} {
    error "settled_long: the nominal core current must be a positive number, not '$nominal'"
}
if {![info exists env(SIGNOFF_DIR)]} {
    error "settled_long: SIGNOFF_DIR is not set"
}
set nodes [measure::read_record [file join $env(SIGNOFF_DIR) settled_long.txt] 270e-9]
if {[lindex [dict get $nodes time] end] < 400e-9 * (1 - 1e-9)} {
    error "settled_long: the record ends at [format %.4g [lindex [dict get $nodes time] end]] s, before 400 ns"
}

set before [dict get [measure::worst_mean [part $nodes 280e-9 300e-9] vout {core core}] core]
set last [part $nodes 380e-9 400e-9]
set core [dict get [measure::worst_mean $last vout {core core}] core]
figure icore_300_ma [expr {$before * 1e3}]
figure icore_ma [expr {$core * 1e3}]
figure nominal_ma [expr {$nominal * 1e3}]
figure err_pct [expr {100 * abs($core - $nominal) / $nominal}]

# after the release at 300 ns the tail gates are on their own filters again
dict for {group change} [measure::worst_drift $last vout {tail {tail_lp tail_ln} varactor {varactor_p varactor_n}}] {
    figure ${group}_drift_mv [expr {$change * 1e3}]
}
