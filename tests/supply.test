package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib supply.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SYNTHETIC RUN
# ctrl falls first at start and then after each period, with 1 ns edges and a high half of
# each period. Periods come from period, with single ones replaced by index in odd.
proc run {args} {
    set options [dict merge {
        supply 1.8 wake 0.5e-6 start 12e-6 period 6.6e-6 count 16 odd {}
    } $args]
    dict with options {}
    set edge 0.5e-9
    set high $supply

    set points [list 0.0 0.0 $high]
    lappend points [expr {$wake - $edge}] 0.0 $high [expr {$wake + $edge}] $supply $high
    set fall $start
    for {set i 0} {$i < $count} {incr i} {
        set length [expr {[dict exists $odd $i] ? [dict get $odd $i] : $period}]
        lappend points [expr {$fall - $edge}] $supply $high [expr {$fall + $edge}] $supply 0.0
        set rise [expr {$fall + $length / 2}]
        lappend points [expr {$rise - $edge}] $supply 0.0 [expr {$rise + $edge}] $supply $high
        set fall [expr {$fall + $length}]
    }
    lappend points [expr {$fall - $edge}] $supply $high [expr {$fall + $edge}] $supply 0.0

    set table [dict create time {} supply {} power_up {} ctrl {}]
    foreach {time power_up ctrl} $points {
        dict lappend table time $time
        dict lappend table supply $supply
        dict lappend table power_up $power_up
        dict lappend table ctrl $ctrl
    }
    return $table
}

proc runs {low typical high} {
    dict create \
        low [run supply 1.62 period $low] \
        typical [run supply 1.8 period $typical] \
        high [run supply 1.98 period $high]
}

# PERIOD CHANGE

test supply-change {the change spans the longest and shortest period} -body {
    set figures [supply::figures [runs 6.60e-6 6.64e-6 6.68e-6] 1.8]
    list [near [dict get $figures period_low_us] 6.60 1e-9] \
        [near [dict get $figures period_typical_us] 6.64 1e-9] \
        [near [dict get $figures period_high_us] 6.68 1e-9] \
        [near [dict get $figures period_change_pct] [expr {100 * 0.08 / 6.64}] 1e-9]
} -result {1 1 1 1}

test supply-change-falling {a period that falls with the supply gives the same change} -body {
    set figures [supply::figures [runs 6.68e-6 6.64e-6 6.60e-6] 1.8]
    near [dict get $figures period_change_pct] [expr {100 * 0.08 / 6.64}] 1e-9
} -result 1

test supply-change-typical-extreme {the typical period can be an extreme} -body {
    set rising [supply::figures [runs 6.62e-6 6.66e-6 6.60e-6] 1.8]
    set falling [supply::figures [runs 6.60e-6 6.66e-6 6.62e-6] 1.8]
    list [near [dict get $rising period_change_pct] [expr {100 * 0.06 / 6.66}] 1e-9] \
        [near [dict get $falling period_change_pct] [expr {100 * 0.06 / 6.66}] 1e-9]
} -result {1 1}

# COUNTED PERIODS

test supply-window {the count is the eight periods from the first edge after MEASURE entry} -body {
    # MEASURE entry falls at 25.5 us, so edges 3 to 11 are counted: periods 2 and 11 lie
    # just outside the count, period 3 inside it.
    set table [run odd {2 9e-6 3 7.4e-6 11 9e-6}]
    set first [supply::first_counted $table]
    lassign [supply::period $table $first] level mean
    list $first $level [near $mean [expr {(7 * 6.6e-6 + 7.4e-6) / 8}] 1e-15]
} -result {3 1.8 1}

test supply-same-edge {the typical supply's window is kept by index at the other supplies} -body {
    # At the low supply the oscillator starts 1.5 us later, so its own first counted edge
    # would be edge 2, and period 2 would enter its count.
    set tables [runs 6.6e-6 6.6e-6 6.6e-6]
    dict set tables low [run supply 1.62 start 13.5e-6 odd {2 7.4e-6}]
    set figures [supply::figures $tables 1.8]
    list [near [dict get $figures period_low_us] 6.6 1e-9] \
        [near [dict get $figures period_change_pct] 0.0 1e-9]
} -result {1 1}

test supply-edges-before-wake {ctrl edges before power_up are not counted} -body {
    # With power_up at 12.2 us the edge at 12 us is dropped and MEASURE entry moves to 37.2 us.
    set table [run wake 12.2e-6 start 12e-6 odd {3 7.4e-6}]
    set first [supply::first_counted $table]
    list $first [near [lindex [supply::period $table $first] 1] 6.6e-6 1e-15]
} -result {3 1}

