package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches blocks noise.tcl]
source $script
set cases [file join $root tests cases]
set run [file join $cases noise_run]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc formatted {values} {
    lmap value $values {format %.5g $value}
}

# Mean of a command over samples spread evenly across span from f0
proc average {command f0 span} {
    set count 2000
    set sum 0.0
    for {set i 0} {$i < $count} {incr i} {
        set sum [expr {$sum + [{*}$command [expr {$f0 + ($i + 0.5) * $span / $count}]]}]
    }
    expr {$sum / $count}
}

set kT4 [expr {4 * 1.380649e-23 * 300.15}]
set oscillator [dict create period 5e-6 ramp_down 2e-6 slope_up 1e5 slope_down 1.5e5]

# DENSITY

set falling {{1 10 100 1000} {1e-6 1e-7 4e-8 4e-8}}

test noise-density-points {a density on a grid point is that point's value} -body {
    lmap f {1 10 100 1000} {format %.6g [noise::density_at $falling $f]}
} -result {1e-06 1e-07 4e-08 4e-08}

test noise-density-between {between points a density is interpolated in log-log} -body {
    list [near [noise::density_at $falling [expr {sqrt(10)}]] [expr {sqrt(1e-6 * 1e-7)}] 1e-12] \
        [near [noise::density_at $falling [expr {pow(10, 1.25)}]] [expr {pow(1e-7, 0.75) * pow(4e-8, 0.25)}] 1e-12]
} -result {1 1}

test noise-density-beyond {a density is flat beyond both ends} -body {
    lmap f {0.01 1e6} {format %.6g [noise::density_at $falling $f]}
} -result {1e-06 4e-08}

test noise-shaped {a density is multiplied by a response on the density's own grid} -body {
    formatted [lindex [noise::shaped {{1 10 100} {2 2 2}} {{1 100} {1 0.01}}] 1]
} -result {2 0.2 0.02}

test noise-response {the comparator response is the gain over its first value} -body {
    formatted [lindex [noise::response {{1 10 100} {40 -20 4}}] 1]
} -result {1 0.5 0.1}

test noise-response-zero {a comparator gain of zero at the first frequency fails} -body {
    noise::response {{1 10} {0 4}}
} -returnCodes error -match glob -result {*gain is zero*}

test noise-truncated {a density is cut to zero above the limit and kept at it} -body {
    formatted [lindex [noise::truncated {{1 1e6 2e6} {3 3 3}} 1e6] 1]
} -result {3 3 0}

# TRIP-LEVEL BAND

test noise-band-white {a white density gives its square times the bandwidth} -body {
    set white {{1 10 100 1000 1e4} {2e-7 2e-7 2e-7 2e-7 2e-7}}
    list [near [noise::band_sigma $white 1] [expr {2e-7 * sqrt(1e4 - 1)}] 1e-12] \
        [near [noise::band_sigma $white 10 1000] [expr {2e-7 * sqrt(1000 - 10)}] 1e-12]
} -result {1 1}

test noise-band-power {a band is integrated in power, not in density} -body {
    set step {{1 10 100 1000 1e4} {1e-7 1e-7 2e-7 2e-7 2e-7}}
    set power [expr {1e-14 * (9 + 0.5 * (1 + 4) * 90 + 4 * 900 + 4 * 9000)}]
    near [noise::band_sigma $step 1] [expr {sqrt($power)}] 1e-12
} -result 1

test noise-band-empty {a band with fewer than two points fails} -body {
    noise::band_sigma {{1 10 100} {1e-7 1e-7 1e-7}} 20 90
} -returnCodes error -match glob -result {*fewer than two spectrum points*}

# WEIGHTS

test noise-crossing-weight {crossings add as phasors} -body {
    lmap f {0 0.5 1} {format %.6f [noise::crossing_weight {0 0.5} {1 2} $f]}
} -result {9.000000 5.000000 1.000000}

test noise-crossing-mean {the mean crossing weight is the sum of squared coefficients} -body {
    set mean [average {noise::crossing_weight {0 1e-6} {1 2}} 1e9 1e6]
    list [near $mean 5.0 1e-9] [noise::constant_mean [noise::sum_squares {1 2}] 1e9]
} -result {1 5.0}

