source [file join [file dirname [info script]] conversion.tcl]

namespace eval supply {
    variable tables {low typical high}
}

# Wake-up, MEASURE entry and the falling ctrl edges after wake-up, at the run's own supply.
proc supply::edges {table} {
    set times [waveform::column $table time]
    set level [lindex [waveform::column $table supply] end]
    if {$level <= 0} {
        error "supply: supply column reads $level V"
    }
    set threshold [expr {$level / 2}]

    lassign [conversion::measure_entry $times [waveform::column $table power_up] $threshold] \
        wake measure_start
    set edges [waveform::later [waveform::crossings $times [waveform::column $table ctrl] $threshold fall] $wake]
    return [list $level $measure_start $edges]
}

# Index of the first edge that the logic can count, its synchroniser latency allowed for.
proc supply::first_counted {table} {
    lassign [edges $table] level measure_start edges
    return [lindex [conversion::start_candidates $edges $measure_start] 0]
}

# Mean of the NP periods from edge first, with the supply it ran at.
proc supply::period {table first} {
    set np $conversion::periods_counted
    lassign [edges $table] level measure_start edges

    set last [expr {$first + $np}]
    if {$last >= [llength $edges]} {
        error "supply: fewer than [expr {$last + 1}] falling ctrl edges after power_up at $level V"
    }
    return [list $level [expr {([lindex $edges $last] - [lindex $edges $first]) / $np}]]
}

# The window is placed at the typical supply and kept, by edge index, at the other two.
# The change is the spread over all three, whichever of them holds the extremes.
proc supply::figures {tables vdd} {
    foreach name $supply::tables {
        if {![dict exists $tables $name]} {
            error "supply: no table for the $name supply"
        }
    }
    set first [first_counted [dict get $tables typical]]

    set previous 0.0
    foreach name $supply::tables {
        lassign [period [dict get $tables $name] $first] level mean
        if {$level <= $previous} {
            error "supply: the $name supply ($level V) is not above the one before it"
        }
        set previous $level
        set period($name) $mean
    }

    set longest [expr {max($period(low), $period(typical), $period(high))}]
    set shortest [expr {min($period(low), $period(typical), $period(high))}]
    return [dict create \
        period_low_us [expr {$period(low) * 1e6}] \
        period_typical_us [expr {$period(typical) * 1e6}] \
        period_high_us [expr {$period(high) * 1e6}] \
        period_change_pct [expr {100.0 * ($longest - $shortest) / $period(typical)}]]
}
