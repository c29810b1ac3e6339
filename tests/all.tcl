# runs every *.test file and ends with the line "N passed, N failed"
# a test named in misses.txt is a known miss: it is counted and listed, and fails nothing else

package require tcltest
namespace import ::tcltest::*
configure -verbose {error} -testdir [file dirname [file normalize [info script]]]

# a fresh folder for the files that tests write, outside the tree
set scratchRoot [expr {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch [file join $scratchRoot vco_tests_[pid]_[clock microseconds]]
if {[file exists $scratch]} {
    error "all.tcl: $scratch exists already"
}
file mkdir $scratch
configure -tmpdir $scratch

set known {}
set channel [open [file join [testsDirectory] misses.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^([^#\s]\S*)} $line -> name]} {
        lappend known $name
    }
}
close $channel

# record the name of each failing test
set failedTests {}
rename ::tcltest::test ::tcltest::CountedTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::CountedTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failedTests $name
    }
}

foreach file [lsort [glob -directory [testsDirectory] *.test]] {
    source $file
}

set unexpected {}
foreach name $failedTests {
    if {$name in $known} {
        puts "known miss: $name"
    } else {
        lappend unexpected $name
    }
}
foreach name $known {
    if {$name ni $failedTests} {
        puts "known miss that now passes (take it off misses.txt): $name"
        lappend unexpected $name
    }
}
if {[llength $unexpected]} {
    puts "failed: [join $unexpected {, }]"
}
puts "$::tcltest::numTests(Passed) passed, $::tcltest::numTests(Failed) failed"
file delete -force $scratch
exit [expr {[llength $unexpected] > 0 || $::tcltest::numTests(Total) == 0}]
