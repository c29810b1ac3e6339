# the drawn core as simulated: Magic's finger-by-finger extraction with the fingers of each device
# merged, and the drawn tank wiring in series with every branch on the tank nets
# usage: tclsh tcl/extracted.tcl EXTRACTED SCHEMATIC WIRES OUTPUT

namespace eval extracted {
    variable transistors {sg13_lv_nmos sg13_lv_pmos}
}

# a SPICE number with its scale suffix
proc extracted::number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> value suffix]} {
        error "extracted: '$text' is not a number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {$value * $scale}]
}

# instances of a netlist's first subcircuit: a list of {name nodes model parameters}, the parameters a dict
proc extracted::instances {text} {
    variable transistors
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^[xX]} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters {}
        set positional {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        if {[llength $positional] < 2} {
            error "extracted: '$line' has no model"
        }
        set model [lindex $positional end]
        set nodes [lrange $positional 0 end-1]
        if {$model in $transistors && [llength $nodes] != 4} {
            error "extracted: transistor [lindex $words 0] has [llength $nodes] nodes, not 4"
        }
        lappend result [list [lindex $words 0] $nodes $model $parameters]
    }
    return $result
}

# the fingers of each transistor merged: equal model, gate, bulk, length and finger width, and the
# same two diffusion nets in either order; areas and perimeters add, the width adds, ng counts fingers
proc extracted::merge {instances} {
    variable transistors
    set groups {}
    set order {}
    set others {}
    foreach instance $instances {
        lassign $instance name nodes model parameters
        if {$model ni $transistors} {
            lappend others $instance
            continue
        }
        lassign $nodes drain gate source bulk
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "extracted: transistor $name has no $key"
            }
        }
        set fingers [expr {[dict exists $parameters ng] ? [dict get $parameters ng] : 1}]
        set finger [format %.4g [expr {[number [dict get $parameters w]] / $fingers}]]
        set key [list $model $gate $bulk [lsort [list $drain $source]] [dict get $parameters l] $finger]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name drain $drain gate $gate source $source bulk $bulk \
                model $model l [dict get $parameters l] w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        set same [expr {$drain eq [dict get $group drain]}]
        foreach {mine theirs} [list ad [expr {$same ? "ad" : "as"}] as [expr {$same ? "as" : "ad"}] \
                pd [expr {$same ? "pd" : "ps"}] ps [expr {$same ? "ps" : "pd"}]] {
            if {[dict exists $parameters $theirs]} {
                dict set group $mine [expr {[dict get $group $mine] + [number [dict get $parameters $theirs]]}]
            }
        }
        dict set group w [expr {[dict get $group w] + [number [dict get $parameters w]]}]
        dict set group ng [expr {[dict get $group ng] + $fingers}]
        dict set groups $key $group
    }
    set merged {}
    foreach key $order {
        set group [dict get $groups $key]
        set parameters [dict create w [format %.6g [dict get $group w]] l [dict get $group l] ng [dict get $group ng]]
        foreach area {ad as pd ps} {
            dict set parameters $area [format %.6g [dict get $group $area]]
        }
        dict set parameters pre_layout 0
        lappend merged [list [dict get $group name] [list [dict get $group drain] [dict get $group gate] \
            [dict get $group source] [dict get $group bulk]] [dict get $group model] $parameters]
    }
    return [concat $merged $others]
}

# a merged transistor takes the schematic's name where exactly one schematic transistor has its model,
# gate, bulk and diffusion nets, so that benches can read a device's operating point by one name in
# the schematic and in the drawn core
proc extracted::names {instances schematic} {
    variable transistors
    set candidates {}
    foreach instance $schematic {
        lassign $instance name nodes model
        if {$model in $transistors} {
            lassign $nodes drain gate source bulk
            dict lappend candidates [list $model $gate $bulk [lsort [list $drain $source]]] $name
        }
    }
    set taken [lmap instance $instances {lindex $instance 0}]
    set result {}
    foreach instance $instances {
        lassign $instance name nodes model parameters
        if {$model in $transistors} {
            lassign $nodes drain gate source bulk
            set key [list $model $gate $bulk [lsort [list $drain $source]]]
            if {[dict exists $candidates $key] && [llength [dict get $candidates $key]] == 1} {
                set given [lindex [dict get $candidates $key] 0]
                if {$given ni $taken} {
                    lappend taken $given
                    set name $given
                }
            }
        }
        lappend result [list $name $nodes $model $parameters]
    }
    return $result
}

