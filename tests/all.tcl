# Runs every tests/*.test file and ends with one closing line of counts.
package require tcltest

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken [file tail $path]
        continue
    }
    incr passed $pass
    incr failed $fail
    incr failed $skip
}

foreach name $broken {
    puts "$name did not finish"
    incr failed
}
puts "tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
