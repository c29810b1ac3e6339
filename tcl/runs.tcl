# decks of a command bench: the cells through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then a hookup
# from bench/ with the given parameters; the caller sets folder, bench and tag

# a deck: the cells, the harness with the given parameters, and the analysis
proc deck {name parameters body {hookup harness}} {
    global env folder bench tag
    set lines [list "$tag $name" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
    set values [dict merge {vt 0.6 code 4 rng 1 en0 1 ten 5n irefv 50u} $parameters]
    lappend lines ".param [join [lmap {key value} $values {string cat $key = $value}]]"
    lappend lines ".include [file join $bench $hookup.inc]" $body ".end"
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# runs decks in the run folder, side by side, one ngspice thread each; any ngspice error,
# failed measure or time-step stop is fatal
proc simulate {args} {
    global folder tag
    set here [pwd]
    cd $folder
    set pipes {}
    foreach name $args {
        dict set pipes $name [open "|ngspice -b $name.sp > $name.log 2> $name.err" w]
    }
    cd $here
    set results {}
    dict for {name pipe} $pipes {
        set failed [catch {close $pipe} message]
        set log [file join $folder $name.log]
        set errors [file join $folder $name.err]

        # stderr goes to a file of its own, so that its notes never split a line of the results
        set text {}
        foreach path [list $log $errors] {
            set channel [open $path]
            append text [read $channel] \n
            close $channel
        }
        if {$failed} {
            error "$tag: ngspice failed on $name: $message; see $log and $errors"
        }
        foreach pattern {{(?im)^\s*error\y.*$} {(?i)timestep too small.*} {(?im)^.*measure.*failed.*$}} {
            if {[regexp $pattern $text found]} {
                error "$tag: $name: $found"
            }
        }
        set channel [open $log]
        lappend results [read $channel]
        close $channel
    }
    return [expr {[llength $args] == 1 ? [lindex $results 0] : $results}]
}
