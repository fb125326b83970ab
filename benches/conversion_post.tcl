# Prints the conversion figures of one run of benches/conversion.sp.

source [file join [file dirname [info script]] lib conversion.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "conversion_post: $name is not set"
        exit 1
    }
}

if {[catch {
    set table [waveform::read [file join $env(SIGNOFF_DIR) conversion.dat]]
    set figures [conversion::figures $table $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "conversion_post: $message"
    exit 1
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
