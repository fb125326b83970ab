set np 8
set f_sample 32e6
set code_offset -756.0                    ;# B of N = A/T + B, tt fit
set boltzmann 1.380649e-23
set f_ref 2e6
set c_ref 600e-15                         ;# 12 units of 50 fF
set f_low 1.0                             ;# readings within about a second
set f_floor 0.01                          ;# readings over minutes

# Run folder from signoff, or as the argument when rerun by hand
if {[llength $argv] > 0} {
    set dir [lindex $argv 0]
} else {
    set dir $env(SIGNOFF_DIR)
}

# FIGURES FROM THE DECK
set log [open [file join $dir run.log]]
while {[gets $log line] >= 0} {
    if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> name value]} {
        set fig($name) $value
    }
}
close $log
foreach name {i_ptat_na swing_v slope_up_mv_ns slope_dn_mv_ns period_us} {
    if {![info exists fig($name)]} {
        puts stderr "noise.tcl: $name missing from [file join $dir run.log]"
        exit 1
    }
}
set current [expr {$fig(i_ptat_na)*1e-9}]
set slope_up [expr {$fig(slope_up_mv_ns)*1e6}]
set slope_down [expr {$fig(slope_dn_mv_ns)*1e6}]
set swing $fig(swing_v)
set period [expr {$fig(period_us)*1e-6}]
set ramp_up [expr {$swing/$slope_up}]
set ramp_down [expr {$swing/$slope_down}]
set temp_k [expr {[info exists env(SIGNOFF_TEMP)] ? $env(SIGNOFF_TEMP) + 273.15 : 300.15}]
set code [expr {$np*$period*$f_sample}]
set code_per_kelvin [expr {-($code - $code_offset)/$temp_k}]

# SPECTRA
# wrdata writes one frequency column and one column a vector, with names on the first line.
proc read_spectrum {path column} {
    set chan [open $path]
    gets $chan
    set freqs {}
    set values {}
    while {[gets $chan line] >= 0} {
        if {[llength $line] <= $column} continue
        lappend freqs [lindex $line 0]
        lappend values [lindex $line $column]
    }
    close $chan
    return [list $freqs $values]
}

