package require tcltest
namespace import -force ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] tcl extracted.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc pairOf {instances} {
    foreach instance $instances {
        if {[lindex $instance 2] eq "sg13_lv_pmos"} {
            return $instance
        }
    }
}

test number-suffixes {SPICE suffixes scale a number} -body {
    lmap text {2.38u 0.38p 1.6097m 3e-15 5meg 0.05f} {format %.4g [extracted::number $text]}
} -result {2.38e-06 3.8e-13 0.00161 3e-15 5e+06 5e-17}

test number-garbled {a word that is no number fails} -body {
    extracted::number w=2u
} -returnCodes error -match glob -result {*is not a number*}

test merge-known {two fingers in opposite orientations add their width and their areas by side} -body {
    set devices [extracted::instances [slurp [file join $cases extracted_core.spice]]]
    lassign [pairOf [extracted::merge [extracted::active $devices]]] name nodes model parameters
    list $nodes [dict get $parameters w] [dict get $parameters ng] \
        [format %.3g [dict get $parameters ad]] [format %.3g [dict get $parameters as]]
} -result {{tankp tankn source vdd} 1e-05 2 5e-12 5e-12}

test merge-both-orders {the totals on each diffusion net are the same whichever finger comes first} -body {
    set devices [extracted::instances [slurp [file join $cases extracted_core.spice]]]
    set reversed [concat [lrange $devices 1 1] [lrange $devices 0 0] [lrange $devices 2 end]]
    set sides {}
    foreach list [list $devices $reversed] {
        lassign [pairOf [extracted::merge $list]] name nodes model parameters
        set tankpSide [expr {[lindex $nodes 0] eq "tankp" ? "ad" : "as"}]
        lappend sides [format %.3g [dict get $parameters $tankpSide]]
    }
    set sides
} -result {5e-12 5e-12}

test dummy-dropped {a transistor with every terminal on one net is dropped} -body {
    set devices [extracted::instances [slurp [file join $cases extracted_core.spice]]]
    lmap instance [extracted::active $devices] {lindex $instance 0}
} -result {X0 X1 X3 X4 X5}

test chain-merged {two resistor segments joined by a net of their own become one of the summed length} -body {
    set devices [extracted::instances [slurp [file join $cases extracted_core.spice]]]
    lassign [extracted::chains $devices] merged removed
    set resistor [lsearch -inline -index 2 $merged rhigh]
    list [lindex $resistor 1] [format %.3g [extracted::number [dict get [lindex $resistor 3] l]]] $removed
} -result {{bias source vss} 5e-05 middle}

test wired-netlist {every tank branch gets its series resistor, and small or orphaned coupling goes} -body {
    set output [file join [temporaryDirectory] cell_sim.spice]
    extracted::main [file join $cases extracted_core.spice] [file join $cases extracted_schematic.spice] \
        [file join $cases extracted_wires.txt] $output
    set text [slurp $output]
    list [regexp -all -line {^Rwire} $text] [regexp -line {^Rwire\d+ tankn tankn__wire\d+ 2$} $text] \
        [regexp {Cw0 } $text] [regexp {Cw1 } $text] [regexp {Cw2 } $text] [regexp {X2 } $text]
} -result {3 1 1 0 0 0}

test wires-garbled {a wires line without its resistance fails} -body {
    extracted::main [file join $cases extracted_core.spice] [file join $cases extracted_schematic.spice] \
        [file join $cases extracted_wires_garbled.txt] [file join [temporaryDirectory] garbled.spice]
} -returnCodes error -match glob -result {*is not NET INSTANCE OHMS*}

test wires-missing-branch {a device on a tank net without a wiring resistance fails} -body {
    set wires [file join [temporaryDirectory] short_wires.txt]
    set channel [open $wires w]
    puts $channel "tankp Mpair 0.5\ntankn Mpair 2.0"
    close $channel
    extracted::main [file join $cases extracted_core.spice] [file join $cases extracted_schematic.spice] \
        $wires [file join [temporaryDirectory] short.spice]
} -returnCodes error -match glob -result {*no wiring resistance for X5 on tankp*}

test missing-file {a missing extraction fails} -body {
    extracted::main [file join $cases no_such.spice] [file join $cases extracted_schematic.spice] \
        [file join $cases extracted_wires.txt] [file join [temporaryDirectory] none.spice]
} -returnCodes error -match glob -result {*no file*}

test schematic-name {a merged transistor with one schematic match takes its name, and only then} -body {
    set schematic [extracted::instances [slurp [file join $cases extracted_schematic.spice]]]
    set merged [extracted::merge [extracted::instances [slurp [file join $cases extracted_core.spice]]]]
    set twin [list X9 [list source tankn tankp vdd] sg13_lv_pmos {w 5u l 0.13u}]
    set other [list X8 [list tankp bias source vdd] sg13_lv_pmos {w 5u l 0.13u}]
    lmap device [extracted::names [concat $merged [list $twin $other]] $schematic] {lindex $device 0}
} -result {XMpair X2 X3 X4 X5 X9 X8}