# shorted dummies dropped: a transistor whose four terminals are one net carries nothing
proc extracted::active {instances} {
    variable transistors
    set result {}
    foreach instance $instances {
        lassign $instance name nodes model
        if {$model in $transistors && [llength [lsort -unique $nodes]] == 1} {
            continue
        }
        lappend result $instance
    }
    return $result
}

# chains of resistor segments merged: an inner net that joins exactly two segments of one model and
# width, and no other device, is removed and the lengths add; returns {instances removedNets}
proc extracted::chains {instances} {
    set resistors {rhigh rppd}
    set uses {}
    foreach instance $instances {
        foreach node [lsort -unique [lrange [lindex $instance 1] 0 1]] {
            dict lappend uses $node [lindex $instance 0]
        }
        lassign $instance name nodes model
        if {$model ni $resistors} {
            foreach node [lrange $nodes 2 end] {
                dict lappend uses $node $name
            }
        }
    }
    set byName {}
    foreach instance $instances {
        dict set byName [lindex $instance 0] $instance
    }
    set removed {}
    set changed 1
    while {$changed} {
        set changed 0
        dict for {node names} $uses {
            if {[llength $names] != 2 || [regexp {^(vdd|vss|0)$} $node]} {
                continue
            }
            lassign $names first second
            if {![dict exists $byName $first] || ![dict exists $byName $second] || $first eq $second} {
                continue
            }
            lassign [dict get $byName $first] name1 nodes1 model1 parameters1
            lassign [dict get $byName $second] name2 nodes2 model2 parameters2
            if {$model1 ni $resistors || $model1 ne $model2 || [lindex $nodes1 2] ne [lindex $nodes2 2]
                    || [number [dict get $parameters1 w]] != [number [dict get $parameters2 w]]} {
                continue
            }
            set outer1 [lindex [lsearch -inline -all -not -exact [lrange $nodes1 0 1] $node] 0]
            set outer2 [lindex [lsearch -inline -all -not -exact [lrange $nodes2 0 1] $node] 0]
            if {$outer1 eq "" || $outer2 eq ""} {
                continue
            }
            set length [expr {[number [dict get $parameters1 l]] + [number [dict get $parameters2 l]]}]
            dict set parameters1 l [format %.6g $length]
            dict set byName $name1 [list $name1 [list $outer1 $outer2 [lindex $nodes1 2]] $model1 $parameters1]
            dict unset byName $name2
            dict set uses $outer2 [lmap use [dict get $uses $outer2] {expr {$use eq $name2 ? $name1 : $use}}]
            dict unset uses $node
            lappend removed $node
            set changed 1
            break
        }
    }
    set result {}
    foreach instance $instances {
        if {[dict exists $byName [lindex $instance 0]]} {
            lappend result [dict get $byName [lindex $instance 0]]
        }
    }
    return [list $result $removed]
}

# how a device sits on a net, with the net itself as *: transistors by gate, bulk and the two
# diffusions in either order, other devices by their nodes in order
proc extracted::signature {model nodes net} {
    variable transistors
    set marked [lmap node $nodes {expr {$node eq $net ? "*" : $node}}]
    if {$model in $transistors} {
        lassign $marked drain gate source bulk
        return [list $model $gate $bulk [lsort [list $drain $source]]]
    }
    return [list $model $marked]
}

# wiring resistance of each branch: a dict of {net signature} to the ohms of every schematic
# instance of that signature, from lines NET INSTANCE OHMS
proc extracted::branches {wires schematic} {
    set devices {}
    foreach instance $schematic {
        lassign $instance name nodes model
        dict set devices [string range $name 1 end] [list $model $nodes]
    }
    set result {}
    set count 0
    foreach line [split $wires \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 2]] || [lindex $line 2] < 0} {
            error "extracted: '$line' is not NET INSTANCE OHMS"
        }
        lassign $line net name ohms
        if {![dict exists $devices $name]} {
            error "extracted: the schematic has no instance $name"
        }
        lassign [dict get $devices $name] model nodes
        if {$net ni $nodes} {
            error "extracted: $name has no terminal on $net"
        }
        dict lappend result [list $net [signature $model $nodes $net]] $ohms
        incr count
    }
    if {$count == 0} {
        error "extracted: no wiring resistances"
    }
    return $result
}