# Log-log interpolation of a density, flat beyond both ends
proc density_at {spectrum f} {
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
proc shaped {spectrum response} {
    lassign $spectrum freqs values
    set out {}
    foreach f $freqs v $values {
        lappend out [expr {$v*[density_at $response $f]}]
    }
    return [list $freqs $out]
}

# WEIGHTS
# A trip level that moves by dv at crossing k moves the counted time by c_k dv, because the
# ramp turns at the new level and must return over it. Crossings are at times t_k.
proc crossing_weight {times coefficients f} {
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
proc window_weight {starts length current f} {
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

# Variance of the counted time from one density (per root hertz, one-sided), from f_from up.
# Below f_split the weight is evaluated exactly, on a grid fine against the lobes of NP periods.
# Above it the weight oscillates faster than the density changes, so its mean is used.
proc time_variance {spectrum weight_cmd mean_cmd f_split f_from} {
    global period np
    set log_step [expr {pow(10.0, 1.0/200) - 1}]
    set linear_step [expr {1.0/(40*$np*$period)}]
    set f_top [lindex $spectrum 0 end]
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

proc constant_mean {value f} {return $value}
proc window_mean {count current f} {
    set pi [expr {acos(-1)}]
    return [expr {$count/(2*$pi*$pi*$f*$f*$current*$current)}]
}

# CROSSINGS AND WINDOWS
# The count runs from a top crossing (chg falling) to the NP-th after it. Each period holds a
# down ramp (sink) and then an up ramp (source).
proc crossings {periods} {
    global period ramp_down slope_up slope_down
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

proc windows {periods} {
    global period ramp_down
    set down {}
    set up {}
    for {set k 0} {$k < $periods} {incr k} {
        lappend down [expr {$k*$period}]
        lappend up [expr {$k*$period + $ramp_down}]
    }
    return [list $down $up]
}

proc sum_squares {values} {
    set sum 0.0
    foreach v $values {set sum [expr {$sum + $v*$v}]}
    return $sum
}

# CONTRIBUTIONS
set f_split [expr {5.0/$period}]
set cmp_top [read_spectrum [file join $dir noise_cmp_top.txt] 1]
set gain_top [read_spectrum [file join $dir noise_cmp_top.txt] 2]
set cmp_bottom [read_spectrum [file join $dir noise_cmp_bottom.txt] 1]
set gain_bottom [read_spectrum [file join $dir noise_cmp_bottom.txt] 2]

# Normalized comparator response, which also filters the reference noise it compares against
foreach side {top bottom} {
    lassign [set gain_$side] freqs gains
    set dc [lindex $gains 0]
    set magnitude {}
    foreach g $gains {lappend magnitude [expr {abs($g/$dc)}]}
    set response_$side [list $freqs $magnitude]
}
set buffer_top [shaped [read_spectrum [file join $dir noise_vabuf_c.txt] 1] $response_top]
set buffer_bottom [shaped [read_spectrum [file join $dir noise_vbbuf_c.txt] 1] $response_bottom]

set spectra(comparator_top) $cmp_top
set spectra(comparator_bottom) $cmp_bottom
set spectra(buffer_n) $buffer_top
set spectra(buffer_p) $buffer_bottom
foreach case {uq us dq ds} {
    set spectra(copy_$case) [read_spectrum [file join $dir noise_copy_$case.txt] 1]
}

foreach periods [list 1 $np] {
    lassign [crossings $periods] top_times top_weights bottom_times bottom_weights
    lassign [windows $periods] down_starts up_starts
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
            set var($source,$periods,$limit) [time_variance $spectrum {*}$weights $f_split $limit]
        }

        # Switched-capacitor resistor of the core, 4kT/R with R = 1/(f_REF C_REF), white and
        # common to every copy. A hand estimate, because .noise cannot see a clocked resistor.
        set r_sc [expr {1.0/($f_ref*$c_ref)}]
        set relative [expr {4*$boltzmann*$temp_k/($r_sc*$current*$current)}]
        set window [expr {$periods*$period}]
        set var(core_sc,$periods,$limit) [expr {$relative/(2*$window)*$window*$window}]
    }
}

# Trip-level noise a crossing, between two frequencies
proc band_sigma {spectrum f_from {f_to 1e12}} {
    lassign $spectrum freqs values
    set sum 0.0
    set previous ""
    foreach f $freqs v $values {
        if {$f < $f_from || $f > $f_to} continue
        if {$previous ne ""} {
            lassign $previous f0 v0
            set sum [expr {$sum + 0.5*($v*$v + $v0*$v0)*($f - $f0)}]
        }
        set previous [list $f $v]
    }
    return [expr {sqrt($sum)}]
}

# REPORT
puts [format "code_estimate = %.1f" $code]
puts [format "code_per_kelvin = %.3f" $code_per_kelvin]
foreach source {comparator_top comparator_bottom buffer_n buffer_p} {
    puts [format "%s_trip_sigma_uv = %.4g" $source [expr {[band_sigma $spectra($source) $f_low]*1e6}]]
    puts [format "%s_trip_sigma_below_1mhz_uv = %.4g" $source \
        [expr {[band_sigma $spectra($source) $f_low 1e6]*1e6}]]
}
set sources {comparator_top comparator_bottom buffer_n buffer_p source_uq source_us sink_dq sink_ds core_sc}
foreach source $sources {
    set jitter_ns [expr {sqrt($var($source,1,$f_low))*1e9}]
    set count_lsb [expr {sqrt($var($source,$np,$f_low))*$f_sample}]
    set temp_c [expr {$count_lsb/abs($code_per_kelvin)}]
    puts [format "%s_period_jitter_ns = %.4g" $source $jitter_ns]
    puts [format "%s_sigma_lsb = %.4g" $source $count_lsb]
    puts [format "%s_sigma_c = %.4g" $source $temp_c]
}

# Totals take the copies with the stand-in bias, which carry the mirror diode's noise too
foreach limit [list $f_low $f_floor] name {noise floor_noise} {
    set total 0.0
    foreach source {comparator_top comparator_bottom buffer_n buffer_p source_us sink_ds} {
        set total [expr {$total + $var($source,$np,$limit)}]
    }
    set total_lsb [expr {sqrt($total)*$f_sample}]
    set core_lsb [expr {sqrt($total + $var(core_sc,$np,$limit))*$f_sample}]
    puts [format "%s_sigma_lsb = %.4g" $name $total_lsb]
    puts [format "%s_sigma_c = %.4g" $name [expr {$total_lsb/abs($code_per_kelvin)}]]
    puts [format "%s_with_core_sigma_lsb = %.4g" $name $core_lsb]
    puts [format "%s_with_core_sigma_c = %.4g" $name [expr {$core_lsb/abs($code_per_kelvin)}]]
}

# CROSSINGS BELOW 1 MHZ
# The linearised response of x - po peaks at 10 MHz at ff_hot. This total keeps only the
# trip-level noise below 1 MHz, to show how much of the figure rests on that peak.
proc truncated {spectrum f_to} {
    lassign $spectrum freqs values
    set out {}
    foreach f $freqs v $values {lappend out [expr {$f > $f_to ? 0.0 : $v}]}
    return [list $freqs $out]
}
lassign [crossings $np] top_times top_weights bottom_times bottom_weights
set top_mean [sum_squares $top_weights]
set bottom_mean [sum_squares $bottom_weights]
set total [expr {$var(source_us,$np,$f_low) + $var(sink_ds,$np,$f_low)}]
foreach {source weights mean} [list \
        comparator_top [list $top_times $top_weights] $top_mean \
        comparator_bottom [list $bottom_times $bottom_weights] $bottom_mean \
        buffer_n [list $top_times $top_weights] $top_mean \
        buffer_p [list $bottom_times $bottom_weights] $bottom_mean] {
    set total [expr {$total + [time_variance [truncated $spectra($source) 1e6] \
        [list crossing_weight {*}$weights] [list constant_mean $mean] $f_split $f_low]}]
}
set band_lsb [expr {sqrt($total)*$f_sample}]
puts [format "band_noise_sigma_lsb = %.4g" $band_lsb]
puts [format "band_noise_sigma_c = %.4g" [expr {$band_lsb/abs($code_per_kelvin)}]]
