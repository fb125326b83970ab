namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rtl {
        rtl/hp_counters.sv rtl/hp_fsm.sv rtl/hp_logic.sv rtl/hp_cosim.sv rtl/hp_analog_model.sv
    }
    variable coefficients tests/cases/model_ideal.coef
    variable seconds 600
}

# Runs one tool under a time limit with its messages appended to log, and
# returns them. Icarus prints $fatal and $error as FATAL and ERROR lines, which
# signoff would read as a run that could not be made, so none reach stdout.
proc logic::run {log tool args} {
    variable seconds
    set channel [open $log a]
    puts $channel "\$ $tool [join $args]"
    set status [catch {exec timeout -k 10 $seconds $tool {*}$args 2>@1} output options]
    puts $channel $output
    close $channel
    if {!$status} {
        return $output
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {}
        POSIX {error "cannot run $tool under timeout: [lindex [split $output \n] 0]"}
        default {error "$tool ended with $code, see $log"}
    }
    switch -- [lindex $code 2] {
        124 {error "$tool ran out of time after $seconds s, see $log"}
        126 - 127 {error "cannot run $tool, see $log"}
        default {error "$tool exited with status [lindex $code 2], see $log"}
    }
}

# Compiles one testbench with the RTL and the model, and returns what its run printed.
proc logic::simulate {folder top testbench log args} {
    variable root
    variable rtl
    set sources {}
    foreach path [concat $rtl [list $testbench]] {
        lappend sources [file join $root $path]
    }
    set image [file join $folder $top.vvp]
    file delete $image
    run $log iverilog -g2012 -Wall -Wno-timescale -I [file join $root tests rtl] -s $top \
        -o $image {*}$sources
    return [run $log vvp -n $image {*}$args]
}

# The value of the one line "name = N" in text. A missing, repeated or garbled
# count is an error, never a zero.
proc logic::count {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp "^$name\\s*=" $line]} {
            if {![regexp "^$name = (\\d+)\$" $line -> value]} {
                error "cannot read '$line'"
            }
            lappend values [scan $value %d]
        }
    }
    if {[llength $values] == 0} {
        error "no count '$name'"
    }
    if {[llength $values] > 1} {
        error "count '$name' printed [llength $values] times"
    }
    return [lindex $values 0]
}

proc logic::folder {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        return $::env(SIGNOFF_DIR)
    }
    return [file join $root build logic]
}

proc logic::main {} {
    variable root
    variable coefficients
    set folder [file normalize [folder]]
    file mkdir $folder
    set log [file join $folder logic.log]
    close [open $log w]
    set model_coefficients +coefficients=[file join $root $coefficients]

    # SIMULATIONS
    set bench [simulate $folder hp_model_tb tests/rtl/hp_model_tb.sv $log $model_coefficients]
    set reset [simulate $folder hp_reset_tb tests/rtl/hp_reset_tb.sv $log $model_coefficients]

    # COUNTS
    foreach {name text} [list checks $bench failures $bench unknown_outputs $reset] {
        if {[catch {count $text $name} value]} {
            error "$value, see $log"
        }
        set figure($name) $value
    }
    if {$figure(checks) == 0} {
        error "hp_model_tb made no checks, see $log"
    }

    puts "hp_model_tb: $figure(checks) checks, messages in $log"
    puts "failures = $figure(failures)"
    puts "unknown_outputs = $figure(unknown_outputs)"
}

if {[info script] eq $argv0} {
    if {[catch {logic::main} message]} {
        puts "logic: [lindex [split $message \n] 0]"
        exit 1
    }
}