# every device on a wired net gets its branch resistance in series; devices of one signature share
# their schematic instances' resistances one to one when the counts agree, else in parallel
proc extracted::wire {instances branches} {
    set nets [lsort -unique [lmap key [dict keys $branches] {lindex $key 0}]]
    set members {}
    foreach instance $instances {
        lassign $instance name nodes model
        foreach net $nets {
            if {$net in $nodes} {
                dict lappend members [list $net [signature $model $nodes $net]] $name
            }
        }
    }
    dict for {key names} $members {
        if {![dict exists $branches $key]} {
            error "extracted: no wiring resistance for [join $names {, }] on [lindex $key 0] ([lindex $key 1])"
        }
    }
    dict for {key ohms} $branches {
        if {![dict exists $members $key]} {
            error "extracted: the layout has no device on [lindex $key 0] like [lindex $key 1]"
        }
    }

    set assigned {}
    dict for {key names} $members {
        set ohms [lsort -real [dict get $branches $key]]
        set names [lsort -dictionary $names]
        if {[llength $ohms] == [llength $names]} {
            foreach name $names value $ohms {
                dict set assigned [list [lindex $key 0] $name] $value
            }
        } else {
            set conductance [tcl::mathop::+ {*}[lmap value $ohms {expr {1.0 / max($value, 1e-6)}}]]
            foreach name $names {
                dict set assigned [list [lindex $key 0] $name] [expr {[llength $names] / $conductance}]
            }
        }
    }

    set result {}
    set resistors {}
    set index 0
    foreach instance $instances {
        lassign $instance name nodes model parameters
        foreach net $nets {
            if {[dict exists $assigned [list $net $name]]} {
                set inner ${net}__wire$index
                lappend resistors "Rwire$index $net $inner [format %.4g [dict get $assigned [list $net $name]]]"
                set nodes [lmap node $nodes {expr {$node eq $net ? $inner : $node}}]
                incr index
            }
        }
        lappend result [list $name $nodes $model $parameters]
    }
    return [list $result $resistors]
}

proc extracted::main {extractedPath schematicPath wiresPath outputPath {smallest 0.1e-15}} {
    foreach path [list $extractedPath $schematicPath $wiresPath] {
        if {![file readable $path]} {
            error "extracted: no file $path"
        }
    }
    set channel [open $extractedPath]
    set text [read $channel]
    close $channel
    set channel [open $schematicPath]
    set schematic [instances [read $channel]]
    close $channel
    set channel [open $wiresPath]
    set branches [branches [read $channel] $schematic]
    close $channel

    set devices [instances $text]
    if {[llength $devices] == 0} {
        error "extracted: $extractedPath holds no devices"
    }
    lassign [chains [active $devices]] devices removed
    lassign [wire [names [merge $devices] $schematic] $branches] devices resistors

    set lines [list "* vco_core extracted by Magic, fingers merged and tank wiring added by tcl/extracted.tcl"]
    foreach line [split $text \n] {
        if {[regexp {^\.subckt} $line]} {
            lappend lines $line
            foreach device $devices {
                lassign $device name nodes model parameters
                lappend lines "$name [join $nodes] $model [join [lmap {key value} $parameters {string cat $key = $value}]]"
            }
            lappend lines {*}$resistors
        } elseif {[regexp {^[cC]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            # coupling under 0.1 fF is left out: it holds under 0.5% of the wiring capacitance
            # and a quarter of the run time, and nets removed with a resistor chain lose theirs
            if {$first ni $removed && $second ni $removed && [number $value] >= $smallest} {
                lappend lines $line
            }
        } elseif {[regexp {^[rR]} $line]} {
            if {[lindex $line 1] ni $removed} {
                lappend lines $line
            }
        } elseif {[regexp {^\.ends} $line]} {
            lappend lines $line
        } elseif {![regexp {^[xX*]} $line] && [string trim $line] ne ""} {
            error "extracted: unexpected line '$line'"
        }
    }
    set channel [open $outputPath w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "extracted.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tcl/extracted.tcl EXTRACTED SCHEMATIC WIRES OUTPUT"
        exit 2
    }
    extracted::main {*}$argv
}
