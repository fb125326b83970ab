package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib model.tcl]
source [file join $root benches lib trim.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# SYNTHETIC PERIOD
# A triangle between va = 0.75 V and vb = 0.45 V on 1000 fF: 90 nA up, 92 nA down, the top
# decision 40 ns after the crossing and the bottom one 35 ns after it, and each chg edge
# stepping vtri back by 2 fC at the top and 1 fC at the bottom, within 1 ps.
proc triangle {args} {
    set options [dict merge {
        c 1e-12 up 90e-9 down 92e-9 top 40e-9 bottom 35e-9 q_top 2e-15 q_bottom 1e-15
    } $args]
    dict with options {}
    set va 0.75
    set vb 0.45
    set rise [expr {$up / $c}]
    set fall [expr {$down / $c}]
    set table [dict create time {} vtri {} vref {} va_buf {} vb_buf {} chg {} vx {} isense {}]
    set points {}

    # time vtri chg vref isense, each segment linear
    set time 0.0
    set v 0.65
    lappend points $time $v 1.8 $va $up
    set time [expr {$time + ($va - $v) / $rise + $top}]
    set v [expr {$va + $rise * $top}]
    lappend points [expr {$time - 0.5e-9}] [expr {$v - $rise * 0.5e-9}] 1.8 $va $up
    lappend points $time $v 0.9 $va $up
    set v [expr {$v - $q_top / $c}]
    set time [expr {$time + 1e-12}]
    lappend points $time $v [expr {0.9 - 1.8e-3}] $vb [expr {-$down}]
    set time [expr {$time + 0.5e-9}]
    set v [expr {$v - $fall * 0.5e-9}]
    lappend points $time $v 0.0 $vb [expr {-$down}]

    set time [expr {$time + ($v - $vb) / $fall + $bottom}]
    set v [expr {$vb - $fall * $bottom}]
    lappend points [expr {$time - 0.5e-9}] [expr {$v + $fall * 0.5e-9}] 0.0 $vb [expr {-$down}]
    lappend points $time $v 0.9 $vb [expr {-$down}]
    set v [expr {$v + $q_bottom / $c}]
    set time [expr {$time + 1e-12}]
    lappend points $time $v [expr {0.9 + 1.8e-3}] $va $up
    set time [expr {$time + 0.5e-9}]
    set v [expr {$v + $rise * 0.5e-9}]
    lappend points $time $v 1.8 $va $up

    set time [expr {$time + ($va - $v) / $rise + $top}]
    set v [expr {$va + $rise * $top}]
    lappend points [expr {$time - 0.5e-9}] [expr {$v - $rise * 0.5e-9}] 1.8 $va $up
    lappend points $time $v 0.9 $va $up
    lappend points [expr {$time + 0.5e-9}] [expr {$v - 0.05e-3}] 0.0 $vb [expr {-$down}]
    lappend points [expr {$time + 100e-9}] [expr {$v - 9.2e-3}] 0.0 $vb [expr {-$down}]

    foreach {time vtri chg vref isense} $points {
        dict lappend table time $time
        dict lappend table vtri $vtri
        dict lappend table chg $chg
        dict lappend table vref $vref
        dict lappend table va_buf $va
        dict lappend table vb_buf $vb
        dict lappend table vx 0.067
        dict lappend table isense $isense
    }
    return $table
}

# BLOCK DECK FIGURES

test figures-known {the terms of a known triangle come back} -body {
    set figures [model::block_figures [triangle] 1.8 0.0]
    list [near [dict get $figures c_eff_ff] 1000 1e-6] \
        [near [dict get $figures dv_mv] 300 1e-6] \
        [near [dict get $figures i_up_na] 90 1e-6] \
        [near [dict get $figures i_down_na] 92 1e-6] \
        [near [dict get $figures t_top_ns] 40 1e-3] \
        [near [dict get $figures t_bottom_ns] 35 1e-3] \
        [near [dict get $figures q_top_fc] 2 0.01] \
        [near [dict get $figures q_bottom_fc] 1 0.01]
} -result {1 1 1 1 1 1 1 1}

test figures-swapped {unequal currents, delays and charges the other way round} -body {
    set figures [model::block_figures [triangle up 92e-9 down 90e-9 top 35e-9 bottom 40e-9 \
        q_top 1e-15 q_bottom 2e-15] 1.8 0.0]
    list [near [dict get $figures i_up_na] 92 1e-6] \
        [near [dict get $figures i_down_na] 90 1e-6] \
        [near [dict get $figures t_top_ns] 35 1e-3] \
        [near [dict get $figures t_bottom_ns] 40 1e-3] \
        [near [dict get $figures q_top_fc] 1 0.01] \
        [near [dict get $figures q_bottom_fc] 2 0.01]
} -result {1 1 1 1 1 1}

test figures-equation {the equation gives back the period between top decisions} -body {
    set figures [model::block_figures [triangle] 1.8 0.0]
    near [model::period_ns $figures] [dict get $figures deck_period_ns] 0.01
} -result 1

test figures-early-top {a top decision 30 ns ahead of va_buf gives a negative delay} -body {
    set figures [model::block_figures [triangle top -30e-9] 1.8 0.0]
    list [near [dict get $figures t_top_ns] -30 1e-3] \
        [near [dict get $figures t_bottom_ns] 35 1e-3] \
        [near [dict get $figures dv_mv] 300 1e-6] \
        [near [dict get $figures q_top_fc] 2 0.01] \
        [near [model::period_ns $figures] [dict get $figures deck_period_ns] 0.01]
} -result {1 1 1 1 1}

test figures-early-bottom {a bottom decision 25 ns ahead of vb_buf gives a negative delay} -body {
    set figures [model::block_figures [triangle bottom -25e-9] 1.8 0.0]
    list [near [dict get $figures t_top_ns] 40 1e-3] \
        [near [dict get $figures t_bottom_ns] -25 1e-3] \
        [near [dict get $figures q_bottom_fc] 1 0.01] \
        [near [model::period_ns $figures] [dict get $figures deck_period_ns] 0.01]
} -result {1 1 1 1}

# The table as a run saved from start would hold it, its first point interpolated there.
proc saved_from {table start} {
    set times [dict get $table time]
    set result {}
    dict for {name values} $table {
        set kept [list [waveform::value_at $times $values $start]]
        foreach time $times value $values {
            if {$time > $start} {
                lappend kept $value
            }
        }
        dict set result $name $kept
    }
    return $result
}

# A run is saved from 200 ns before the measurement starts, so the comparator can decide
# just after the data begins, and far enough ahead of vref that the falling ramp's line
# meets it before the first saved point.
test figures-early-top-at-start {an early top decision right after the first saved point still gives its terms} -body {
    set table [triangle top -100e-9]
    set first_top [lindex [waveform::crossings [dict get $table time] [dict get $table chg] 0.9 fall] 0]
    set saved [saved_from $table [expr {$first_top - 60e-9}]]
    set figures [model::block_figures $saved 1.8 0.0]
    list [near [dict get $figures t_top_ns] -100 1e-3] \
        [near [dict get $figures vx_mv] 67 1e-6] \
        [near [model::period_ns $figures] [dict get $figures deck_period_ns] 0.01]
} -result {1 1 1}

test figures-no-step {no step at the edges gives no charge} -body {
    set figures [model::block_figures [triangle q_top 0 q_bottom 0] 1.8 0.0]
    list [near [dict get $figures q_top_fc] 0 0.01] [near [dict get $figures q_bottom_fc] 0 0.01]
} -result {1 1}

test figures-late {a window that starts after the first top decision misses the period} -body {
    model::block_figures [triangle] 1.8 3e-6
} -returnCodes error -match glob -result {model: no *}

test figures-missing-column {a table without the ammeter fails} -body {
    model::block_figures [dict remove [triangle] isense] 1.8 0.0
} -returnCodes error -match glob -result {*isense*}

# PERIOD EQUATION

test period-ideal {no delay and no charge give C dV (1/I_up + 1/I_down)} -body {
    near [model::period_ns {c_eff_ff 830 dv_mv 300 i_up_na 80 i_down_na 80 t_top_ns 0
        t_bottom_ns 0 q_top_fc 0 q_bottom_fc 0}] 6225.0 1e-9
} -result 1

test period-delays {each delay counts with the ratio of the currents} -body {
    near [model::period_ns {c_eff_ff 830 dv_mv 300 i_up_na 80 i_down_na 72 t_top_ns 20
        t_bottom_ns 30 q_top_fc 0 q_bottom_fc 0}] \
        [expr {830 * 300 / 80.0 + 830 * 300 / 72.0 + 20 * (1 + 80 / 72.0) + 30 * (1 + 72 / 80.0)}] 1e-9
} -result 1

test period-missing {a missing term fails} -body {
    model::period_ns {c_eff_ff 830 dv_mv 300 i_up_na 80 i_down_na 72 t_top_ns 20 t_bottom_ns 30}
} -returnCodes error -result {model: no term q_top_fc}

# FIT

test fit-quadratic {three coefficients come back from five exact points} -body {
    set points {}
    foreach temp {-40 0 27 70 85} {
        set x [expr {($temp - 27) / 100.0}]
        lappend points $temp [expr {80 + 26.5 * $x - 3.25 * $x * $x}]
    }
    lassign [model::fit $points] c0 c1 c2
    list [near $c0 80 1e-9] [near $c1 26.5 1e-9] [near $c2 -3.25 1e-9]
} -result {1 1 1}

test fit-few {two points do not fix a quadratic} -body {
    model::fit {0 1.0 27 2.0}
} -returnCodes error -match glob -result {model: a fit needs*}

test fit-garbled {a value that is no number fails} -body {
    model::fit {-40 1.0 0 nan 27 2.0 70 3.0}
} -returnCodes error -match glob -result {model: * is not a temperature and a value}

test coefficients-text {the file holds one line a term in the model's order} -body {
    set runs {}
    foreach temp {-40 0 27 70 85} {
        set figures {}
        foreach term $model::terms {
            dict set figures $term [expr {$temp + 1000}]
        }
        dict set runs $temp $figures
    }
    set lines [lrange [split [string trim [model::coefficients $runs]] \n] 2 end]
    list [llength $lines] [lindex $lines 0 0] [near [lindex $lines 0 1] 1027 1e-6] \
        [near [lindex $lines 0 2] 100 1e-6] [near [lindex $lines 0 3] 0 1e-6]
} -result {8 c_eff_ff 1 1 1}

# CONVERSIONS

test conversions-read {codes, overflow and periods by temperature} -body {
    set result [model::parse_conversions "conversion -40.000 2575 0 10058.38\nconversion 27.000 1780 0 6954.79\nconversions end\n" {-40 27}]
    list [dict get $result -40 code] [dict get $result 27 overflow] [dict get $result 27 period_ns]
} -result {2575 0 6954.79}

test conversions-unfinished {a conversion that never finished fails} -body {
    model::parse_conversions "conversion -40.000 -1 -1 10058.38\nconversions end\n" {-40}
} -returnCodes error -match glob -result {*never finished}

test conversions-missing {a temperature with no conversion fails} -body {
    model::parse_conversions "conversion 27.000 1780 0 6954.79\nconversions end\n" {-40 27}
} -returnCodes error -result {model: no conversion at -40 C}

test conversions-cut {a run that did not end fails} -body {
    model::parse_conversions "conversion 27.000 1780 0 6954.79\n" {27}
} -returnCodes error -result {model: the model's run did not end}

test conversions-garbled {a line that is no conversion fails} -body {
    model::parse_conversions "conversion 27.000 17x0 0 6954.79\nconversions end\n" {27}
} -returnCodes error -match glob -result {model: cannot read*}

# ONE-POINT TRIM

test one-point-exact {codes on N = A/T + B with the design B leave no residual} -body {
    set sweep {}
    foreach temp {-40 27 85} {
        lappend sweep $temp [expr {734500.0 / ($temp + 273.15) - 748}]
    }
    set worst 0.0
    foreach {temp residual} [model::one_point_residuals $sweep 27 -748] {
        set worst [expr {max($worst, abs($residual))}]
    }
    expr {$worst < 1e-9}
} -result 1

test one-point-offset {B off by 20 counts reads zero at the trim point and off elsewhere} -body {
    set sweep {}
    foreach temp {-40 27 85} {
        lappend sweep $temp [expr {734500.0 / ($temp + 273.15) - 748}]
    }
    set residuals [model::one_point_residuals $sweep 27 -728]
    set a [expr {(734500.0 / 300.15 - 748 + 728) * 300.15}]
    set n_cold [expr {734500.0 / 233.15 - 748}]
    list [near [dict get $residuals 27] 0 1e-9] \
        [near [dict get $residuals -40] [expr {$a / ($n_cold + 728) - 273.15 + 40}] 1e-9] \
        [expr {[dict get $residuals -40] < 0}]
} -result {1 1 1}

test one-point-no-trim-point {a sweep without the trim temperature fails} -body {
    model::one_point_residuals {-40 2400 85 1300} 27 -748
} -returnCodes error -result {model: the sweep has no point at 27 C}

cleanupTests
