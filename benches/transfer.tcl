# Runs the transfer bench over temperature at each corner and prints the two-point residual
# and its split by block. Usage: tclsh benches/transfer.tcl OUT CORNERS TEMPS CORES ?SAMPLES?

source [file join [file dirname [info script]] lib trim.tcl]

namespace eval transfer_run {
    variable trim_points {0 70}
    variable kelvin 273.15
}

proc transfer_run::finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Figures of every run below a folder, keyed by corner, seed and temperature.
proc transfer_run::collect {folder} {
    set runs {}
    foreach deck [glob -nocomplain -directory $folder -- */*/*/run.sp */*/*/*/run.sp] {
        set text [read [set channel [open $deck]]][close $channel]
        if {![regexp -line {^\* run at (\S+),} $text -> corner]
            || ![regexp -line {^\.temp\s+(\S+)} $text -> temp]
            || ![regexp -line {seed=(\d+)} $text -> seed]} {
            error "transfer: cannot read corner, temperature and seed from $deck"
        }
        # The post script prints the figures, so they are in post.log beside the deck.
        set log [file join [file dirname $deck] post.log]
        if {![file exists $log]} {
            error "transfer: $deck has no post.log"
        }
        set figures {}
        foreach line [split [read [set channel [open $log]]][close $channel] \n] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
                dict set figures $name $value
            }
        }
        foreach name {count vx_mv dv_buf_mv overshoot_mv runts scatter_pct} {
            if {![dict exists $figures $name] || ![finite [dict get $figures $name]]} {
                error "transfer: $log has no figure $name"
            }
        }
        dict set runs [list $corner $seed] [expr {double($temp)}] $figures
    }
    if {![dict size $runs]} {
        error "transfer: no runs below $folder"
    }
    return $runs
}

# Residuals of the whole count and of each term, from the figures of one chip over temperature.
proc transfer_run::parts {sweep} {
    variable trim_points
    variable kelvin
    set parts {total core buffers comparator rest}
    foreach part $parts {
        set series($part) {}
    }
    foreach temp [lsort -real [dict keys $sweep]] {
        set figures [dict get $sweep $temp]
        set kelvins [expr {$temp + $kelvin}]
        set count [dict get $figures count]
        set vx [dict get $figures vx_mv]
        set dv [dict get $figures dv_buf_mv]
        set swing [expr {$dv + [dict get $figures overshoot_mv]}]
        lappend series(total) $temp $count
        lappend series(core) $temp [expr {1.0 / $vx}]
        lappend series(buffers) $temp [expr {$dv / $kelvins}]
        lappend series(comparator) $temp [expr {$swing / $dv / $kelvins}]
        lappend series(rest) $temp [expr {$count * $vx / $swing / $kelvins}]
    }
    set result {}
    foreach part $parts {
        dict set result $part [trim::residuals $series($part) {*}$trim_points]
    }
    return $result
}

proc transfer_run::report {runs} {
    foreach key [lsort [dict keys $runs]] {
        lassign $key corner seed
        set sweep [dict get $runs $key]
        set residuals [parts $sweep]
        puts "\n$corner, seed $seed: residual after trim at 0 and 70 C (C)"
        puts [format "%6s %9s %8s %8s %8s %8s %8s %8s %5s" \
            T count total core buffers compar rest scatter% runts]
        foreach temp [lsort -real [dict keys $sweep]] {
            set figures [dict get $sweep $temp]
            set row [format "%6.1f %9.2f" $temp [dict get $figures count]]
            foreach part {total core buffers comparator rest} {
                append row [format " %8.3f" [dict get [dict get $residuals $part] $temp]]
            }
            append row [format " %8.4f %5d" [dict get $figures scatter_pct] [dict get $figures runts]]
            puts $row
        }
        lassign [trim::worst [dict get $residuals total]] temp worst
        puts [format "worst %+.3f C at %.0f C" $worst $temp]
    }
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh benches/transfer.tcl OUT CORNERS TEMPS CORES ?SAMPLES?"
        exit 2
    }
    lassign $argv out corners temps cores samples
    set command [list signoff sim signoff/habitat_probe.toml transfer --corner $corners \
        --at temp=$temps -j $cores --out $out]
    if {$samples ne ""} {
        lappend command --samples $samples
    }
    if {[catch {exec {*}$command >@stdout 2>@stderr} message]} {
        puts stderr "transfer: $message"
        exit 1
    }
    if {[catch {transfer_run::report [transfer_run::collect $out]} message]} {
        puts stderr $message
        exit 1
    }
}
