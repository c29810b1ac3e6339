package require tcltest
namespace import -force ::tcltest::*

test scratch-outside-tree {tests write into a folder outside the project, not into its root} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set scratch [file normalize [temporaryDirectory]]
    list [expr {$scratch eq $root}] [expr {[string first $root/ $scratch/] == 0}] [file writable $scratch]
} -result {0 0 1}
