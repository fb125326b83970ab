namespace eval noise {
    variable np 8
    variable f_sample 32e6
    variable code_offset -756.0               ;# B of N = A/T + B, tt fit
    variable boltzmann 1.380649e-23
    variable f_ref 2e6
    variable c_ref 600e-15                    ;# 12 units of 50 fF
    variable f_low 1.0                        ;# readings within about a second
    variable f_floor 0.01                     ;# readings over minutes
    variable figure_names {i_ptat_na swing_v slope_up_mv_ns slope_dn_mv_ns period_us}
}

# INPUT

proc noise::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc noise::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "noise: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures the deck echoes into run.log as name = value
proc noise::figures {path} {
    variable figure_names
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures {}
    foreach name $figure_names {
        if {![dict exists $found $name]} {
            error "noise: $name missing from $path"
        }
        set value [dict get $found $name]
        if {![finite $value]} {
            error "noise: $name in $path is not a number ('$value')"
        }
        dict set figures $name $value
    }
    return $figures
}

# wrdata writes one frequency column and one column a vector, with names on the first line.
proc noise::read_spectrum {path column} {
    set lines [split [read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency"} {
        error "noise: $path has no header line starting with frequency"
    }
    set index [lsearch -exact $names $column]
    if {$index < 1} {
        error "noise: $path has no column $column"
    }
    set width [llength $names]

    set freqs {}
    set values {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "noise: $path line $row has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![finite $field]} {
                error "noise: $path line $row has a non-numeric field '$field'"
            }
        }
        set f [lindex $fields 0]
        if {$f <= 0} {
            error "noise: $path line $row has frequency $f, not above zero"
        }
        if {[llength $freqs] && $f <= [lindex $freqs end]} {
            error "noise: $path line $row does not rise in frequency"
        }
        lappend freqs [expr {double($f)}]
        lappend values [expr {double([lindex $fields $index])}]
    }
    if {![llength $freqs]} {
        error "noise: $path holds no spectrum"
    }
    return [list $freqs $values]
}

# Oscillator from the deck's figures, in SI units
proc noise::oscillator {figures} {
    dict with figures {}
    set swing $swing_v
    set slope_up [expr {$slope_up_mv_ns*1e6}]
    set slope_down [expr {$slope_dn_mv_ns*1e6}]
    return [dict create \
        current [expr {$i_ptat_na*1e-9}] \
        swing $swing \
        slope_up $slope_up \
        slope_down $slope_down \
        period [expr {$period_us*1e-6}] \
        ramp_up [expr {$swing/$slope_up}] \
        ramp_down [expr {$swing/$slope_down}]]
}

proc noise::code {period} {
    variable np
    variable f_sample
    expr {$np*$period*$f_sample}
}

proc noise::code_per_kelvin {code temp_k} {
    variable code_offset
    expr {-($code - $code_offset)/$temp_k}
}

# SPECTRA

# Log-log interpolation of a density, flat beyond both ends
proc noise::density_at {spectrum f} {
    lassign $spectrum freqs values
    set n [llength $freqs]
    if {$f <= [lindex $freqs 0]} {return [lindex $values 0]}
    if {$f >= [lindex $freqs end]} {return [lindex $values end]}
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi)/2}]
        if {[lindex $freqs $mid] <= $f} {set lo $mid} else {set hi $mid}
    }
    set f0 [lindex $freqs $lo]
    set f1 [lindex $freqs $hi]
    set v0 [expr {max([lindex $values $lo], 1e-30)}]
    set v1 [expr {max([lindex $values $hi], 1e-30)}]
    set w [expr {log($f/$f0)/log($f1/$f0)}]
    return [expr {exp(log($v0) + $w*log($v1/$v0))}]
}

# Product of two spectra on the first one's grid, for a density shaped by a response
proc noise::shaped {spectrum response} {
    lassign $spectrum freqs values
    set out {}
    foreach f $freqs v $values {
        lappend out [expr {$v*[density_at $response $f]}]
    }
    return [list $freqs $out]
}

# Comparator gain over its value at the lowest frequency
proc noise::response {gain} {
    lassign $gain freqs gains
    set dc [lindex $gains 0]
    if {$dc == 0} {
        error "noise: comparator gain is zero at [lindex $freqs 0] Hz"
    }
    set magnitude {}
    foreach g $gains {lappend magnitude [expr {abs(double($g)/$dc)}]}
    return [list $freqs $magnitude]
}

