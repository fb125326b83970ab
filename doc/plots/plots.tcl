# Draws the datasheet's plots from the run folders of `signoff run` or `signoff sim --out`.
# Usage: tclsh doc/plots/plots.tcl RUN_FOLDER ?PLOT ...?
# The tables go to build/plots/PLOT.dat and the pictures to doc/plots/PLOT.png.

set here [file dirname [file normalize [info script]]]
set project [file dirname [file dirname $here]]
source [file join $project benches lib supply.tcl]

namespace eval plots {
    variable names {transfer residual supply wakeup powerdown}
    variable corners {tt ss_cold ff_hot}
    variable agreement_temperatures {-40 27 85}
    variable sweep_columns {temp_c code overflow period_ns residual_two_point_c residual_one_point_c}
    variable wakeup_step 20e-9     ;# thinning of the waveform table, s
    variable powerdown_corner ff_hot
    variable powerdown_temperature 85
    variable powerdown_cycle 500e-9  ;# one clk_ref cycle, s
    variable here $::here            ;# .gp scripts and the committed pictures
    variable build [file join $::project build plots]
}

# CORNERS
# Temperature and supply of each corner, from the locked limits.
proc plots::corner_table {project} {
    set path [file join $project signoff habitat_probe.limits.toml]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set table {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {{[[} \x02} $block] \x02] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
            || ![regexp -line {^temp\s*=\s*(\S+)} $block -> temp]
            || ![regexp -line {^vdd\s*=\s*(\S+)} $block -> vdd]} {
            error "a corner of $path lacks its name, temp or vdd"
        }
        dict set table $name [dict create temp $temp vdd $vdd]
    }
    variable corners
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "$path has no corner $corner"
        }
    }
    return $table
}

# RUN FOLDERS
# A run folder is named CORNER, then _KEY_VALUE for each swept setting (temp, sample).
proc plots::parse_folder {name corner_names} {
    foreach corner [lsort -decreasing -command {apply {{a b} {
            expr {[string length $a] - [string length $b]}}}} $corner_names] {
        if {$name ne $corner && ![string match ${corner}_* $name]} {
            continue
        }
        set rest [string range $name [string length $corner] end]
        set settings [dict create corner $corner]
        while {[regexp {^_([a-z]+)_([^_]+)(.*)$} $rest -> key value rest]} {
            dict set settings $key $value
        }
        if {$rest eq ""} {
            return $settings
        }
    }
    return {}
}

# Every run folder of a bench at one corner, as a dictionary of folder and settings.
proc plots::runs {root bench corner} {
    variable corner_table
    set folder [file join $root spec $bench]
    if {![file isdirectory $folder]} {
        error "no $bench runs in $folder"
    }
    set result {}
    foreach path [lsort [glob -nocomplain -types d -directory $folder *]] {
        set settings [parse_folder [file tail $path] [dict keys $corner_table]]
        if {[llength $settings] && [dict get $settings corner] eq $corner} {
            dict set result $path $settings
        }
    }
    return $result
}

# The nominal run of a bench at a corner and temperature. A folder without a temp setting
# ran at the corner's own temperature.
proc plots::run_at {root bench corner temp} {
    variable corner_table
    set own [dict get $corner_table $corner temp]
    set found {}
    dict for {path settings} [runs $root $bench $corner] {
        if {[dict exists $settings sample]} {
            continue
        }
        if {[dict exists $settings temp]} {
            if {[dict get $settings temp] == $temp} {
                return $path
            }
        } elseif {$own == $temp} {
            set found $path
        }
    }
    if {$found eq ""} {
        error "no $bench run at $corner, $temp C in [file join $root spec $bench]"
    }
    return $found
}

