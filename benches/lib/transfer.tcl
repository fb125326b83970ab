# Figures of one run of benches/transfer.sp: the settled period and the terms it is made of.

source [file join [file dirname [info script]] conversion.tcl]

namespace eval transfer {
    variable runt_width 100e-9     ;# a ctrl pulse shorter than this is a runt
}

proc transfer::figures {table vdd} {
    variable runt_width
    set np $conversion::periods_counted
    set sample_clock $conversion::sample_clock

    set times [waveform::column $table time]
    set ctrl [waveform::column $table ctrl]
    set vtri [waveform::column $table vtri]
    set threshold [expr {$vdd / 2}]

    # Counted window, as the logic places it
    lassign [conversion::counted_window $table $vdd] edges first last wake
    set start [lindex $edges $first]
    set stop [lindex $edges $last]
    set mean [expr {($stop - $start) / $np}]

    # Single periods
    set periods [waveform::periods $edges]
    set scatter 0.0
    foreach period [lrange $periods $first [expr {$last - 1}]] {
        set scatter [expr {max($scatter, abs($period - $mean) / $mean)}]
    }
    set settle [conversion::settle_index $periods $first [expr {$last - 1}] $mean]

    # Levels over the counted periods
    set vx [waveform::average $times [waveform::column $table vx] $start $stop]
    set va [waveform::average $times [waveform::column $table va_buf] $start $stop]
    set vb [waveform::average $times [waveform::column $table vb_buf] $start $stop]
    set swing 0.0
    for {set i $first} {$i < $last} {incr i} {
        lassign [waveform::extremes $times $vtri [lindex $edges $i] [lindex $edges [expr {$i + 1}]]] low high
        set swing [expr {$swing + ($high - $low) / $np}]
    }

    # Comparator
    set decisions [conversion::decisions $times [waveform::column $table chg] $vdd $start $stop]
    set delays {}
    foreach place {top bottom} {
        set one [dict create top {} bottom {}]
        dict set one $place [dict get $decisions $place]
        set list [conversion::comparator_delays $times $vtri [waveform::column $table vref] $one]
        dict set delays $place [expr {[tcl::mathop::+ {*}$list] / [llength $list]}]
    }

    # Runts on ctrl after wake-up
    set runts [waveform::runts $times $ctrl $threshold $wake $runt_width]

    return [dict create \
        count [expr {$np * $sample_clock * $mean}] \
        period_us [expr {$mean * 1e6}] \
        scatter_pct [expr {100.0 * $scatter}] \
        settle_us [expr {([lindex $edges $settle] - $wake) * 1e6}] \
        vx_mv [expr {$vx * 1e3}] \
        dv_buf_mv [expr {($va - $vb) * 1e3}] \
        overshoot_mv [expr {($swing - ($va - $vb)) * 1e3}] \
        delay_top_ns [expr {[dict get $delays top] * 1e9}] \
        delay_bottom_ns [expr {[dict get $delays bottom] * 1e9}] \
        runts $runts]
}