proc noise::truncated {spectrum f_to} {
    lassign $spectrum freqs values
    set out {}
    foreach f $freqs v $values {lappend out [expr {$f > $f_to ? 0.0 : $v}]}
    return [list $freqs $out]
}

# Trip-level noise a crossing, between two frequencies
proc noise::band_sigma {spectrum f_from {f_to 1e12}} {
    lassign $spectrum freqs values
    set sum 0.0
    set previous ""
    set points 0
    foreach f $freqs v $values {
        if {$f < $f_from || $f > $f_to} continue
        incr points
        if {$previous ne ""} {
            lassign $previous f0 v0
            set sum [expr {$sum + 0.5*($v*$v + $v0*$v0)*($f - $f0)}]
        }
        set previous [list $f $v]
    }
    if {$points < 2} {
        error "noise: fewer than two spectrum points from $f_from to $f_to Hz"
    }
    return [expr {sqrt($sum)}]
}

# WEIGHTS
# A trip level that moves by dv at crossing k moves the counted time by c_k dv, because the
# ramp turns at the new level and must return over it. Crossings are at times t_k.
proc noise::crossing_weight {times coefficients f} {
    set re 0.0
    set im 0.0
    foreach t $times c $coefficients {
        set phase [expr {-2*acos(-1)*$f*$t}]
        set re [expr {$re + $c*cos($phase)}]
        set im [expr {$im + $c*sin($phase)}]
    }
    return [expr {$re*$re + $im*$im}]
}

# A current integrated over windows of length a starting at t_k, divided by the ramp current
proc noise::window_weight {starts length current f} {
    set pi [expr {acos(-1)}]
    set x [expr {$pi*$f*$length}]
    set single [expr {$f > 0 ? pow(sin($x)/($pi*$f), 2) : $length*$length}]
    set re 0.0
    set im 0.0
    foreach t $starts {
        set phase [expr {-2*$pi*$f*$t}]
        set re [expr {$re + cos($phase)}]
        set im [expr {$im + sin($phase)}]
    }
    return [expr {$single*($re*$re + $im*$im)/($current*$current)}]
}

proc noise::constant_mean {value f} {return $value}

proc noise::window_mean {count current f} {
    set pi [expr {acos(-1)}]
    return [expr {$count/(2*$pi*$pi*$f*$f*$current*$current)}]
}

proc noise::sum_squares {values} {
    set sum 0.0
    foreach v $values {set sum [expr {$sum + $v*$v}]}
    return $sum
}

# Variance of the counted time from one density (per root hertz, one-sided), from f_from up.
# Below f_split the weight is evaluated exactly, on a grid fine against the lobes of NP periods.
# Above it the weight oscillates faster than the density changes, so its mean is used.
proc noise::time_variance {spectrum weight_cmd mean_cmd f_split f_from period} {
    variable np
    set log_step [expr {pow(10.0, 1.0/200) - 1}]
    set linear_step [expr {1.0/(40*$np*$period)}]
    set f_top [lindex $spectrum 0 end]
    if {$f_from >= $f_top} {
        error "noise: spectrum ends at $f_top Hz, below $f_from Hz"
    }
    set sum 0.0
    set f $f_from
    set previous ""
    while {$f <= $f_top} {
        set d [density_at $spectrum $f]
        if {$f <= $f_split} {
            set value [expr {$d*$d*[{*}$weight_cmd $f]}]
            set step [expr {min($f*$log_step, $linear_step)}]
        } else {
            set value [expr {$d*$d*[{*}$mean_cmd $f]}]
            set step [expr {$f*$log_step}]
        }
        if {$previous ne ""} {
            lassign $previous f0 v0
            set sum [expr {$sum + 0.5*($value + $v0)*($f - $f0)}]
        }
        set previous [list $f $value]
        set f [expr {$f + $step}]
    }
    return $sum
}

# Switched-capacitor resistor of the core, 4kT/R with R = 1/(f_REF C_REF), white and common
# to every copy. A hand estimate, because .noise cannot see a clocked resistor.
proc noise::core_variance {current temp_k window} {
    variable boltzmann
    variable f_ref
    variable c_ref
    set r_sc [expr {1.0/($f_ref*$c_ref)}]
    set relative [expr {4*$boltzmann*$temp_k/($r_sc*$current*$current)}]
    return [expr {$relative/(2*$window)*$window*$window}]
}

