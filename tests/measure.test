package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib conversion.tcl]
set cases [file join $root tests cases]

# SYNTHETIC CONVERSION

# Value of a piecewise-linear list {t v t v ...} at time, held flat outside it.
proc pwl_at {points time} {
    set t0 [lindex $points 0]
    set v0 [lindex $points 1]
    if {$time <= $t0} {
        return $v0
    }
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $v0
}

proc step_points {points time from to} {
    upvar $points list
    lappend list [expr {$time - 0.5e-9}] $from [expr {$time + 0.5e-9}] $to
}

# A conversion whose triangle runs between vb and va at slope, with the
# comparator answering delay_top after the va crossing and delay_bottom after
# the vb crossing. The first slow_periods run at a slope lower by slow_factor.
proc synthetic {args} {
    set options [dict merge {
        vdd 1.8 va 0.8 vb 0.45 slope 0.08e6 delay_top 20e-9 delay_bottom 20e-9
        slow_periods 0 slow_factor 1.0 current 5e-6 code {} overflow 0
        oscillation 12e-6 wake 2e-6 sample 1e-6
    } $args]
    dict with options {}

    set times {0.0}
    set chg_points [list 0.0 $vdd]
    set vref_points [list 0.0 $va]
    set vtri_points [list 0.0 $vb $oscillation $vb]
    set power_points [list 0.0 0.0]
    step_points power_points $wake 0.0 $vdd
    set sample_points [list 0.0 0.0]
    step_points sample_points $sample 0.0 $vdd

    # Triangle and comparator
    set time $oscillation
    set level $vb
    set edge_count 0
    set stop [expr {$wake + 25e-6 + 12 * 2 * ($va - $vb) / $slope}]
    while {$time < $stop} {
        set rate [expr {$edge_count < 2 * $slow_periods ? $slope / $slow_factor : $slope}]
        set cross [expr {$time + ($va - $level) / $rate}]
        set turn [expr {$cross + $delay_top}]
        set level [expr {$va + $rate * $delay_top}]
        lappend vtri_points $turn $level
        step_points chg_points $turn $vdd 0.0
        step_points vref_points $turn $va $vb
        incr edge_count
        set time $turn

        set rate [expr {$edge_count < 2 * $slow_periods ? $slope / $slow_factor : $slope}]
        set cross [expr {$time + ($level - $vb) / $rate}]
        set turn [expr {$cross + $delay_bottom}]
        set level [expr {$vb - $rate * $delay_bottom}]
        lappend vtri_points $turn $level
        step_points chg_points $turn 0.0 $vdd
        step_points vref_points $turn $vb $va
        incr edge_count
        set time $turn
    }
    set end [expr {$time + 1e-6}]
    set idle_points [list 0.0 $vdd]
    step_points idle_points [expr {$sample + 0.2e-6}] $vdd 0.0
    step_points idle_points [expr {$end - 0.5e-6}] 0.0 $vdd

    foreach points [list $chg_points $vref_points $vtri_points $power_points $sample_points $idle_points] {
        foreach {t v} $points {
            lappend times $t
        }
    }
    lappend times $end
    set times [lsort -real -unique $times]

    set table [dict create time $times]
    foreach {name points} [list ctrl $chg_points chg $chg_points vref $vref_points \
            vtri $vtri_points power_up $power_points sample $sample_points idle $idle_points] {
        set values {}
        foreach t $times {
            lappend values [pwl_at $points $t]
        }
        dict set table $name $values
    }
    set flat {}
    foreach t $times {
        lappend flat $current
    }
    dict set table supply_current $flat

    # Clamp levels and tail margins; one tail follows vtri so that its value
    # at the crossings is known.
    foreach {name level} [list va $va vb $vb comparator_tail_p 0.3 buffer_n_tail 0.35 buffer_p_tail 0.4] {
        dict set table $name [lrepeat [llength $times] $level]
    }
    dict set table comparator_tail_n [dict get $table vtri]

    # Code bits, taken from the true count unless a code is given
    if {$code eq ""} {
        set period [expr {2 * (($va - $vb) / $slope + $delay_top + $delay_bottom) }]
        set code [expr {round(8 * $period * 32e6)}]
    }
    for {set bit 0} {$bit < 13} {incr bit} {
        set one [expr {$bit < 12 ? ($code >> $bit) & 1 : $overflow}]
        set level [expr {$one ? $vdd : 0.0}]
        set values {}
        foreach t $times {
            lappend values $level
        }
        dict set table q$bit $values
    }
    return $table
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# WAVEFORM PRIMITIVES

test crossings-rise {rising crossings of a triangle} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    waveform::crossings $times $values 0.25 rise
} -result {0.25 2.25}