# The nominal run and every mismatch sample of a bench that sets no temperature, in sample order.
proc plots::samples {root bench corner} {
    set nominal {}
    set numbered {}
    dict for {path settings} [runs $root $bench $corner] {
        if {[dict exists $settings temp]} {
            continue
        }
        if {[dict exists $settings sample]} {
            lappend numbered [list [dict get $settings sample] $path]
        } else {
            set nominal $path
        }
    }
    if {$nominal eq ""} {
        error "no nominal $bench run at $corner in [file join $root spec $bench]"
    }
    set result [list $nominal]
    foreach pair [lsort -integer -index 0 $numbered] {
        lappend result [lindex $pair 1]
    }
    return $result
}

proc plots::required {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    return $path
}

proc plots::read_text {path} {
    set channel [open [required $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# Date of the newest input, for the picture's footer.
proc plots::run_date {paths} {
    set newest 0
    foreach path $paths {
        set newest [expr {max($newest, [file mtime $path])}]
    }
    return [clock format $newest -format %Y-%m-%d -gmt 1]
}

# INPUTS
# sweep.txt of one model run, as rows of its six columns.
proc plots::read_sweep {path} {
    variable sweep_columns
    set lines [split [string trim [read_text $path]] \n]
    set header [string trim [string trimleft [lindex $lines 0] #]]
    if {![string match #* [lindex $lines 0]] || $header ne $sweep_columns} {
        error "$path does not start with the header '# $sweep_columns'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $sweep_columns]} {
            error "$path has a row of [llength $line] fields: '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path has a non-numeric field '$value'"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two temperatures"
    }
    return $rows
}

# One printed figure of a run: a command bench prints to command.log, a deck to run.log
# and its post script to post.log.
proc plots::printed {folder name} {
    set logs {}
    foreach log {command.log post.log run.log} {
        set path [file join $folder $log]
        if {[file isfile $path]} {
            lappend logs $path
            foreach line [split [read_text $path] \n] {
                if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]
                    && $key eq $name && [string is double -strict $value]} {
                    return [list $value $path]
                }
            }
        }
    }
    if {![llength $logs]} {
        error "$folder holds no command.log, post.log or run.log"
    }
    error "no figure $name in [join $logs {, }]"
}

# OUTPUT
proc plots::write_table {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# gnuplot draws into build/plots first, so that a failed plot leaves the committed picture alone.
proc plots::draw {name variables} {
    variable build
    variable here
    set script [required [file join $here $name.gp]]
    set picture [file join $build $name.png]
    set log [file join $build $name.log]
    file delete $picture

    set assignments {}
    dict for {key value} [dict merge [dict create \
            data [file join $build $name.dat] output $picture] $variables] {
        if {[string first ' $value] >= 0} {
            error "plot variable $key holds a quote: $value"
        }
        lappend assignments "$key='$value'"
    }
    if {[catch {exec gnuplot -e [join $assignments {; }] $script 2> $log} message]} {
        error "gnuplot failed on $script: $message\n[read_text $log]"
    }
    if {![file isfile $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no picture for $name ([read_text $log])"
    }
    file copy -force $picture [file join $here $name.png]
    puts "plots: doc/plots/$name.png"
}

# TRANSFER
# The model's code against temperature at each corner (one block a corner), then the
# transistors' counts from the agreement bench (one block a corner).
proc plots::transfer {root} {
    variable corners
    variable agreement_temperatures
    set inputs {}
    set text ""
    foreach corner $corners {
        set sweep [file join [lindex [samples $root model $corner] 0] sweep.txt]
        lappend inputs $sweep
        append text "# $corner model: temp_c code\n"
        foreach row [read_sweep $sweep] {
            append text "[lindex $row 0] [lindex $row 1]\n"
        }
        append text \n\n
    }
    foreach corner $corners {
        append text "# $corner transistors: temp_c count\n"
        foreach temp $agreement_temperatures {
            lassign [printed [run_at $root agreement $corner $temp] count_transistors] count log
            lappend inputs $log
            append text "$temp $count\n"
        }
        append text \n\n
    }
    variable build
    write_table [file join $build transfer.dat] $text
    draw transfer [dict create footer "Lines: model bench (model). Points: agreement bench\
(transistors, osc_core cells extracted). Runs of [run_date $inputs]."]
}

# RESIDUAL
# The two-point residual of the nominal run and of every sample, one block each.
proc plots::residual {root} {
    variable corners
    set inputs {}
    set text ""
    set block_corners {}
    set block_kinds {}
    foreach corner $corners {
        set folders [samples $root model $corner]
        if {[llength $folders] < 2} {
            error "no mismatch sample of the model bench at $corner in [file join $root spec model]"
        }
        foreach folder $folders {
            set sweep [file join $folder sweep.txt]
            lappend inputs $sweep
            append text "# [file tail $folder]: temp_c residual_two_point_c\n"
            foreach row [read_sweep $sweep] {
                append text "[lindex $row 0] [lindex $row 4]\n"
            }
            append text \n\n
            lappend block_corners $corner
            lappend block_kinds [expr {$folder eq [lindex $folders 0] ? "nominal" : "sample"}]
        }
    }
    variable build
    write_table [file join $build residual.dat] $text
    draw residual [dict create blocks $block_corners kinds $block_kinds \
        footer "Model bench (model), [llength $inputs] runs of [run_date $inputs]."]
}

# SUPPLY
# The counted period at each supply against the one at 1.8 V, one block a corner.
proc plots::supply {root} {
    variable corners
    set inputs {}
    set text ""
    foreach corner $corners {
        set folder [run_at $root supply $corner 27]
        append text "# $corner: supply_v period_us change_pct\n"
        # The window sits at the same edges at every supply, as in the supply bench.
        set tables {}
        foreach part $supply::tables {
            set path [required [file join $folder supply_$part.dat]]
            lappend inputs $path
            dict set tables $part [waveform::read $path]
        }
        if {[catch {
            set first [supply::first_counted [dict get $tables typical]]
            set periods {}
            foreach part $supply::tables {
                lappend periods [supply::period [dict get $tables $part] $first]
            }
        } result]} {
            error "$folder: $result"
        }
        set typical [lindex $periods 1 1]
        foreach pair $periods {
            lassign $pair level period
            append text [format "%.4f %.6f %.5f\n" $level [expr {$period * 1e6}] \
                [expr {100.0 * ($period - $typical) / $typical}]]
        }
        append text \n\n
    }
    variable build
    write_table [file join $build supply.dat] $text
    draw supply [dict create footer "Supply bench at 27 C (transistors, osc_core cells\
extracted). Runs of [run_date $inputs]."]
}

# WAKE-UP
# Block 0: the oscillator's nodes from power_up on. Block 1: each single period against
# the mean of the counted ones.
proc plots::wakeup {root} {
    variable corner_table
    variable wakeup_step
    set folder [run_at $root conversion tt 27]
    set path [required [file join $folder conversion.dat]]
    set table [waveform::read $path]
    set vdd [dict get $corner_table tt vdd]
    if {[catch {conversion::figures $table $vdd} figures]} {
        error "$path: $figures"
    }

    set times [waveform::column $table time]
    set wake [lindex [waveform::crossings $times [waveform::column $table power_up] \
        [expr {$vdd / 2}] rise] 0]
    set text "# time_us vtri vref va vb ctrl\n"
    set next -Inf
    foreach t $times vtri [waveform::column $table vtri] vref [waveform::column $table vref] \
            va [waveform::column $table va] vb [waveform::column $table vb] \
            ctrl [waveform::column $table ctrl] {
        if {$t < $wake || $t < $next} {
            continue
        }
        append text [format "%.4f %.5f %.5f %.5f %.5f %.4f\n" [expr {($t - $wake) * 1e6}] \
            $vtri $vref $va $vb $ctrl]
        set next [expr {$t + $wakeup_step}]
    }

    append text "\n\n# start_us period_us deviation_pct\n"
    set mean [dict get $figures period_us]
    # Only periods inside the conversion: the ctrl edge at power-down closes none.
    set sleep [lindex [waveform::later [waveform::crossings $times \
        [waveform::column $table power_up] [expr {$vdd / 2}] fall] $wake] 0]
    if {$sleep eq ""} {
        set sleep [lindex $times end]
    }
    set edges {}
    foreach edge [waveform::later [waveform::crossings $times [waveform::column $table ctrl] \
            [expr {$vdd / 2}] fall] $wake] {
        if {$edge < $sleep} {
            lappend edges $edge
        }
    }
    set count 0
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set period [expr {($stop - $start) * 1e6}]
        append text [format "%.4f %.5f %.4f\n" [expr {($start - $wake) * 1e6}] $period \
            [expr {100.0 * ($period - $mean) / $mean}]]
        incr count
    }
    if {$count < 2} {
        error "$path holds fewer than two oscillator periods after power_up"
    }
    variable build
    write_table [file join $build wakeup.dat] $text
    draw wakeup [dict create settle [dict get $figures settle_us] \
        span [format %.1f [expr {($sleep - $wake) * 1e6 + 2}]] \
        footer "Conversion bench at tt, 27 C (transistors, osc_core cells extracted).\
Run of [run_date [list $path]]."]
}

# POWER-DOWN
# Supply current from the rise of idle on.
proc plots::powerdown {root} {
    variable corner_table
    variable powerdown_corner
    variable powerdown_temperature
    set folder [run_at $root powerdown $powerdown_corner $powerdown_temperature]
    set path [required [file join $folder powerdown.dat]]
    set table [waveform::read $path]
    set times [waveform::column $table time]
    set idle [waveform::column $table idle]
    set current [waveform::column $table supply_na]

    # idle starts high before the sample edge, so the edge wanted is the first rise after a fall.
    set threshold [expr {[dict get $corner_table $powerdown_corner vdd] / 2}]
    set fall [lindex [waveform::crossings $times $idle $threshold fall] 0]
    if {$fall eq ""} {
        error "$path: idle never falls, so no conversion ran"
    }
    set rise [lindex [waveform::later [waveform::crossings $times $idle $threshold rise] $fall] 0]
    if {$rise eq ""} {
        error "$path: idle never rises after the conversion"
    }

    # The raw current carries a spike at every clk_ref edge, so each point is the mean over
    # one clk_ref cycle, as the bench's own 20 us mean is over forty of them.
    variable powerdown_cycle
    set text "# time_after_idle_us current_na (mean over one clk_ref cycle)\n"
    set rows 0
    for {set start $rise} {$start + $powerdown_cycle <= [lindex $times end]} \
            {set start [expr {$start + $powerdown_cycle}]} {
        set stop [expr {$start + $powerdown_cycle}]
        append text [format "%.4f %.6g\n" [expr {($stop - $rise) * 1e6}] \
            [waveform::average $times $current $start $stop]]
        incr rows
    }
    if {$rows < 2} {
        error "$path holds no samples after idle rises"
    }
    variable build
    write_table [file join $build powerdown.dat] $text
    draw powerdown [dict create footer "Power-down bench at $powerdown_corner, $powerdown_temperature C\
(transistors, osc_core cells extracted). Run of [run_date [list $path]]."]
}

# MAIN
# Tests source this file for its procedures, so the plots are drawn only when it runs as a script.
if {[file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 1} {
        puts stderr "plots: usage: tclsh doc/plots/plots.tcl RUN_FOLDER ?[join $plots::names |] ...?"
        exit 2
    }
    set root [file normalize [lindex $argv 0]]
    set chosen [lrange $argv 1 end]
    if {![llength $chosen]} {
        set chosen $plots::names
    }
    foreach name $chosen {
        if {$name ni $plots::names} {
            puts stderr "plots: no plot $name; the plots are [join $plots::names {, }]"
            exit 2
        }
    }
    if {![file isdirectory [file join $root spec]]} {
        puts stderr "plots: $root holds no spec folder of a signoff run"
        exit 1
    }
    if {[auto_execok gnuplot] eq ""} {
        puts stderr "plots: gnuplot is not installed"
        exit 1
    }

    if {[catch {
        set plots::corner_table [plots::corner_table $project]
        foreach name $chosen {
            plots::$name $root
        }
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
