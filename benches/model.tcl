# The real-number model of one corner and sample: block decks at five temperatures, the fit of
# the model's terms, and conversions of hp_logic on the model from -40 to 85 C.
# Run by signoff as a command bench; prints the model rows' figures.

set here [file dirname [file normalize [info script]]]
source [file join $here lib model.tcl]
source [file join $here lib trim.tcl]

foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($variable)]} {
        puts stderr "model: $variable is not set"
        exit 2
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set started [clock seconds]

# RUNS
# every 5 C, and the one-point trim temperature
set sweep {}
for {set temp -40} {$temp <= 85} {incr temp 5} {
    lappend sweep $temp
    if {$temp == 25} {
        lappend sweep 27
    }
}
set resolution_points {26 28}

if {[catch {
    # BLOCK DECKS
    set runs {}
    foreach temp $model::fit_temperatures {
        dict set runs $temp [model::block_run $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $env(SIGNOFF_CORNER) $temp $env(SIGNOFF_VDD)]
    }
    set coefficients [file join $folder coefficients.txt]
    model::write_file $coefficients [model::coefficients $runs]

    # MODEL WITH THE LOGIC
    set conversions [model::conversions $folder $coefficients [concat $sweep $resolution_points]]
} message]} {
    puts stderr "model: $message"
    exit 1
}

# FIGURES
set codes {}
foreach temp $sweep {
    if {![dict exists $conversions $temp]} {
        puts stderr "model: no conversion at $temp C"
        exit 1
    }
    dict with conversions $temp {}
    lappend codes $temp $code
}
set counts_per_period [expr {$conversion::periods_counted * $conversion::sample_clock * 1e-9}]

# two-point trim at 0 and 70 C
lassign [trim::worst [trim::residuals $codes 0 70]] two_point_temp two_point

# one-point trim at 27 C, B fixed at its design value
set one_point [trim::worst [model::one_point_residuals $codes 27 $model::design_b]]
lassign $one_point one_point_temp one_point

# resolution at 27 C from the unquantised counts either side
set count_low [expr {[dict get $conversions 26 period_ns] * $counts_per_period}]
set count_high [expr {[dict get $conversions 28 period_ns] * $counts_per_period}]
set resolution [expr {2.0 / abs($count_low - $count_high)}]

# sweep for the datasheet's plots
set residuals_two [trim::residuals $codes 0 70]
set residuals_one [model::one_point_residuals $codes 27 $model::design_b]
set text "# temp_c code overflow period_ns residual_two_point_c residual_one_point_c\n"
foreach temp $sweep {
    append text [format "%g %d %d %.4f %.4f %.4f\n" $temp [dict get $conversions $temp code] \
        [dict get $conversions $temp overflow] [dict get $conversions $temp period_ns] \
        [dict get $residuals_two $temp] [dict get $residuals_one $temp]]
}
model::write_file [file join $folder sweep.txt] $text

# the fitted model against each block deck's own settled period
set fit_error 0.0
foreach temp $model::fit_temperatures {
    set deck_period [dict get $runs $temp deck_period_ns]
    set error [expr {100.0 * abs([dict get $conversions $temp period_ns] - $deck_period) / $deck_period}]
    set fit_error [expr {max($fit_error, $error)}]
}

# count at -40 C before the counter saturates
set cold [dict get $conversions -40]

puts [format "inaccuracy_two_point_c = %.4f" [expr {abs($two_point)}]]
puts [format "inaccuracy_two_point_at_c = %g" $two_point_temp]
puts [format "inaccuracy_one_point_c = %.4f" [expr {abs($one_point)}]]
puts [format "inaccuracy_one_point_at_c = %g" $one_point_temp]
puts [format "resolution_c = %.4f" $resolution]
puts [format "count_cold = %.1f" [expr {[dict get $cold period_ns] * $counts_per_period}]]
puts [format "code_cold = %d" [dict get $cold code]]
puts [format "overflow_cold = %d" [dict get $cold overflow]]
dict for {name value} [dict get $runs 27] {
    puts [format "%s_27 = %.6g" $name $value]
}
puts [format "period_27_ns = %.3f" [model::period_ns [dict get $runs 27]]]
puts [format "fit_error_pct = %.4f" $fit_error]
puts "wall_s = [expr {[clock seconds] - $started}]"