# CROSSINGS AND WINDOWS
# The count runs from a top crossing (chg falling) to the NP-th after it. Each period holds a
# down ramp (sink) and then an up ramp (source).
proc noise::crossings {oscillator periods} {
    dict with oscillator {}
    set both [expr {1.0/$slope_up + 1.0/$slope_down}]
    set top_times {}
    set top_weights {}
    for {set k 0} {$k <= $periods} {incr k} {
        lappend top_times [expr {$k*$period}]
        if {$k == 0} {
            lappend top_weights [expr {1.0/$slope_down}]
        } elseif {$k == $periods} {
            lappend top_weights [expr {1.0/$slope_up}]
        } else {
            lappend top_weights $both
        }
    }
    set bottom_times {}
    set bottom_weights {}
    for {set k 0} {$k < $periods} {incr k} {
        lappend bottom_times [expr {$k*$period + $ramp_down}]
        lappend bottom_weights $both
    }
    return [list $top_times $top_weights $bottom_times $bottom_weights]
}

proc noise::windows {oscillator periods} {
    dict with oscillator {}
    set down {}
    set up {}
    for {set k 0} {$k < $periods} {incr k} {
        lappend down [expr {$k*$period}]
        lappend up [expr {$k*$period + $ramp_down}]
    }
    return [list $down $up]
}

# REPORT

