# Two-point trim of N = A/T + B and the residual it leaves, in kelvin and degrees C.

namespace eval trim {
    variable kelvin 273.15
}

# A and B from the counts at two temperatures in C.
proc trim::fit {t_low n_low t_high n_high} {
    variable kelvin
    if {$t_low == $t_high} {
        error "trim: the two trim temperatures are equal"
    }
    set x_low [expr {1.0 / ($t_low + $kelvin)}]
    set x_high [expr {1.0 / ($t_high + $kelvin)}]
    set a [expr {($n_low - $n_high) / ($x_low - $x_high)}]
    set b [expr {$n_low - $a * $x_low}]
    return [list $a $b]
}

# Temperature in C read back from a count.
proc trim::temperature {a b n} {
    variable kelvin
    if {$n == $b} {
        error "trim: count $n equals B"
    }
    return [expr {$a / ($n - $b) - $kelvin}]
}

# Residual at every point of a sweep {temp count ...}, trimmed at t_low and t_high,
# which must both be points of the sweep.
proc trim::residuals {sweep t_low t_high} {
    if {[llength $sweep] % 2 || [llength $sweep] < 4} {
        error "trim: a sweep is pairs of temperature and count"
    }
    foreach {temp count} $sweep {
        if {![string is double -strict $temp] || ![string is double -strict $count]} {
            error "trim: '$temp $count' is not a temperature and a count"
        }
        set counts($temp) $count
    }
    foreach point [list $t_low $t_high] {
        set found {}
        foreach temp [array names counts] {
            if {$temp == $point} {
                set found $temp
            }
        }
        if {$found eq ""} {
            error "trim: the sweep has no point at $point C"
        }
        set at($point) $counts($found)
    }
    lassign [fit $t_low $at($t_low) $t_high $at($t_high)] a b
    set result {}
    foreach {temp count} $sweep {
        lappend result $temp [expr {[temperature $a $b $count] - $temp}]
    }
    return $result
}

# The residual of largest magnitude, as {temp residual}.
proc trim::worst {residuals} {
    set worst {}
    foreach {temp residual} $residuals {
        if {$worst eq "" || abs($residual) > abs([lindex $worst 1])} {
            set worst [list $temp $residual]
        }
    }
    if {$worst eq ""} {
        error "trim: no residuals"
    }
    return $worst
}
