# The whole check: own tests, the RTL testbench, then signoff on every configuration.
# Ends with one closing line of counts; exits non-zero when anything failed.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

# Runs a command with its output shown, and returns its exit code and output.
proc run {args} {
    set channel [open |[list {*}$args 2>@1] r]
    set output ""
    while {[gets $channel line] >= 0} {
        puts $line
        append output $line \n
    }
    set code 0
    if {[catch {close $channel} message options]} {
        set code 1
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            set code [lindex [dict get $options -errorcode] 2]
        }
    }
    return [list $code $output]
}

# Suites that close with their own counts
foreach suite {{tclsh tests/all.tcl} {make --no-print-directory logic-test}} {
    lassign [run {*}$suite] code output
    if {![regexp -line {(\d+) passed, (\d+) failed\s*$} $output -> suite_passed suite_failed]} {
        puts "test: '$suite' printed no counts"
        set suite_passed 0
        set suite_failed 1
    }

    # A suite that exits non-zero counts as failed even if its own counts say not.
    if {$code != 0 && $suite_failed == 0} {
        set suite_failed 1
    }
    incr passed $suite_passed
    incr failed $suite_failed
}

# Sign-off, one configuration at a time
puts "PENDING (signoff/pending):"
set pending [open signoff/pending r]
foreach line [split [read $pending] \n] {
    if {[string trim $line] ne "" && ![string match "#*" [string trim $line]]} {
        puts "  $line"
    }
}
close $pending
foreach config [lsort [glob signoff/*.toml]] {
    if {[string match *.limits.toml $config]} {
        continue
    }
    lassign [run signoff run $config] code output
    if {$code == 0} {
        incr passed
    } else {
        incr failed
    }
}

puts "test: $passed passed, $failed failed"
exit [expr {$failed > 0}]