# Figure lines of one run folder
proc noise::report {dir temp_k} {
    variable np
    variable f_sample
    variable f_low
    variable f_floor

    set oscillator [oscillator [figures [file join $dir run.log]]]
    dict with oscillator {}
    set code [code $period]
    set code_per_kelvin [code_per_kelvin $code $temp_k]

    # SPECTRA
    set f_split [expr {5.0/$period}]
    set cmp_top [read_spectrum [file join $dir noise_cmp_top.txt] in_eff]
    set cmp_bottom [read_spectrum [file join $dir noise_cmp_bottom.txt] in_eff]
    set response_top [response [read_spectrum [file join $dir noise_cmp_top.txt] gain]]
    set response_bottom [response [read_spectrum [file join $dir noise_cmp_bottom.txt] gain]]

    # The comparator's own response also filters the reference noise it compares against
    set buffer_top [shaped [read_spectrum [file join $dir noise_vabuf_c.txt] density] $response_top]
    set buffer_bottom [shaped [read_spectrum [file join $dir noise_vbbuf_c.txt] density] $response_bottom]

    set spectra(comparator_top) $cmp_top
    set spectra(comparator_bottom) $cmp_bottom
    set spectra(buffer_n) $buffer_top
    set spectra(buffer_p) $buffer_bottom
    foreach case {uq us dq ds} {
        set spectra(copy_$case) [read_spectrum [file join $dir noise_copy_$case.txt] density]
    }

    # CONTRIBUTIONS
    foreach periods [list 1 $np] {
        lassign [crossings $oscillator $periods] top_times top_weights bottom_times bottom_weights
        lassign [windows $oscillator $periods] down_starts up_starts
        set top [list [list crossing_weight $top_times $top_weights] \
            [list constant_mean [sum_squares $top_weights]]]
        set bottom [list [list crossing_weight $bottom_times $bottom_weights] \
            [list constant_mean [sum_squares $bottom_weights]]]
        set up [list [list window_weight $up_starts $ramp_up $current] \
            [list window_mean $periods $current]]
        set down [list [list window_weight $down_starts $ramp_down $current] \
            [list window_mean $periods $current]]
        foreach limit [list $f_low $f_floor] {
            foreach {source spectrum weights} [list \
                    comparator_top $spectra(comparator_top) $top \
                    comparator_bottom $spectra(comparator_bottom) $bottom \
                    buffer_n $spectra(buffer_n) $top \
                    buffer_p $spectra(buffer_p) $bottom \
                    source_uq $spectra(copy_uq) $up \
                    source_us $spectra(copy_us) $up \
                    sink_dq $spectra(copy_dq) $down \
                    sink_ds $spectra(copy_ds) $down] {
                set var($source,$periods,$limit) \
                    [time_variance $spectrum {*}$weights $f_split $limit $period]
            }
            set var(core_sc,$periods,$limit) [core_variance $current $temp_k [expr {$periods*$period}]]
        }
    }

    # FIGURES
    set lines {}
    lappend lines [format "code_estimate = %.1f" $code]
    lappend lines [format "code_per_kelvin = %.3f" $code_per_kelvin]
    foreach source {comparator_top comparator_bottom buffer_n buffer_p} {
        lappend lines [format "%s_trip_sigma_uv = %.4g" $source \
            [expr {[band_sigma $spectra($source) $f_low]*1e6}]]
        lappend lines [format "%s_trip_sigma_below_1mhz_uv = %.4g" $source \
            [expr {[band_sigma $spectra($source) $f_low 1e6]*1e6}]]
    }
    set sources {comparator_top comparator_bottom buffer_n buffer_p source_uq source_us sink_dq sink_ds core_sc}
    foreach source $sources {
        set jitter_ns [expr {sqrt($var($source,1,$f_low))*1e9}]
        set count_lsb [expr {sqrt($var($source,$np,$f_low))*$f_sample}]
        set temp_c [expr {$count_lsb/abs($code_per_kelvin)}]
        lappend lines [format "%s_period_jitter_ns = %.4g" $source $jitter_ns]
        lappend lines [format "%s_sigma_lsb = %.4g" $source $count_lsb]
        lappend lines [format "%s_sigma_c = %.4g" $source $temp_c]
    }

    # Totals take the copies with the stand-in bias, which carry the mirror diode's noise too
    foreach limit [list $f_low $f_floor] name {noise floor_noise} {
        set total 0.0
        foreach source {comparator_top comparator_bottom buffer_n buffer_p source_us sink_ds} {
            set total [expr {$total + $var($source,$np,$limit)}]
        }
        set total_lsb [expr {sqrt($total)*$f_sample}]
        set core_lsb [expr {sqrt($total + $var(core_sc,$np,$limit))*$f_sample}]
        lappend lines [format "%s_sigma_lsb = %.4g" $name $total_lsb]
        lappend lines [format "%s_sigma_c = %.4g" $name [expr {$total_lsb/abs($code_per_kelvin)}]]
        lappend lines [format "%s_with_core_sigma_lsb = %.4g" $name $core_lsb]
        lappend lines [format "%s_with_core_sigma_c = %.4g" $name [expr {$core_lsb/abs($code_per_kelvin)}]]
    }

    # CROSSINGS BELOW 1 MHZ
    # The linearised response of x - po peaks at 10 MHz at ff_hot. This total keeps only the
    # trip-level noise below 1 MHz, to show how much of the figure rests on that peak.
    lassign [crossings $oscillator $np] top_times top_weights bottom_times bottom_weights
    set top_mean [sum_squares $top_weights]
    set bottom_mean [sum_squares $bottom_weights]
    set total [expr {$var(source_us,$np,$f_low) + $var(sink_ds,$np,$f_low)}]
    foreach {source weights mean} [list \
            comparator_top [list $top_times $top_weights] $top_mean \
            comparator_bottom [list $bottom_times $bottom_weights] $bottom_mean \
            buffer_n [list $top_times $top_weights] $top_mean \
            buffer_p [list $bottom_times $bottom_weights] $bottom_mean] {
        set total [expr {$total + [time_variance [truncated $spectra($source) 1e6] \
            [list crossing_weight {*}$weights] [list constant_mean $mean] $f_split $f_low $period]}]
    }
    set band_lsb [expr {sqrt($total)*$f_sample}]
    lappend lines [format "band_noise_sigma_lsb = %.4g" $band_lsb]
    lappend lines [format "band_noise_sigma_c = %.4g" [expr {$band_lsb/abs($code_per_kelvin)}]]
    return $lines
}

# Run folder from signoff, or as the argument when rerun by hand
proc noise::main {arguments} {
    global env
    if {[llength $arguments] > 0} {
        set dir [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        error "usage: tclsh benches/blocks/noise.tcl RUN_FOLDER"
    }
    set temp_k 300.15
    if {[info exists env(SIGNOFF_TEMP)]} {
        if {![finite $env(SIGNOFF_TEMP)]} {
            error "noise: SIGNOFF_TEMP is not a number ('$env(SIGNOFF_TEMP)')"
        }
        set temp_k [expr {$env(SIGNOFF_TEMP) + 273.15}]
    }
    foreach line [report $dir $temp_k] {
        puts $line
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {noise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
