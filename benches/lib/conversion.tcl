# Figures of one conversion, from the table that benches/conversion.sp writes.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval conversion {
    variable periods_counted 8     ;# NP
    variable sample_clock 32e6     ;# Hz
    variable settle_cycles 800     ;# WAKE start to MEASURE entry
    variable sync_cycles 6         ;# ctrl synchroniser, runt filter and edge detector latency
    variable settle_tolerance 1e-3 ;# single period against the mean of the counted ones
    variable levels {va vb comparator_tail_n comparator_tail_p buffer_n_tail buffer_p_tail}
}

# The code held in q0..q12, read at the last row.
proc conversion::code {table vdd} {
    set code 0
    for {set bit 0} {$bit < 12} {incr bit} {
        set level [lindex [waveform::column $table q$bit] end]
        if {$level > $vdd / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    set overflow [expr {[lindex [waveform::column $table q12] end] > $vdd / 2}]
    return [list $code $overflow]
}

# Wake-up and MEASURE entry, from the first rise of power_up.
proc conversion::measure_entry {times power_up threshold} {
    variable settle_cycles
    variable sample_clock
    set wake [lindex [waveform::crossings $times $power_up $threshold rise] 0]
    if {$wake eq ""} {
        error "conversion: power_up never rises"
    }
    return [list $wake [expr {$wake + $settle_cycles / $sample_clock}]]
}

# The falling ctrl edges, the index of the first one that the logic counts and of the last one
# of the NP periods after it, and wake-up.
proc conversion::counted_window {table vdd} {
    variable periods_counted
    set times [waveform::column $table time]
    set threshold [expr {$vdd / 2}]
    lassign [measure_entry $times [waveform::column $table power_up] $threshold] wake measure_start
    set edges [waveform::crossings $times [waveform::column $table ctrl] $threshold fall]
    set first [lindex [start_candidates $edges $measure_start] 0]
    set last [expr {$first + $periods_counted}]
    if {$last >= [llength $edges]} {
        error "conversion: fewer than $periods_counted periods after MEASURE entry"
    }
    return [list $edges $first $last $wake]
}

# Index of the first falling ctrl edge that the logic counts.
# An edge up to sync_cycles before MEASURE entry can still be seen inside MEASURE,
# so the two candidates around entry are both offered.
proc conversion::start_candidates {edges measure_start} {
    variable sync_cycles
    variable sample_clock
    set early [expr {$measure_start - $sync_cycles / $sample_clock}]
    set late [expr {$measure_start + $sync_cycles / $sample_clock}]
    set candidates {}
    set index 0
    foreach edge $edges {
        if {$edge > $early} {
            lappend candidates $index
            if {$edge > $late || [llength $candidates] == 2} {
                break
            }
        }
        incr index
    }
    if {![llength $candidates]} {
        error "conversion: no ctrl edge after MEASURE entry"
    }
    return $candidates
}

# Start of the first period from which every period to the end of the count
# lies within the tolerance of the mean counted period.
proc conversion::settle_index {periods first last mean} {
    variable settle_tolerance
    set index [expr {$last + 1}]
    for {set i $last} {$i >= 0} {incr i -1} {
        set error [expr {abs([lindex $periods $i] - $mean) / $mean}]
        if {$error > $settle_tolerance} {
            break
        }
        set index $i
    }
    return $index
}

# Comparator decisions inside a window: chg falls at the top crossings, rises at the bottom ones.
proc conversion::decisions {times chg vdd start stop} {
    set result {}
    foreach {place direction} {top fall bottom rise} {
        set inside {}
        foreach edge [waveform::crossings $times $chg [expr {$vdd / 2}] $direction] {
            if {$edge >= $start && $edge <= $stop} {
                lappend inside $edge
            }
        }
        dict set result $place $inside
    }
    return $result
}

# Delay from each crossing of vtri through vref to the chg edge that answers it.
proc conversion::comparator_delays {times vtri vref decisions} {
    set difference {}
    foreach a $vtri b $vref {
        lappend difference [expr {$a - $b}]
    }
    set delays {}
    foreach {place cross_direction} {top rise bottom fall} {
        set crossings [waveform::crossings $times $difference 0.0 $cross_direction]
        foreach edge [dict get $decisions $place] {
            set cross {}
            foreach candidate $crossings {
                if {$candidate <= $edge} {
                    set cross $candidate
                }
            }
            if {$cross eq ""} {
                error "conversion: chg edge at $edge has no crossing before it"
            }
            lappend delays [expr {$edge - $cross}]
        }
    }
    if {![llength $delays]} {
        error "conversion: no comparator decision inside the counted periods"
    }
    return $delays
}

# Mean of values at the given edge times.
proc conversion::mean_at {times values edges} {
    if {![llength $edges]} {
        error "conversion: no edge to read a level at"
    }
    set sum 0.0
    foreach edge $edges {
        set sum [expr {$sum + [waveform::value_at $times $values $edge]}]
    }
    return [expr {$sum / [llength $edges]}]
}

proc conversion::figures {table vdd} {
    variable periods_counted
    variable sample_clock

    set times [waveform::column $table time]
    set ctrl [waveform::column $table ctrl]
    set threshold [expr {$vdd / 2}]

    # Wake-up and MEASURE entry
    set power_up [waveform::column $table power_up]
    lassign [measure_entry $times $power_up $threshold] wake measure_start

    # Counted periods against the latched code
    set edges [waveform::crossings $times $ctrl $threshold fall]
    set periods [waveform::periods $edges]
    lassign [code $table $vdd] code overflow
    set best {}
    foreach first [start_candidates $edges $measure_start] {
        set last_edge [expr {$first + $periods_counted}]
        if {$last_edge >= [llength $edges]} {
            continue
        }
        set span [expr {[lindex $edges $last_edge] - [lindex $edges $first]}]
        set error [expr {abs($code - $span * $sample_clock)}]
        if {$best eq "" || $error < [lindex $best 0]} {
            set best [list $error $first $span]
        }
    }
    if {$best eq ""} {
        error "conversion: fewer than $periods_counted periods after MEASURE entry"
    }
    lassign $best code_error first span
    set last_period [expr {$first + $periods_counted - 1}]
    set mean [expr {$span / $periods_counted}]

    # Settling
    set settle [settle_index $periods $first $last_period $mean]
    set settle_us [expr {([lindex $edges $settle] - $wake) * 1e6}]

    # Comparator
    set count_start [lindex $edges $first]
    set count_stop [lindex $edges [expr {$first + $periods_counted}]]
    set decisions [decisions $times [waveform::column $table chg] $vdd $count_start $count_stop]
    set delays [comparator_delays $times \
        [waveform::column $table vtri] [waveform::column $table vref] $decisions]
    set delay [tcl::mathfunc::max {*}$delays]
    set delay_pct [expr {100.0 * $delay / ($mean / 2)}]

    # Levels at the top and bottom crossings
    variable levels
    set level_figures {}
    foreach name $levels {
        set values [waveform::column $table $name]
        foreach place {top bottom} {
            dict set level_figures ${name}_$place [mean_at $times $values [dict get $decisions $place]]
        }
    }

    # Supply current and energy
    set supply [waveform::column $table supply_current]
    set active [waveform::average $times $supply $count_start $count_stop]
    set sample [lindex [waveform::crossings $times [waveform::column $table sample] $threshold rise] 0]
    set idle_edges [waveform::crossings $times [waveform::column $table idle] $threshold rise]
    if {$sample eq ""} {
        error "conversion: sample never rises"
    }
    set idle [waveform::first_after $idle_edges $sample]
    set energy [expr {$vdd * [waveform::integral $times $supply $sample $idle]}]

    return [dict merge [dict create \
        code $code \
        overflow $overflow \
        expected_count [expr {$span * $sample_clock}] \
        code_error_lsb $code_error \
        period_us [expr {$mean * 1e6}] \
        settle_us $settle_us \
        comparator_delay_ns [expr {$delay * 1e9}] \
        comparator_delay_pct $delay_pct \
        active_current_ua [expr {$active * 1e6}] \
        energy_nj [expr {$energy * 1e9}] \
        conversion_us [expr {($idle - $sample) * 1e6}]] $level_figures]
}
