# Readers and measurements for ngspice wrdata tables (wr_singlescale, wr_vecnames).

namespace eval waveform {}

# TABLE INPUT

proc waveform::read {path} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform: $path holds no data rows"
    }
    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "waveform: $path does not start with a time column"
    }
    set width [llength $names]
    foreach name $names {
        set column($name) {}
    }

    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "waveform: $path line $row has [llength $line] fields, expected $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "waveform: $path line $row has a non-numeric field '$value'"
            }
            lappend column($name) $value
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            error "waveform: $path line $row goes back in time"
        }
        set previous $time
    }
    return [array get column]
}

proc waveform::column {table name} {
    set name [string tolower $name]
    if {![dict exists $table $name]} {
        error "waveform: no column $name"
    }
    return [dict get $table $name]
}

# EDGES

# Times at which values crosses level, by linear interpolation; direction is rise or fall.
proc waveform::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "waveform: direction must be rise or fall, not $direction"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set hit [expr {$v0 < $level && $v1 >= $level}]
        } else {
            set hit [expr {$v0 > $level && $v1 <= $level}]
        }
        if {$hit} {
            lappend result [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Edges later than time, in their order.
proc waveform::later {edges time} {
    set result {}
    foreach edge $edges {
        if {$edge > $time} {
            lappend result $edge
        }
    }
    return $result
}

proc waveform::first_after {edges time} {
    set later [later $edges $time]
    if {![llength $later]} {
        error "waveform: no edge after $time"
    }
    return [lindex $later 0]
}

# Differences of successive edges.
proc waveform::periods {edges} {
    set result {}
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        lappend result [expr {$b - $a}]
    }
    return $result
}

# WINDOW STATISTICS

proc waveform::integral {times values start stop} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "waveform: window $start to $stop lies outside the data"
    }
    set sum 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $start)}]
        set b [expr {min($t1, $stop)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $sum
}

proc waveform::average {times values start stop} {
    return [expr {[integral $times $values $start $stop] / ($stop - $start)}]
}

proc waveform::value_at {times values time} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    if {$time < $t0 || $time > [lindex $times end]} {
        error "waveform: time $time lies outside the data"
    }
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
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

# Least and greatest sample inside a window.
proc waveform::extremes {times values start stop} {
    set low Inf
    set high -Inf
    foreach t $times v $values {
        if {$t >= $start && $t <= $stop} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    if {$low == Inf} {
        error "waveform: no sample between $start and $stop"
    }
    return [list $low $high]
}

# Widths of the pulses between successive crossings of level, either way, from the first crossing after start.
proc waveform::pulse_widths {times values level {start -Inf}} {
    set edges [concat [crossings $times $values $level rise] [crossings $times $values $level fall]]
    return [periods [lsort -real [later $edges $start]]]
}

# Pulses of a digital wave after start that are shorter than width
proc waveform::runts {times values level start width} {
    set count 0
    foreach pulse [pulse_widths $times $values $level $start] {
        if {$pulse < $width} {
            incr count
        }
    }
    return $count
}
