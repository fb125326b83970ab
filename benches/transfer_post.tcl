# Prints the figures of one run of benches/transfer.sp.

source [file join [file dirname [info script]] lib transfer.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "transfer_post: $name is not set"
        exit 1
    }
}

if {[catch {
    set table [waveform::read [file join $env(SIGNOFF_DIR) transfer.dat]]
    set figures [transfer::figures $table $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "transfer_post: $message"
    exit 1
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