test supply-threshold {edges are taken at half the run's own supply} -body {
    set table [run supply 1.98 period 6.5e-6]
    lassign [supply::period $table [supply::first_counted $table]] level mean
    list $level [near $mean 6.5e-6 1e-15]
} -result {1.98 1}

# BAD RUNS

test supply-no-measure {a run whose oscillator stops before MEASURE entry fails} -body {
    supply::first_counted [run count 2]
} -returnCodes error -match glob -result {*no ctrl edge after MEASURE entry*}

test supply-short {a run that stops before the last counted edge fails} -body {
    set table [run count 10]
    supply::period $table [supply::first_counted $table]
} -returnCodes error -match glob -result {*fewer than 12 falling ctrl edges*}

test supply-short-other {a supply that stops before the typical window ends fails} -body {
    set tables [runs 6.6e-6 6.6e-6 6.6e-6]
    dict set tables high [run supply 1.98 count 10]
    supply::figures $tables 1.8
} -returnCodes error -match glob -result {*fewer than 12 falling ctrl edges after power_up at 1.98 V*}

test supply-no-wake {a run where power_up never rises fails} -body {
    set table [run]
    dict set table power_up [lrepeat [llength [dict get $table time]] 0.0]
    supply::first_counted $table
} -returnCodes error -match glob -result {*power_up never rises*}

test supply-missing-column {a table without ctrl fails} -body {
    set table [run]
    dict unset table ctrl
    supply::first_counted $table
} -returnCodes error -match glob -result {*no column ctrl*}

test supply-missing-table {a missing supply fails} -body {
    supply::figures [dict remove [runs 6.6e-6 6.6e-6 6.6e-6] high] 1.8
} -returnCodes error -match glob -result {*no table for the high supply*}

test supply-swapped {tables in the wrong order of supply fail} -body {
    set tables [runs 6.6e-6 6.6e-6 6.6e-6]
    set low [dict get $tables low]
    dict set tables low [dict get $tables high]
    dict set tables high $low
    supply::figures $tables 1.8
} -returnCodes error -match glob -result {*not above*}

# POST SCRIPT

proc write_table {path table} {
    set channel [open $path w]
    puts $channel [join [dict keys $table] " "]
    set columns [dict values $table]
    for {set row 0} {$row < [llength [lindex $columns 0]]} {incr row} {
        set line {}
        foreach column $columns {
            lappend line [lindex $column $row]
        }
        puts $channel [join $line " "]
    }
    close $channel
}

proc post {folder} {
    set command [list env SIGNOFF_DIR=$folder SIGNOFF_VDD=1.8 \
        [info nameofexecutable] [file join $::root benches post.tcl] supply]
    set code [catch {exec {*}$command 2>@1} output]
    list $code $output
}

test supply-post {post.tcl reads one table for each supply} -setup {
    set folder [makeDirectory supply_run]
    dict for {name table} [runs 6.60e-6 6.64e-6 6.68e-6] {
        write_table [file join $folder supply_$name.dat] $table
    }
} -body {
    lassign [post $folder] code output
    list $code [regexp -line {^period_change_pct = 1\.20482$} $output] \
        [regexp -line {^period_typical_us = 6\.64$} $output]
} -cleanup {
    removeDirectory supply_run
} -result {0 1 1}

test supply-post-missing {post.tcl fails when one table is missing} -setup {
    set folder [makeDirectory supply_part]
    dict for {name table} [runs 6.60e-6 6.64e-6 6.68e-6] {
        if {$name ne "high"} {
            write_table [file join $folder supply_$name.dat] $table
        }
    }
} -body {
    post $folder
} -cleanup {
    removeDirectory supply_part
} -match glob -result {1 *cannot read*supply_high.dat*}

test supply-post-garbled {post.tcl fails on a garbled table} -setup {
    set folder [makeDirectory supply_garbled]
    dict for {name table} [runs 6.60e-6 6.64e-6 6.68e-6] {
        write_table [file join $folder supply_$name.dat] $table
    }
    file copy -force [file join $::root tests cases table_garbled.dat] [file join $folder supply_low.dat]
} -body {
    post $folder
} -cleanup {
    removeDirectory supply_garbled
} -match glob -result {1 *supply_low.dat*non-numeric*}

cleanupTests