test noise-window-weight {one window integrates current over its length} -body {
    set lobe [expr {400 / acos(-1)**2}]
    list [format %.6f [noise::window_weight {0} 1e-6 1e-7 0]] \
        [format %.6f [noise::window_weight {0} 1e-6 2e-7 0]] \
        [near [noise::window_weight {0} 1e-6 1e-7 5e5] $lobe 1e-12] \
        [near [noise::window_weight {0 2e-6} 1e-6 1e-7 5e5] [expr {4 * $lobe}] 1e-12]
} -result {100.000000 25.000000 1 1}

test noise-window-cancel {two windows half a cycle apart cancel} -body {
    expr {[noise::window_weight {0 1e-6} 1e-6 1e-7 5e5] < 1e-9}
} -result 1

test noise-window-mean {the mean window weight counts every window once} -body {
    set middle [expr {1e9 + 0.5e6}]
    list [near [average {noise::window_weight {0} 1e-6 1e-7} 1e9 1e6] \
            [noise::window_mean 1 1e-7 $middle] 1e-4] \
        [near [average {noise::window_weight {0 3e-6} 1e-6 1e-7} 1e9 1e6] \
            [noise::window_mean 2 1e-7 $middle] 1e-4]
} -result {1 1}

test noise-sum-squares {sum of squares} -body {
    noise::sum_squares {3 -4}
} -result 25.0

# TIME VARIANCE

set white {{0.1 1e5} {1e-7 1e-7}}

test noise-variance-white {a white density under a flat weight gives density squared times weight times bandwidth} -body {
    set variance [noise::time_variance $white {noise::constant_mean 3.0} {noise::constant_mean 3.0} 1e3 1 1e-6]
    set expected [expr {1e-14 * 3.0 * (1e5 - 1)}]
    list [expr {$variance <= $expected * 1.0001}] [expr {$variance >= $expected * 0.98}]
} -result {1 1}

test noise-variance-split {the exact weight is used below the split and the mean above} -body {
    set low [noise::time_variance $white {noise::constant_mean 1.0} {noise::constant_mean 0.0} 1e3 1 1e-6]
    set high [noise::time_variance $white {noise::constant_mean 0.0} {noise::constant_mean 1.0} 1e3 1 1e-6]
    list [near $low [expr {1e-14 * (1e3 - 1)}] 0.02] [near $high [expr {1e-14 * (1e5 - 1e3)}] 0.02]
} -result {1 1}

test noise-variance-from {the integral starts at the lower limit} -body {
    set from_one [noise::time_variance $white {noise::constant_mean 1.0} {noise::constant_mean 0.0} 1e3 1 1e-6]
    set from_hundred [noise::time_variance $white {noise::constant_mean 1.0} {noise::constant_mean 0.0} 1e3 100 1e-6]
    near [expr {$from_one - $from_hundred}] [expr {1e-14 * 99}] 0.02
} -result 1

test noise-variance-above {a lower limit above the spectrum fails} -body {
    noise::time_variance $white {noise::constant_mean 1.0} {noise::constant_mean 1.0} 1e3 1e6 1e-6
} -returnCodes error -match glob -result {*spectrum ends at 1e5 Hz*}

# CROSSINGS AND WINDOWS

test noise-crossings {a count starts on a down ramp and ends on an up ramp} -body {
    lassign [noise::crossings $oscillator 2] top_times top_weights bottom_times bottom_weights
    list [formatted $top_times] [formatted $top_weights] [formatted $bottom_times] [formatted $bottom_weights]
} -result {{0 5e-06 1e-05} {6.6667e-06 1.6667e-05 1e-05} {2e-06 7e-06} {1.6667e-05 1.6667e-05}}

test noise-crossings-swapped {the end weights follow the slopes} -body {
    set swapped [dict merge $oscillator {slope_up 1.5e5 slope_down 1e5}]
    formatted [lindex [noise::crossings $swapped 2] 1]
} -result {1e-05 1.6667e-05 6.6667e-06}

