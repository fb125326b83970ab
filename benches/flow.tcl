namespace eval flow_run {
    variable corners {slow fast}
    variable design hp_logic
    variable platform sky130hd
}

proc flow_run::read_text {path} {
    if {![file exists $path]} {
        error "flow: no report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc flow_run::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# REPORT PARSING
# Worst setup and hold slack over the corners, antenna nets and open nets, from flow/final.tcl's report.
proc flow_run::final_figures {path corners} {
    set slack {}
    set counts {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(setup|hold)_slack (\S+) (\S+)$} $line -> check corner value]} {
            if {$corner ni $corners || ![finite $value]} {
                error "flow: cannot read '$line' in $path"
            }
            if {[dict exists $slack $check $corner]} {
                error "flow: $check slack of $corner twice in $path"
            }
            dict set slack $check $corner $value
        } elseif {[regexp {^(antenna_nets|unrouted_nets) (\S+)$} $line -> name value]} {
            if {![string is digit -strict $value] || [dict exists $counts $name]} {
                error "flow: cannot read '$line' in $path"
            }
            dict set counts $name $value
        } else {
            error "flow: cannot read '$line' in $path"
        }
    }

    set figures {}
    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            if {![dict exists $slack $check $corner]} {
                error "flow: no $check slack at $corner in $path"
            }
            set value [dict get $slack $check $corner]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        dict set figures ${check}_slack_ns $worst
    }
    foreach name {antenna_nets unrouted_nets} {
        if {![dict exists $counts $name]} {
            error "flow: no $name in $path"
        }
        dict set figures $name [dict get $counts $name]
    }
    return $figures
}

# DRC errors left by the detailed router: the count of its last iteration, once routing completed.
proc flow_run::route_drc_errors {path} {
    set text [read_text $path]
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (.*)$} $text]
    if {![llength $counts]} {
        error "flow: no violation count of the detailed router in $path"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "flow: detailed routing did not complete in $path"
    }
    set count [string trimright [lindex $counts end] .]
    if {![string is digit -strict $count]} {
        error "flow: cannot read the violation count '[lindex $counts end-1]' in $path"
    }
    return $count
}

proc flow_run::figures {work} {
    variable corners
    variable design
    variable platform
    set stem [file join $platform $design base]
    set result [final_figures [file join $work reports $stem 7_final.rpt] $corners]
    dict set result route_drc_errors [route_drc_errors [file join $work logs $stem 5_2_route.log]]
    dict set result violations [expr {[dict get $result route_drc_errors]
        + [dict get $result antenna_nets] + [dict get $result unrouted_nets]}]
    return $result
}

# RUN
proc flow_run::make {log args} {
    if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] {*}$args >>& $log} message]} {
        error "flow: make $args failed, see $log"
    }
}

proc flow_run::main {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "flow: $name is not set"
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }

    # Stale results would let make skip a stage, so every run starts from an empty work folder.
    set work [file join $folder work]
    file delete -force $work
    file mkdir $work
    set log [file join $folder flow.log]
    close [open $log w]

    set settings [list DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    set start [clock milliseconds]
    cd $work
    make $log {*}$settings finish
    make $log {*}$settings run RUN_SCRIPT=[file join $root flow final.tcl] RUN_LOG_NAME_STEM=7_final
    set minutes [expr {([clock milliseconds] - $start) / 60000.0}]

    set result [figures $work]
    foreach name {setup_slack_ns hold_slack_ns} {
        puts [format "%s = %.4f" $name [dict get $result $name]]
    }
    foreach name {route_drc_errors antenna_nets unrouted_nets violations} {
        puts "$name = [dict get $result $name]"
    }
    puts [format "wall_minutes = %.2f" $minutes]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow_run::main} message]} {
        puts stderr $message
        exit 1
    }
}
