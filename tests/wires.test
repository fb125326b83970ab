package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout wires.tcl]
set cases [file join $root tests cases]

# Runs wires::measure in a case folder and returns its sums, rounded to 0.001 fF.
proc measure_case {folder} {
    set here [pwd]
    cd $folder
    try {
        lassign [wires::measure $folder] ports sums
    } finally {
        cd $here
    }
    set rounded {}
    foreach pair [lsort [dict keys $sums]] {
        lappend rounded $pair [format %.3f [dict get $sums $pair]]
    }
    return [list $ports $rounded]
}

# KNOWN ANSWER
# The level's flat extraction less each cell alone: a and b lose their cells' wiring,
# a's coupling into a cell's inner node counts to vss, and the cells' ports map onto
# the level's nets.
test wires-1 {level wiring is the flat extraction less the cells alone} -body {
    measure_case [file join $cases wires]
} -result {{vss a b c} {{a b} 2.000 {a vss} 6.000 {b c} 0.030 {b vss} 14.000 {c vss} 4.000}}

test wires-2 {the wire file folds small couplings into ground at both ends} -setup {
    set file [makeFile {} wires_out.spice]
} -body {
    lassign [measure_case [file join $cases wires]] ports sums
    wires::write_wires $ports $sums $file
    set channel [open $file]
    set text [read $channel]
    close $channel
    lsearch -all -inline -regexp [split $text \n] {^cw_}
} -cleanup {
    removeFile wires_out.spice
} -result {{cw_a a vss 6.00f} {cw_b b vss 14.03f} {cw_c c vss 4.03f} {cw_a_b a b 2.00f}}

test wires-3 {units: atto, femto, pico, nano and bare farads} -body {
    lmap value {500a 1.5f 0.002p 1e-6n 3e-15 2E-15} {format %.4f [wires::femtofarads $value]}
} -result {0.5000 1.5000 2.0000 1.0000 3.0000 2.0000}

# BROKEN INPUT
test wires-4 {a capacitor line with a split value fails} -body {
    measure_case [file join $cases wires_garbled]
} -returnCodes error -match glob -result {*unparsed capacitor line*}

test wires-5 {a value that is not a capacitance fails} -body {
    wires::femtofarads 7fF
} -returnCodes error -match glob -result {not a capacitance*}

test wires-6 {a missing cell extraction fails} -body {
    measure_case [file join $cases wires_missing]
} -returnCodes error -match glob -result {*cellb_flat.spice*}

test wires-7 {a level without its subcircuit fails} -body {
    wires::subckt_ports ".subckt other a b\n.ends" osc_core
} -returnCodes error -result {no subcircuit osc_core}

cleanupTests