test noise-crossings-one {one period has two top crossings, one ramp each} -body {
    lassign [noise::crossings $oscillator 1] top_times top_weights bottom_times bottom_weights
    list [formatted $top_times] [formatted $top_weights] [formatted $bottom_times] [formatted $bottom_weights]
} -result {{0 5e-06} {6.6667e-06 1e-05} 2e-06 1.6667e-05}

test noise-crossings-conversion {a conversion's top weights add up to NP periods of both ramps} -body {
    lassign [noise::crossings $oscillator 8] top_times top_weights bottom_times bottom_weights
    set sum [tcl::mathop::+ {*}$top_weights]
    list [llength $top_times] [llength $bottom_times] \
        [near $sum [expr {8 * (1 / 1e5 + 1 / 1.5e5)}] 1e-12]
} -result {9 8 1}

test noise-windows {down ramps start each period and up ramps follow them} -body {
    lmap starts [noise::windows $oscillator 3] {formatted $starts}
} -result {{0 5e-06 1e-05} {2e-06 7e-06 1.2e-05}}

# CODE AND CORE

test noise-oscillator {figures are taken to SI units} -body {
    set figures [noise::figures [file join $run run.log]]
    set values [noise::oscillator $figures]
    lmap name {current swing slope_up slope_down period ramp_up ramp_down} {
        format %.5g [dict get $values $name]
    }
} -result {1e-07 0.3 1e+05 1.5e+05 5e-06 3e-06 2e-06}

test noise-code {the code is NP periods of 32 MHz and falls with temperature} -body {
    set code [noise::code 5e-6]
    list [format %.3f $code] [format %.5f [noise::code_per_kelvin $code 300.15]]
} -result [list 1280.000 [format %.5f [expr {-(1280 + 756) / 300.15}]]]

test noise-core {the switched-capacitor resistor gives 4kT/R over I squared times half the window} -body {
    set expected [expr {$kT4 * 2e6 * 600e-15 / 1e-14 * 40e-6 / 2}]
    list [near [noise::core_variance 1e-7 300.15 40e-6] $expected 1e-12] \
        [near [noise::core_variance 2e-7 300.15 40e-6] [expr {$expected / 4}] 1e-12]
} -result {1 1}

# INPUT

test noise-figures {run.log figures are read by name, past the measure lines} -body {
    noise::figures [file join $run run.log]
} -result {i_ptat_na 100 swing_v 0.3 slope_up_mv_ns 0.1 slope_dn_mv_ns 0.15 period_us 5}

test noise-figures-missing {a figure missing from run.log fails} -body {
    noise::figures [file join $cases noise_missing_figure.log]
} -returnCodes error -match glob -result {*period_us missing from*noise_missing_figure.log}

test noise-figures-garbled {a figure that is not a number fails} -body {
    noise::figures [file join $cases noise_garbled_figure.log]
} -returnCodes error -match glob -result {*period_us in*noise_garbled_figure.log is not a number*}

test noise-figures-no-file {a missing run.log fails} -body {
    noise::figures [file join $cases noise_none run.log]
} -returnCodes error -match glob -result {*cannot read*noise_none*run.log}

test noise-spectrum {a spectrum column is read by its name} -body {
    set path [file join $run noise_cmp_bottom.txt]
    lassign [noise::read_spectrum $path gain] freqs gains
    list [formatted $freqs] [formatted $gains] [formatted [lindex [noise::read_spectrum $path in_eff] 1]]
} -result {{0.01 1 100 10000 1e+06 1e+07} {20 20 20 20 10 10} {2e-07 2e-07 2e-07 2e-07 2e-07 2e-07}}

test noise-spectrum-no-column {a spectrum without the column asked for fails} -body {
    noise::read_spectrum [file join $run noise_copy_us.txt] gain
} -returnCodes error -match glob -result {*noise_copy_us.txt has no column gain}

test noise-spectrum-no-file {a missing spectrum fails} -body {
    noise::read_spectrum [file join $cases noise_none.txt] density
} -returnCodes error -match glob -result {*cannot read*noise_none.txt}

test noise-spectrum-no-header {a spectrum without its header line fails} -body {
    noise::read_spectrum [file join $cases noise_no_header.txt] density
} -returnCodes error -match glob -result {*noise_no_header.txt has no header line*}

