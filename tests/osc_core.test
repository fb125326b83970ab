package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib osc_core.tcl]

# A triangle of the given period between 0.45 and 0.76 V, chg high on the rising ramp,
# with {start width} runts laid on chg. The triangle starts at phase 0.3 of a period.
proc wave {period {runts {}} {stop 75e-6}} {
    set step 5e-9
    foreach name {time chg vtri} {
        set column($name) {}
    }
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {fmod($t / $period + 0.3, 1.0)}]
        if {$phase < 0.5} {
            set chg 1.8
            set vtri [expr {0.45 + 0.62 * $phase}]
        } else {
            set chg 0.0
            set vtri [expr {0.76 - 0.62 * ($phase - 0.5)}]
        }
        foreach {start width} $runts {
            if {$t >= $start && $t < $start + $width} {
                set chg [expr {1.8 - $chg}]
            }
        }
        lappend column(time) $t
        lappend column(chg) $chg
        lappend column(vtri) $vtri
    }
    return [array get column]
}

test osc-1 {period from vtri and no runts on a clean wave} -body {
    set figures [osc_core::figures [wave 6.5e-6] 1.8]
    list [format %.3f [dict get $figures period_us]] [dict get $figures chg_runts]
} -result {6.500 0}

test osc-2 {runts after the settled point count, one before it does not} -body {
    set figures [osc_core::figures [wave 6.5e-6 {12e-6 40e-9 41e-6 30e-9 52e-6 90e-9 60e-6 150e-9}] 1.8]
    list [format %.3f [dict get $figures period_us]] [dict get $figures chg_runts]
} -result {6.500 2}

test osc-3 {a runt on chg does not move the period} -body {
    set clean [osc_core::figures [wave 7.25e-6] 1.8]
    set runty [osc_core::figures [wave 7.25e-6 {45e-6 20e-9 47e-6 20e-9}] 1.8]
    expr {[dict get $clean period_us] == [dict get $runty period_us]}
} -result 1

test osc-4 {too few periods after the settled point fail} -body {
    osc_core::figures [wave 12e-6 {} 70e-6] 1.8
} -returnCodes error -match glob -result {*fewer than 5 vtri rises*}

test osc-5 {a table without vtri fails} -body {
    osc_core::figures [dict remove [wave 6.5e-6] vtri] 1.8
} -returnCodes error -match glob -result {*no column vtri*}

cleanupTests
