# Prints the figures of one run of a bench: tclsh benches/post.tcl NAME reads NAME.dat
# in the run folder through benches/lib/NAME.tcl.

set name [lindex $argv 0]
set library [file join [file dirname [info script]] lib $name.tcl]
if {[llength $argv] != 1 || ![file readable $library]} {
    puts stderr "post: usage: tclsh benches/post.tcl conversion|transfer|osc_core|supply"
    exit 2
}
source $library

foreach variable {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($variable)]} {
        puts stderr "post: $variable is not set"
        exit 1
    }
}

if {[catch {
    # A bench with several runs lists them in NAME::tables and writes NAME_PART.dat for each.
    if {[info exists ${name}::tables]} {
        set table {}
        foreach part [set ${name}::tables] {
            dict set table $part [waveform::read [file join $env(SIGNOFF_DIR) ${name}_$part.dat]]
        }
    } else {
        set table [waveform::read [file join $env(SIGNOFF_DIR) $name.dat]]
    }
    set figures [${name}::figures $table $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "post: $message"
    exit 1
}

dict for {figure value} $figures {
    puts [format "%s = %.6g" $figure $value]
}
