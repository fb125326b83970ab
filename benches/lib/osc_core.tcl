# Figures of one run of benches/osc_core.sp: the settled period and the runts on chg.

source [file join [file dirname [info script]] waveform.tcl]

namespace eval osc_core {
    variable settled 30e-6         ;# the bias has settled by then
    variable periods 4             ;# periods averaged
    variable runt_width 100e-9     ;# a chg pulse shorter than this is a runt
}

# Periods are taken from vtri through the middle of its swing, so that a runt on chg
# cannot shift the count of edges.
proc osc_core::figures {table vdd} {
    variable settled
    variable periods
    variable runt_width

    set times [waveform::column $table time]
    set vtri [waveform::column $table vtri]
    lassign [waveform::extremes $times $vtri $settled [lindex $times end]] low high
    set rises [waveform::later [waveform::crossings $times $vtri [expr {($low + $high) / 2}] rise] $settled]
    if {[llength $rises] <= $periods} {
        error "osc_core: fewer than [expr {$periods + 1}] vtri rises after [expr {$settled * 1e6}] us"
    }
    set start [lindex $rises 0]
    set period [expr {([lindex $rises $periods] - $start) / $periods}]

    set runts [waveform::runts $times [waveform::column $table chg] [expr {$vdd / 2}] \
        $start $runt_width]
    return [dict create period_us [expr {$period * 1e6}] chg_runts $runts]
}