test noise-spectrum-ragged {a row with too few fields fails} -body {
    noise::read_spectrum [file join $cases noise_ragged.txt] in_eff
} -returnCodes error -match glob -result {*noise_ragged.txt line 4 has 2 fields, expected 3}

test noise-spectrum-garbled {a non-numeric field fails} -body {
    noise::read_spectrum [file join $cases noise_garbled.txt] density
} -returnCodes error -match glob -result {*noise_garbled.txt line 4 has a non-numeric field*}

test noise-spectrum-nan {a nan from ngspice fails} -body {
    noise::read_spectrum [file join $cases noise_nan.txt] density
} -returnCodes error -match glob -result {*noise_nan.txt line 3 has a non-numeric field 'nan'}

test noise-spectrum-empty {a spectrum with a header and no rows fails} -body {
    noise::read_spectrum [file join $cases noise_empty.txt] density
} -returnCodes error -match glob -result {*noise_empty.txt holds no spectrum}

test noise-spectrum-falling {a spectrum whose frequency goes back fails} -body {
    noise::read_spectrum [file join $cases noise_falling.txt] density
} -returnCodes error -match glob -result {*noise_falling.txt line 4 does not rise in frequency}

# POST SCRIPT

proc post {folder args} {
    set command [list env -u SIGNOFF_DIR SIGNOFF_TEMP=27 {*}$args [info nameofexecutable] $::script]
    if {$folder ne ""} {
        lappend command $folder
    }
    set code [catch {exec {*}$command 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# A copy of the synthetic run with one file replaced, or left out when source is empty
proc broken_run {name file source} {
    set folder [makeDirectory $name]
    foreach path [glob -directory $::run *] {
        file copy -force $path $folder
    }
    file delete [file join $folder $file]
    if {$source ne ""} {
        file copy $source [file join $folder $file]
    }
    return $folder
}

# The synthetic run is white from 10 mHz to 10 MHz, so each crossing term is close to
# density^2 * sum(c_k^2) * bandwidth and each copy term to density^2 * a/2 per window.
lassign [post $run] run_code report
set both [expr {1 / 1e5 + 1 / 1.5e5}]
set top_squares [expr {(1 / 1.5e5)**2 + 7 * $both**2 + (1 / 1e5)**2}]
set bottom_squares [expr {8 * $both**2}]

proc lsb {variance} {
    expr {sqrt($variance) * 32e6}
}

test noise-post {the post script prints every figure of a synthetic run} -body {
    set sigma_p [expr {80e-9 * sqrt(1e4 - 1 + 0.5 * (1 + 0.25) * (1e6 - 1e4) + 0.25 * 9e6) * 1e6}]
    set sigma_p_low [expr {80e-9 * sqrt(1e4 - 1 + 0.5 * (1 + 0.25) * (1e6 - 1e4)) * 1e6}]
    list $run_code [llength [split $report \n]] \
        [figure $report code_estimate] [figure $report code_per_kelvin] \
        [figure $report comparator_top_trip_sigma_uv] [figure $report comparator_top_trip_sigma_below_1mhz_uv] \
        [figure $report comparator_bottom_trip_sigma_uv] [figure $report buffer_n_trip_sigma_below_1mhz_uv] \
        [expr {[figure $report buffer_p_trip_sigma_uv] eq [format %.4g $sigma_p]}] \
        [expr {[figure $report buffer_p_trip_sigma_below_1mhz_uv] eq [format %.4g $sigma_p_low]}]
} -result {0 47 1280.0 -6.783 316.2 100 632.5 50 1 1}

test noise-post-crossings {crossing terms follow the sum of squared weights} -body {
    list [near [figure $report comparator_top_sigma_lsb] [lsb [expr {1e-14 * $top_squares * 1e7}]] 0.01] \
        [near [figure $report comparator_bottom_sigma_lsb] [lsb [expr {4e-14 * $bottom_squares * 1e7}]] 0.01] \
        [near [figure $report buffer_n_sigma_lsb] [lsb [expr {2.5e-15 * $top_squares * 1e7}]] 0.01] \
        [near [figure $report comparator_top_period_jitter_ns] \
            [expr {sqrt(1e-14 * ((1 / 1.5e5)**2 + (1 / 1e5)**2) * 1e7) * 1e9}] 0.01]
} -result {1 1 1 1}

test noise-post-copies {copy terms integrate over their own ramps} -body {
    list [near [figure $report source_us_sigma_lsb] [lsb [expr {8 * 1e-24 * 3e-6 / 2 / 1e-14}]] 0.01] \
        [near [figure $report sink_ds_sigma_lsb] [lsb [expr {8 * 9e-24 * 2e-6 / 2 / 1e-14}]] 0.01] \
        [near [figure $report sink_dq_sigma_lsb] [lsb [expr {8 * 1.6e-21 * 2e-6 / 2 / 1e-14}]] 0.01] \
        [near [figure $report sink_ds_period_jitter_ns] 30.0 0.01]
} -result {1 1 1 1}

test noise-post-core {the core term is 4kT/R over I squared times half the count} -body {
    set relative [expr {$kT4 * 2e6 * 600e-15 / 1e-14}]
    list [figure $report core_sc_period_jitter_ns] [format %.4g [expr {sqrt($relative * 5e-6 / 2) * 1e9}]] \
        [figure $report core_sc_sigma_lsb] [format %.4g [lsb [expr {$relative * 40e-6 / 2}]]] \
        [figure $report core_sc_sigma_c] [format %.4g [expr {[lsb [expr {$relative * 40e-6 / 2}]] * 300.15 / 2036}]]
} -match regexp -result {^(\S+) \1 (\S+) \2 (\S+) \3$}

test noise-post-totals {totals add the stand-in copies in power and the core on top} -body {
    set sum 0.0
    foreach source {comparator_top comparator_bottom buffer_n buffer_p source_us sink_ds} {
        set sum [expr {$sum + [figure $report ${source}_sigma_lsb]**2}]
    }
    set total [figure $report noise_sigma_lsb]
    set with_core [figure $report noise_with_core_sigma_lsb]
    set core [figure $report core_sc_sigma_lsb]
    list [near $total [expr {sqrt($sum)}] 2e-3] \
        [near $with_core [expr {sqrt($total**2 + $core**2)}] 2e-3] \
        [near [figure $report noise_sigma_c] [expr {$total * 300.15 / 2036}] 2e-3] \
        [expr {[figure $report band_noise_sigma_lsb] < $total}]
} -result {1 1 1 1}

test noise-post-signoff {signoff's run folder gives the same figures as the argument} -body {
    lassign [post $run] code_argument by_argument
    lassign [post "" SIGNOFF_DIR=$run] code_signoff by_signoff
    list $code_argument $code_signoff [expr {$by_argument eq $by_signoff}]
} -result {0 0 1}

test noise-post-missing {a run without a buffer spectrum fails and prints no figure} -setup {
    set folder [broken_run noise_missing noise_vbbuf_c.txt ""]
} -body {
    post $folder
} -cleanup {
    removeDirectory noise_missing
} -match glob -result {1 {noise: cannot read *noise_vbbuf_c.txt}}

test noise-post-garbled {a run with a garbled copy spectrum fails and prints no figure} -setup {
    set folder [broken_run noise_garbled noise_copy_dq.txt [file join $cases noise_garbled.txt]]
} -body {
    post $folder
} -cleanup {
    removeDirectory noise_garbled
} -match glob -result {1 {noise: *noise_copy_dq.txt line 4 has a non-numeric field*}}

test noise-post-figure {a run.log without period_us fails} -setup {
    set folder [broken_run noise_figure run.log [file join $cases noise_missing_figure.log]]
} -body {
    post $folder
} -cleanup {
    removeDirectory noise_figure
} -match glob -result {1 {noise: period_us missing from *run.log}}

test noise-post-temperature {a temperature that is not a number fails} -body {
    post $run SIGNOFF_TEMP=warm
} -match glob -result {1 {noise: SIGNOFF_TEMP is not a number*}}

test noise-post-no-folder {no folder and no SIGNOFF_DIR fails} -body {
    post ""
} -result {1 {usage: tclsh benches/blocks/noise.tcl RUN_FOLDER}}

cleanupTests