test crossings-fall {falling crossings differ from rising ones} -body {
    waveform::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 fall
} -result {1.75 3.75}

test crossings-direction {an unknown direction fails} -body {
    waveform::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

test periods-known {periods of known edges} -body {
    waveform::periods {1.0 3.0 6.0}
} -result {2.0 3.0}

test later-known {edges after a time, strictly later} -body {
    waveform::later {1.0 2.0 3.0 4.0} 2.0
} -result {3.0 4.0}

test later-none {no edge after the time gives an empty list} -body {
    waveform::later {1.0 2.0} 5.0
} -result {}

test first-after-none {no edge after the time fails} -body {
    waveform::first_after {1.0 2.0} 5.0
} -returnCodes error -match glob -result {waveform: no edge after*}

test average-ramp {average of a ramp over part of it} -body {
    set value [waveform::average {0 10} {0 10} 2 4]
    near $value 3.0 1e-12
} -result 1

test integral-outside {a window outside the data fails} -body {
    waveform::integral {0 1} {1 1} 0.5 2
} -returnCodes error -match glob -result {*outside*}

# TABLE INPUT

test read-good {a well formed table} -body {
    set table [waveform::read [file join $cases table_good.dat]]
    list [waveform::column $table time] [waveform::column $table v(a)]
} -result {{0.0 1.0e-9 2.0e-9} {0.0 0.9 1.8}}

test read-missing {a missing file fails} -body {
    waveform::read [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a non-numeric field fails} -body {
    waveform::read [file join $cases table_garbled.dat]
} -returnCodes error -match glob -result {*non-numeric*}

test read-ragged {a short row fails} -body {
    waveform::read [file join $cases table_ragged.dat]
} -returnCodes error -match glob -result {*fields*}

test read-header {a table without a time column fails} -body {
    waveform::read [file join $cases table_no_time.dat]
} -returnCodes error -match glob -result {*time column*}

test read-empty {an empty table fails} -body {
    waveform::read [file join $cases table_empty.dat]
} -returnCodes error -match glob -result {*no data*}

test column-missing {a missing column fails} -body {
    waveform::column [dict create time {0 1}] vtri
} -returnCodes error -match glob -result {*no column vtri*}

# CONVERSION FIGURES

test conversion-period {period and code of a clean conversion} -body {
    set figures [conversion::figures [synthetic] 1.8]
    # 2 * (0.35 V / 0.08 V/us + 40 ns) = 8.83 us
    list [near [dict get $figures period_us] 8.83 1e-6] \
        [near [dict get $figures code_error_lsb] 0 0.5] \
        [near [dict get $figures expected_count] 2260.48 1e-3]
} -result {1 1 1}

test conversion-halved-code {a code off by a factor of 2 shows its full error} -body {
    set figures [conversion::figures [synthetic code 1130] 1.8]
    near [dict get $figures code_error_lsb] 1130.48 1e-3
} -result 1

test conversion-code-bits {code bits are read least significant first} -body {
    set figures [conversion::figures [synthetic code 1 overflow 1] 1.8]
    list [dict get $figures code] [dict get $figures overflow]
} -result {1 1}

test conversion-delay {comparator delay as a share of the half period} -body {
    set figures [conversion::figures [synthetic] 1.8]
    list [near [dict get $figures comparator_delay_ns] 20 1e-6] \
        [near [dict get $figures comparator_delay_pct] [expr {100 * 20e-9 / 4.415e-6}] 1e-6]
} -result {1 1}

test conversion-delay-worst-bottom {the worst delay is taken when it sits at vb} -body {
    set figures [conversion::figures [synthetic delay_top 20e-9 delay_bottom 40e-9] 1.8]
    near [dict get $figures comparator_delay_ns] 40 1e-6
} -result 1

test conversion-delay-worst-top {the worst delay is taken when it sits at va} -body {
    set figures [conversion::figures [synthetic delay_top 40e-9 delay_bottom 20e-9] 1.8]
    near [dict get $figures comparator_delay_ns] 40 1e-6
} -result 1

test conversion-settled {a triangle stable from its start settles at its first edge} -body {
    set figures [conversion::figures [synthetic] 1.8]
    # first falling ctrl edge: 12 us + 0.35 V / 0.08 V/us + 20 ns, from power_up at 2 us
    near [dict get $figures settle_us] 14.395 1e-6
} -result 1

test conversion-slow-start {slow first periods move the settle point past them} -body {
    set figures [conversion::figures [synthetic slow_periods 3 slow_factor 1.01] 1.8]
    # Two slow periods after the first edge, then one that mixes both slopes.
    set slow_rate [expr {0.08 / 1.01}]
    set first_edge [expr {12 + 0.35 / $slow_rate + 0.02}]
    set slow [expr {2 * 0.35 / $slow_rate + 0.08}]
    set mixed [expr {0.35 / $slow_rate + 0.04 + (0.35 + $slow_rate * 0.02) / 0.08 + 0.02}]
    near [dict get $figures settle_us] [expr {$first_edge + 2 * $slow + $mixed - 2}] 1e-6
} -result 1

test conversion-current {active current and energy of a constant supply current} -body {
    set figures [conversion::figures [synthetic current 5e-6] 1.8]
    set length [dict get $figures conversion_us]
    list [near [dict get $figures active_current_ua] 5.0 1e-9] \
        [near [dict get $figures energy_nj] [expr {1.8 * 5e-6 * $length * 1e-6 * 1e9}] 1e-9]
} -result {1 1}

test conversion-levels {levels are read at the top and bottom crossings} -body {
    set figures [conversion::figures [synthetic] 1.8]
    # vtri turns 20 ns after each crossing: 0.8 + 1.6 mV at the top, 0.45 - 1.6 mV at the bottom
    list [near [dict get $figures comparator_tail_n_top] 0.8016 1e-9] \
        [near [dict get $figures comparator_tail_n_bottom] 0.4484 1e-9] \
        [near [dict get $figures va_top] 0.8 1e-12] \
        [near [dict get $figures vb_bottom] 0.45 1e-12]
} -result {1 1 1 1}

test conversion-no-wake {a run where power_up never rises fails} -body {
    set table [synthetic]
    dict set table power_up [lrepeat [llength [dict get $table time]] 0.0]
    conversion::figures $table 1.8
} -returnCodes error -match glob -result {*power_up never rises*}

test conversion-short {a run that stops before NP periods fails} -body {
    set table [synthetic]
    set keep [expr {[llength [dict get $table time]] / 2}]
    dict for {name values} $table {
        dict set table $name [lrange $values 0 $keep]
    }
    conversion::figures $table 1.8
} -returnCodes error -match glob -result {*fewer than 8 periods*}

test conversion-missing-column {a table without vref fails} -body {
    set table [synthetic]
    dict unset table vref
    conversion::figures $table 1.8
} -returnCodes error -match glob -result {*no column vref*}

cleanupTests
