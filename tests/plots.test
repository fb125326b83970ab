package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc plots plots.tcl]
source $script
set cases [file join $root tests cases]
set run [file join $cases plots_run]
configure -tmpdir [file join $root build tests]

# Every table and picture goes to a scratch folder, and draw is replaced so that no gnuplot
# runs and no picture in doc/plots is touched.
set plots::corner_table [plots::corner_table $root]
set plots::build [makeDirectory plots_build]
set plots::here [makeDirectory plots_pictures]
set committed [lmap path [lsort [glob -directory [file join $root doc plots] *.png]] {
    list [file tail $path] [file mtime $path] [file size $path]
}]
set drawn {}
proc plots::draw {name variables} {
    lappend ::drawn $name $variables
}

# HELPERS
# The rows of each block of a table, as lists of numbers, and its comment lines.
proc blocks {name} {
    set result {}
    set rows {}
    foreach line [split [plots::read_text [file join $plots::build $name.dat]] \n] {
        if {[string match #* $line]} {
            continue
        }
        if {$line eq ""} {
            if {[llength $rows]} {
                lappend result $rows
                set rows {}
            }
            continue
        }
        lappend rows $line
    }
    if {[llength $rows]} {
        lappend result $rows
    }
    return $result
}

proc headers {name} {
    lsearch -all -inline [split [plots::read_text [file join $plots::build $name.dat]] \n] #*
}

# Blocks of rows against expected ones, field by field within tolerance; the blocks
# themselves on a mismatch.
proc matches {blocks expected tolerance} {
    if {[llength $blocks] != [llength $expected]} {
        return $blocks
    }
    foreach rows $blocks want_rows $expected {
        if {[llength $rows] != [llength $want_rows]} {
            return $blocks
        }
        foreach row $rows want $want_rows {
            if {[llength $row] != [llength $want]} {
                return $blocks
            }
            foreach value $row target $want {
                if {abs($value - $target) > $tolerance} {
                    return $blocks
                }
            }
        }
    }
    return ok
}

proc tails {paths} {
    lmap path $paths {file tail $path}
}

# A scratch copy of the synthetic run, to be broken by a test.
proc copy_run {name} {
    set folder [makeDirectory $name]
    file copy [file join $::run spec] $folder
    return $folder
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc script {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    list $code $output
}

# SCRIPT

test plots-source {sourcing the script draws nothing} -body {
    list [info exists ::chosen] $drawn
} -result {0 {}}

test plots-usage {the script without a run folder prints its usage} -body {
    script
} -match glob -result {2 {plots: usage: *}}

test plots-unknown {an unknown plot name fails} -body {
    script $run noise
} -match glob -result {2 {plots: no plot noise;*}}

test plots-no-run {a missing run folder fails before any plot} -body {
    script [file join $cases plots_none]
} -match glob -result {1 {plots: *plots_none holds no spec folder*}}

# CORNERS

test plots-corners {each corner's temperature and supply come from the limits} -body {
    lmap corner {tt ss_cold ff_hot} {
        list [dict get $plots::corner_table $corner temp] [dict get $plots::corner_table $corner vdd]
    }
} -result {{27 1.8} {-40 1.62} {85 1.98}}

test plots-corners-missing {limits without one of the plotted corners fail} -setup {
    set project [makeDirectory plots_project]
    file mkdir [file join $project signoff]
    write_file [file join $project signoff habitat_probe.limits.toml] \
        "\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8\ntemp = 27\n"
} -body {
    plots::corner_table $project
} -cleanup {
    removeDirectory plots_project
} -returnCodes error -match glob -result {*has no corner ss_cold}

# RUN FOLDERS

test plots-parse {a folder name gives its corner and settings} -body {
    lmap name {tt tt_temp_27 ff_hot_sample_3 ss_cold_temp_-40 ss_cold_temp_-40_sample_12} {
        plots::parse_folder $name {tt ss_cold ff_hot}
    }
} -result {{corner tt} {corner tt temp 27} {corner ff_hot sample 3} {corner ss_cold temp -40}\
{corner ss_cold temp -40 sample 12}}

test plots-parse-longest {the longest corner name that fits wins} -body {
    list [plots::parse_folder ss_cold_temp_-40 {ss ss_cold}] [plots::parse_folder ss_temp_-40 {ss ss_cold}]
} -result {{corner ss_cold temp -40} {corner ss temp -40}}

test plots-parse-reject {names that are no run folder give nothing} -body {
    lmap name {typical ttx tt_ tt_temp tt_old tt_temp_27_ tt_Temp_27 tt_temp_27_sample ss cold_tt} {
        llength [plots::parse_folder $name {tt ss_cold ff_hot}]
    }
} -result {0 0 0 0 0 0 0 0 0 0}

test plots-runs {only a corner's own parsable folders are listed} -body {
    tails [dict keys [plots::runs $run model tt]]
} -result {tt tt_sample_1 tt_sample_10 tt_sample_2 tt_temp_27}

test plots-run-at-own {a folder without temp is taken at the corner's own temperature} -body {
    tails [list [plots::run_at $run agreement tt 27] [plots::run_at $run agreement ss_cold -40] \
        [plots::run_at $run agreement ff_hot 85]]
} -result {tt ss_cold ff_hot}

test plots-run-at-temp {a folder with temp is taken at that temperature} -body {
    tails [list [plots::run_at $run agreement tt -40] [plots::run_at $run agreement ss_cold 85]]
} -result {tt_temp_-40 ss_cold_temp_85}

test plots-run-at-prefer {a temp folder wins over the corner's own folder at the same temperature} -body {
    file tail [plots::run_at $run conversion tt 27]
} -result tt_temp_27

test plots-run-at-missing {no run at the temperature fails} -body {
    plots::run_at $run agreement tt 0
} -returnCodes error -match glob -result {no agreement run at tt, 0 C in *}

test plots-samples {the nominal run comes first, then the samples in numeric order} -body {
    tails [plots::samples $run model tt]
} -result {tt tt_sample_1 tt_sample_2 tt_sample_10}

test plots-samples-no-nominal {samples without the nominal run fail} -setup {
    set folder [copy_run plots_no_nominal]
    file delete -force [file join $folder spec model ff_hot]
} -body {
    plots::samples $folder model ff_hot
} -cleanup {
    removeDirectory plots_no_nominal
} -returnCodes error -match glob -result {no nominal model run at ff_hot in *}

test plots-no-bench {a run without the bench's folder fails} -body {
    plots::runs [file join $cases plots_none] supply tt
} -returnCodes error -match glob -result {no supply runs in *plots_none*}

# INPUTS

test plots-sweep {a sweep is read as rows of six numbers} -body {
    plots::read_sweep [file join $run spec model tt sweep.txt]
} -result {{-40 900 0 3515.6 0.00 0.00} {27 1000 0 3906.2 0.10 0.05} {85 1100 0 4296.9 0.00 0.00}}

test plots-sweep-header {a sweep with another header fails} -body {
    plots::read_sweep [file join $cases plots_sweep_header.txt]
} -returnCodes error -match glob -result {*does not start with the header*}

test plots-sweep-ragged {a sweep row with five fields fails} -body {
    plots::read_sweep [file join $cases plots_sweep_ragged.txt]
} -returnCodes error -match glob -result {*has a row of 5 fields*}

test plots-sweep-text {a non-numeric sweep field fails} -body {
    plots::read_sweep [file join $cases plots_sweep_text.txt]
} -returnCodes error -match glob -result {*non-numeric field 'n/a'}

test plots-sweep-short {a sweep of one temperature fails} -body {
    plots::read_sweep [file join $cases plots_sweep_short.txt]
} -returnCodes error -match glob -result {*fewer than two temperatures}

test plots-sweep-missing {a missing sweep fails} -body {
    plots::read_sweep [file join $cases plots_none sweep.txt]
} -returnCodes error -match glob -result {cannot read *sweep.txt}

test plots-printed {a figure is read from the first log that prints it} -body {
    list [plots::printed [file join $run spec agreement tt] count_transistors] \
        [plots::printed [file join $run spec agreement ss_cold_temp_85] count_transistors]
} -match glob -result {{1001 */agreement/tt/post.log} {1151 */agreement/ss_cold_temp_85/run.log}}

test plots-printed-missing {a figure that no log prints fails} -body {
    plots::printed [file join $run spec agreement tt] count_model
} -returnCodes error -match glob -result {no figure count_model in *post.log}

test plots-printed-no-log {a folder without logs fails} -body {
    plots::printed [file join $run spec model tt] count_transistors
} -returnCodes error -match glob -result {*holds no command.log, post.log or run.log}

# TRANSFER AND RESIDUAL

test plots-transfer {model codes of each nominal run, then transistor counts at three temperatures} -body {
    plots::transfer $run
    list [matches [blocks transfer] {
        {{-40 900} {27 1000} {85 1100}}
        {{-40 950} {27 1050} {85 1150}}
        {{-40 850} {27 950} {85 1050}}
        {{-40 901} {27 1001} {85 1101}}
        {{-40 951} {27 1051} {85 1151}}
        {{-40 851} {27 951} {85 1049}}
    } 0] [headers transfer]
} -result {ok {{# tt model: temp_c code} {# ss_cold model: temp_c code} {# ff_hot model: temp_c code}\
{# tt transistors: temp_c count} {# ss_cold transistors: temp_c count} {# ff_hot transistors: temp_c count}}}

test plots-transfer-garbled {a garbled sweep of a nominal run fails} -setup {
    set folder [copy_run plots_garbled_sweep]
    file copy -force [file join $cases plots_sweep_text.txt] [file join $folder spec model ss_cold sweep.txt]
} -body {
    plots::transfer $folder
} -cleanup {
    removeDirectory plots_garbled_sweep
} -returnCodes error -match glob -result {*ss_cold/sweep.txt has a non-numeric field*}

test plots-residual {the two-point residual of the nominal run and each sample, in sample order} -body {
    set drawn {}
    plots::residual $run
    list [matches [list [lmap block [blocks residual] {lindex $block 1}]] {{
        {27 0.10} {27 0.21} {27 0.22} {27 0.30} {27 -0.10} {27 -0.20} {27 0.05} {27 0.15}
    }} 1e-9] [lrange [lindex $drawn 1] 0 3]
} -result {ok {blocks {tt tt tt tt ss_cold ss_cold ff_hot ff_hot} kinds {nominal sample sample sample nominal sample nominal sample}}}

test plots-residual-no-sample {a corner without a mismatch sample fails} -setup {
    set folder [copy_run plots_no_sample]
    file delete -force [file join $folder spec model ff_hot_sample_1]
} -body {
    plots::residual $folder
} -cleanup {
    removeDirectory plots_no_sample
} -returnCodes error -match glob -result {no mismatch sample of the model bench at ff_hot*}

# SUPPLY
# Periods of 6.60, 6.64 and 6.68 us rise with the supply at tt, fall at ss_cold, and the
# typical one is the longest at ff_hot.

test plots-supply {each period and its change from the one at 1.8 V} -body {
    plots::supply $run
    matches [blocks supply] {
        {{1.62 6.60 -0.60241} {1.8 6.64 0} {1.98 6.68 0.60241}}
        {{1.62 6.68 0.60241} {1.8 6.64 0} {1.98 6.60 -0.60241}}
        {{1.62 6.62 -0.60060} {1.8 6.66 0} {1.98 6.60 -0.90090}}
    } 1e-5
} -result ok

test plots-supply-missing {a run without the high supply's table fails} -setup {
    set folder [copy_run plots_no_high]
    file delete [file join $folder spec supply ss_cold_temp_27 supply_high.dat]
} -body {
    plots::supply $folder
} -cleanup {
    removeDirectory plots_no_high
} -returnCodes error -match glob -result {cannot read *ss_cold_temp_27/supply_high.dat}

test plots-supply-garbled {a non-numeric field in a supply table fails} -setup {
    set folder [copy_run plots_garbled_supply]
    set path [file join $folder spec supply tt_temp_27 supply_typical.dat]
    write_file $path [string map {"0 1.8 0 1.8" "0 1.8 0 high"} [plots::read_text $path]]
} -body {
    plots::supply $folder
} -cleanup {
    removeDirectory plots_garbled_supply
} -returnCodes error -match glob -result {*supply_typical.dat line 2 has a non-numeric field 'high'}

test plots-supply-ragged {a short row in a supply table fails} -setup {
    set folder [copy_run plots_ragged_supply]
    set path [file join $folder spec supply tt_temp_27 supply_low.dat]
    write_file $path [string map {"0 1.62 0 1.62" "0 1.62 0"} [plots::read_text $path]]
} -body {
    plots::supply $folder
} -cleanup {
    removeDirectory plots_ragged_supply
} -returnCodes error -match glob -result {*supply_low.dat line 2 has 3 fields, expected 4}

test plots-supply-short {a supply run that stops before the window ends fails with its folder} -setup {
    set folder [copy_run plots_short_supply]
    set path [file join $folder spec supply ff_hot_temp_27 supply_high.dat]
    write_file $path [join [lrange [split [plots::read_text $path] \n] 0 30] \n]
} -body {
    plots::supply $folder
} -cleanup {
    removeDirectory plots_short_supply
} -returnCodes error -match glob -result {*ff_hot_temp_27: supply: fewer than * falling ctrl edges*}

# WAKE-UP
# ctrl falls at 0.6 us, before power_up rises at 1 us, and after it at 2, 7 and 11.4 us and
# then every 4 us to 59.4 us. power_up falls at 61 us, before the last fall at 62 us.

test plots-wakeup-periods {each period from wake-up to power-down against the counted mean} -body {
    set drawn {}
    plots::wakeup $run
    set expected {{1.0 5.0 25.0} {6.0 4.4 10.0}}
    for {set start 10.4} {$start < 55} {set start [expr {$start + 4.0}]} {
        lappend expected [list $start 4.0 0.0]
    }
    matches [lrange [blocks wakeup] 1 end] [list $expected] 1e-4
} -result ok

test plots-wakeup-variables {settling and the plotted span go to the picture} -body {
    set drawn {}
    plots::wakeup $run
    lassign $drawn name variables
    list $name [format %.4f [dict get $variables settle]] [dict get $variables span]
} -result {wakeup 10.4000 62.0}

test plots-wakeup-nodes {the node table starts at wake-up and is thinned to 20 ns} -body {
    plots::wakeup $run
    set times [lmap row [lindex [blocks wakeup] 0] {lindex $row 0}]
    set close 0
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        if {$b - $a < 0.02 - 1e-9} {
            incr close
        }
    }
    list [lindex $times 0] [lindex [lindex [blocks wakeup] 0] 0 1] $close [lindex [headers wakeup] 0]
} -result {0.0100 0.50000 0 {# time_us vtri vref va vb ctrl}}

test plots-wakeup-missing {a conversion run without its table fails} -setup {
    set folder [copy_run plots_no_conversion]
    file delete [file join $folder spec conversion tt_temp_27 conversion.dat]
} -body {
    plots::wakeup $folder
} -cleanup {
    removeDirectory plots_no_conversion
} -returnCodes error -match glob -result {cannot read *tt_temp_27/conversion.dat}

test plots-wakeup-no-column {a conversion table without ctrl fails} -setup {
    set folder [copy_run plots_no_ctrl]
    set path [file join $folder spec conversion tt_temp_27 conversion.dat]
    write_file $path [string map {" ctrl " " ctrl_n "} [plots::read_text $path]]
} -body {
    plots::wakeup $folder
} -cleanup {
    removeDirectory plots_no_ctrl
} -returnCodes error -match glob -result {*conversion.dat: waveform: no column ctrl}

# POWER-DOWN
# idle rises at 0.2 us, falls at 1 us and rises again at 3 us. From there the current is
# 5 nA, then 2 nA from 4 us, with a 50 nA, 20 ns triangle in the middle of each 500 ns cycle
# that adds 1 nA to the cycle's mean. The table ends at 6.2 us.

test plots-powerdown {the mean current over each whole cycle after idle rises} -body {
    plots::powerdown $run
    matches [blocks powerdown] {{{0.5 6} {1.0 6} {1.5 3} {2.0 3} {2.5 3} {3.0 3}}} 1e-4
} -result ok

test plots-powerdown-missing {a power-down run without its table fails} -setup {
    set folder [copy_run plots_no_powerdown]
    file delete [file join $folder spec powerdown ff_hot_temp_85 powerdown.dat]
} -body {
    plots::powerdown $folder
} -cleanup {
    removeDirectory plots_no_powerdown
} -returnCodes error -match glob -result {cannot read *ff_hot_temp_85/powerdown.dat}

test plots-powerdown-no-fall {a power-down run in which idle never falls fails} -setup {
    set folder [copy_run plots_idle_high]
    write_file [file join $folder spec powerdown ff_hot_temp_85 powerdown.dat] \
        "time idle supply_na\n0 1.98 3\n1e-06 1.98 3\n2e-06 1.98 3\n"
} -body {
    plots::powerdown $folder
} -cleanup {
    removeDirectory plots_idle_high
} -returnCodes error -match glob -result {*idle never falls*}

test plots-powerdown-no-rise {a power-down run in which idle stays low after the conversion fails} -setup {
    set folder [copy_run plots_idle_low]
    write_file [file join $folder spec powerdown ff_hot_temp_85 powerdown.dat] \
        "time idle supply_na\n0 1.98 3\n1e-06 0 20000\n2e-06 0 20000\n"
} -body {
    plots::powerdown $folder
} -cleanup {
    removeDirectory plots_idle_low
} -returnCodes error -match glob -result {*idle never rises after the conversion}

# PICTURES

test plots-pictures {no picture is written, and the committed ones are left alone} -body {
    set now [lmap path [lsort [glob -directory [file join $root doc plots] *.png]] {
        list [file tail $path] [file mtime $path] [file size $path]
    }]
    list [glob -nocomplain -directory $plots::here *] \
        [glob -nocomplain -directory $plots::build *.png] [expr {$now eq $committed}]
} -result {{} {} 1}

removeDirectory plots_build
removeDirectory plots_pictures
cleanupTests
