package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib transfer.tcl]
source [file join $root benches transfer.tcl]
set cases [file join $root tests cases]

# SYNTHETIC TRIANGLE
# A triangle between vb and va at slope, answered delay_top after the va crossing and
# delay_bottom after the vb crossing, with ctrl following chg. runts lists {start width}
# pulses laid on ctrl.
proc triangle {args} {
    set options [dict merge {
        vdd 1.8 va 0.8 vb 0.45 slope 0.1e6 delay_top 20e-9 delay_bottom 30e-9
        vx 0.0665 wake 0.5e-6 first 2.0005e-6 stop 90e-6 step 1e-9 runts {}
    } $args]
    dict with options {}
    set over_top [expr {$slope * $delay_top}]
    set over_bottom [expr {$slope * $delay_bottom}]
    set half [expr {($va - $vb + $over_top + $over_bottom) / $slope}]
    set names {time power_up ctrl chg vtri vref va_buf vb_buf vx}
    foreach name $names {
        set column($name) {}
    }
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set tau [expr {fmod($t - $first + 100 * $half, 2 * $half)}]
        if {$tau < $half} {
            set chg 0.0
            set vtri [expr {$va + $over_top - $slope * $tau}]
            set vref $vb
        } else {
            set chg $vdd
            set vtri [expr {$vb - $over_bottom + $slope * ($tau - $half)}]
            set vref $va
        }
        set ctrl $chg
        foreach {start width} $runts {
            if {$t >= $start && $t < $start + $width} {
                set ctrl [expr {$vdd - $ctrl}]
            }
        }
        lappend column(time) $t
        lappend column(power_up) [expr {$t >= $wake ? $vdd : 0.0}]
        lappend column(ctrl) $ctrl
        lappend column(chg) $chg
        lappend column(vtri) $vtri
        lappend column(vref) $vref
        lappend column(va_buf) $va
        lappend column(vb_buf) $vb
        lappend column(vx) $vx
    }
    return [array get column]
}

set good [transfer::figures [triangle runts {0.2e-6 50e-9 10.1e-6 50e-9 14e-6 150e-9}] 1.8]

test transfer-1 {count is NP periods of the sample clock} -body {
    format %.2f [dict get $good count]
} -result [format %.2f [expr {8 * 32e6 * 2 * (0.355 / 0.1e6)}]]

test transfer-2 {levels and overshoot} -body {
    list [format %.2f [dict get $good dv_buf_mv]] [format %.0f [dict get $good overshoot_mv]] \
        [format %.2f [dict get $good vx_mv]]
} -result {350.00 5 66.50}

test transfer-3 {delays keep their crossings apart} -body {
    list [format %.1f [dict get $good delay_top_ns]] [format %.1f [dict get $good delay_bottom_ns]]
} -result {20.0 30.0}

test transfer-4 {delays swap with the circuit} -body {
    set figures [transfer::figures [triangle delay_top 30e-9 delay_bottom 20e-9] 1.8]
    list [format %.1f [dict get $figures delay_top_ns]] [format %.1f [dict get $figures delay_bottom_ns]]
} -result {30.0 20.0}

test transfer-5 {a 50 ns pulse after wake-up is a runt, one before it and a 150 ns pulse are not} -body {
    dict get $good runts
} -result 1

test transfer-6 {even periods do not scatter} -body {
    expr {[dict get $good scatter_pct] < 1e-3}
} -result 1

test transfer-7 {too few periods after MEASURE entry fail} -body {
    transfer::figures [triangle stop 60e-6] 1.8
} -returnCodes error -match glob -result {*fewer than 8 periods*}

test transfer-8 {no wake-up fails} -body {
    transfer::figures [triangle wake 1.0] 1.8
} -returnCodes error -match glob -result {*power_up never rises*}

# TRIM
set kelvin 273.15
proc ideal {a b temps} {
    set sweep {}
    foreach temp $temps {
        lappend sweep $temp [expr {$a / ($temp + 273.15) + $b}]
    }
    return $sweep
}
set temps {-40 0 27 70 85}

test trim-1 {A/T + B trims to zero everywhere} -body {
    set worst [trim::worst [trim::residuals [ideal 4e5 -300 $temps] 0 70]]
    expr {abs([lindex $worst 1]) < 1e-9}
} -result 1

test trim-2 {ten counts high at -40 C read 1.35 C cold} -body {
    set sweep [ideal 4e5 -300 $temps]
    lset sweep 1 [expr {[lindex $sweep 1] + 10}]
    set expected [expr {4e5 / (4e5 / 233.15 + 10) - 233.15}]
    set residual [dict get [trim::residuals $sweep 0 70] -40]
    list [format %.3f $residual] [format %.3f $expected]
} -result {-1.351 -1.351}

test trim-3 {trim points in either order} -body {
    set sweep [ideal 4e5 -300 $temps]
    lset sweep 1 [expr {[lindex $sweep 1] + 10}]
    expr {[dict get [trim::residuals $sweep 0 70] -40] == [dict get [trim::residuals $sweep 70 0] -40]}
} -result 1

test trim-4 {worst picks the largest magnitude in both orders} -body {
    list [trim::worst {-40 0.5 85 -0.9}] [trim::worst {85 -0.9 -40 0.5}]
} -result {{85 -0.9} {85 -0.9}}

test trim-5 {a missing trim point fails} -body {
    trim::residuals {-40 1700 27 1500 85 1200} 0 70
} -returnCodes error -match glob -result {*no point at 0 C*}

test trim-6 {a garbled count fails} -body {
    trim::residuals {-40 1700 0 x 70 1300} 0 70
} -returnCodes error -match glob -result {*not a temperature and a count*}

test trim-7 {an odd list fails} -body {
    trim::residuals {-40 1700 0} 0 70
} -returnCodes error -match glob -result {*pairs*}

# SWEEP OF RUNS
test runs-1 {an ideal sweep leaves no residual in any part} -body {
    set runs [transfer_run::collect [file join $cases transfer_runs]]
    set worst 0.0
    dict for {part residuals} [transfer_run::parts [dict get $runs {tt 1}]] {
        set worst [expr {max($worst, abs([lindex [trim::worst $residuals] 1]))}]
    }
    list [dict keys $runs] [expr {$worst < 1e-6}]
} -result {{{tt 1}} 1}

test runs-2 {a garbled figure fails} -body {
    transfer_run::collect [file join $cases transfer_garbled]
} -returnCodes error -match glob -result {*has no figure vx_mv*}

test runs-4 {a run without the post script's figures fails} -setup {
    set folder [makeDirectory no_post]
    file mkdir [file join $folder spec transfer tt_temp_0]
    file copy [file join $cases transfer_runs spec transfer tt_temp_0 run.sp] \
        [file join $folder spec transfer tt_temp_0 run.sp]
} -body {
    transfer_run::collect $folder
} -cleanup {
    removeDirectory no_post
} -returnCodes error -match glob -result {*has no post.log*}

test runs-3 {a folder without runs fails} -body {
    transfer_run::collect [makeDirectory empty_runs]
} -returnCodes error -match glob -result {*no runs*}

cleanupTests
