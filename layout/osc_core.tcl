set root [file normalize [file join [file dirname [info script]] ..]]

namespace eval osc_core {

    variable cells {ptat_core cap_array integrator comparator}
    variable ports {
        vdd vdd_sw vss pu pu_b startup comp_en set_tri phi1 phi1_b phi2 phi2_b
        va_buf vb_buf vbp vbpc vbn vbnc chg c_ref c_f vtri vref
    }

    # Placement, left to right
    variable margin 2.0
    variable gap_array 4.0       ;# ptat_core to cap_array
    variable gap_bias 8.0        ;# cap_array to integrator, room for the bias lines
    variable gap_comparator 4.0  ;# integrator to comparator

    # Bottom channel: the vss track at the edge, then one metal3 track a net, bottom up.
    # pu and pu_b stay put while the core runs, so they shield vtri and vref. c_ref's
    # pin sits between phi1 and phi2_b, so its track is the one next to the cells and
    # its port drops from cap_array: a long run beside the phases made I_PTAT follow vdd.
    variable vss_track {0.0 1.2}
    variable track_pitch 1.5
    variable track_width 0.5
    variable bottom_tracks {vtri pu vref pu_b vbn vbp vbpc c_f chg c_ref}
    variable line_pitch 2.0

    # Top channel above ptat_core: bias tracks, then vdd at the edge
    variable top_tracks {vbn vbp vbpc}

    # Cell pins at the bottom edge, by osc_core net
    variable bottom_pins {
        vss     {ptat_core vss cap_array vss integrator vss comparator vss}
        pu      {ptat_core pu integrator pu comparator pu}
        pu_b    {ptat_core pu_b integrator pu_b comparator pu_b}
        c_ref   {cap_array c_ref ptat_core c_ref}
        c_f     {ptat_core c_f cap_array c_f}
        vtri    {cap_array c_osc integrator c_osc}
        vref    {integrator vref}
        chg     {integrator chg}
        vbp     {integrator vbp comparator vbp}
        vbn     {integrator vbn comparator vbn}
        vbpc    {integrator vbpc}
        startup {ptat_core startup}
        phi1    {ptat_core phi1}
        phi1_b  {ptat_core phi1_b}
        phi2    {ptat_core phi2}
        phi2_b  {ptat_core phi2_b}
        set_tri {integrator set_tri}
        va_buf  {integrator va_buf}
        vb_buf  {integrator vb_buf}
        comp_en {comparator comp_en}
    }

    # Comparator pins at its top edge, by osc_core net. They reach their bottom tracks
    # on metal4 across the cell, which leaves metal4 free.
    variable top_pins {
        vtri    {comparator inn}
        vref    {comparator inp}
        chg     {comparator chg}
    }

    variable origin
    variable size
    variable pin_table

    proc rect {layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    proc via2 {x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        sky130::via2_draw
    }

    proc via3 {x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        sky130::via3_draw
    }

    proc um {value} {
        return [magic::i2u $value]
    }

    # Metal2 pin rectangles of a loaded cell, in its own microns, by label
    proc read_pins {cell} {
        variable pin_table
        variable size
        load $cell
        select top cell
        set size($cell) [lmap value [box values] {um $value}]
        select area labels
        set texts [setlabel text]
        set boxes [setlabel box]
        set layers [setlabel layer]
        select clear
        # Magic lists every selected label's text and box twice, and its layer once.
        if {[llength $texts] != 2 * [llength $layers]} {
            error "$cell: label query gave [llength $texts] texts for [llength $layers] layers"
        }
        for {set index 0} {$index < [llength $layers]} {incr index} {
            if {[lindex $layers $index] ne "metal2"} continue
            set name [lindex $texts [expr {2 * $index}]]
            set corners [lmap value [lindex $boxes [expr {2 * $index}]] {um $value}]
            lappend pin_table($cell,$name) $corners
        }
    }

    # A pin in osc_core microns; a cell's vss and vdd pins are told apart by height
    proc pin {cell name {edge bottom}} {
        variable pin_table
        variable origin
        variable size
        if {![info exists pin_table($cell,$name)]} {
            error "$cell has no metal2 pin $name"
        }
        set found {}
        foreach corners $pin_table($cell,$name) {
            lassign $corners x1 y1 x2 y2
            if {$edge eq "bottom" && $y1 < [lindex $size($cell) 3] / 2.0} {
                set found $corners
            }
            if {$edge eq "top" && $y2 > [lindex $size($cell) 3] / 2.0} {
                set found $corners
            }
        }
        if {$found eq ""} {
            error "$cell has no metal2 pin $name on its $edge edge"
        }
        lassign $found x1 y1 x2 y2

        # Magic keeps some rail labels as a line on the pad's left edge, so a pin narrower
        # than a track is taken as a track's width from that edge, inside the pad.
        variable track_width
        if {$x2 - $x1 < $track_width} {
            set x2 [expr {$x1 + $track_width}]
        }
        lassign $origin($cell) x y
        return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }

    proc port_label {name x1 y1 x2 y2} {
        variable ports
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c metal2
        port make [expr {[lsearch -exact $ports $name] + 1}]
    }

    proc track_y {net} {
        variable bottom_tracks
        variable vss_track
        variable track_pitch
        set index [lsearch -exact $bottom_tracks $net]
        return [expr {[lindex $vss_track 1] + $track_pitch * ($index + 1)}]
    }

    proc draw {} {
        variable cells
        variable margin
        variable gap_array
        variable gap_bias
        variable gap_comparator
        variable vss_track
        variable track_pitch
        variable track_width
        variable bottom_tracks
        variable top_tracks
        variable line_pitch
        variable bottom_pins
        variable top_pins
        variable origin
        variable size

        foreach cell $cells {
            read_pins $cell
        }

        load osc_core -silent
        select top cell
        select area
        delete

        # PLACEMENT
        set cell_y [expr {[track_y [lindex $bottom_tracks end]] + 1.5}]
        set x $margin
        foreach cell $cells instance {xptat xcaps xint xcmp} gap [list $gap_array $gap_bias $gap_comparator 0] {
            set origin($cell) [list $x $cell_y]
            box values ${x}um ${cell_y}um ${x}um ${cell_y}um
            getcell $cell child 0 0
            identify $instance
            set x [expr {$x + [lindex $size($cell) 2] + $gap}]
        }
        set width [expr {$x + $margin}]
        set ptat_top [expr {$cell_y + [lindex $size(ptat_core) 3]}]
        set top_track0 [expr {$ptat_top + 1.5}]
        set vdd_track [list [expr {$top_track0 + [llength $top_tracks] * $track_pitch}] 0]
        lset vdd_track 1 [expr {[lindex $vdd_track 0] + 1.5}]
        set height [lindex $vdd_track 1]
        set half [expr {$track_width / 2.0}]

        # BOTTOM CHANNEL
        # Every pin drops on metal2 to its net's track, or to the edge for a net with
        # no track. The first drop of a net goes on to the edge and carries the port,
        # unless the port is at the top.
        rect m3 0 [lindex $vss_track 0] $width [lindex $vss_track 1]
        set vss_y [expr {([lindex $vss_track 0] + [lindex $vss_track 1]) / 2.0}]
        dict for {net members} $bottom_pins {
            set left {}
            set right {}
            set first [expr {$net ni $top_tracks}]
            foreach {cell name} $members {
                lassign [pin $cell $name] x1 y1 x2 y2
                if {$net eq "vss"} {
                    set y $vss_y
                } elseif {$net in $bottom_tracks} {
                    set y [track_y $net]
                } else {
                    set y {}
                }
                set bottom [expr {$first || $y eq "" ? 0 : $y - $half}]
                rect m2 $x1 $bottom $x2 $y2
                if {$y ne ""} {
                    via2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
                }
                if {$first} {
                    port_label $net $x1 0 $x2 $track_width
                    set first 0
                }
                if {$left eq "" || $x1 < $left} { set left $x1 }
                if {$right eq "" || $x2 > $right} { set right $x2 }
            }
            if {$net in $bottom_tracks} {
                set bias_x($net) [list $left $right]
            }
        }

        # BIAS LINES
        # vbn, vbp and vbpc leave ptat_core at its top edge, cross over cap_array in the
        # top channel and come down between cap_array and the integrator.
        set line_x [expr {[lindex $origin(cap_array) 0] + [lindex $size(cap_array) 2] + 1.5}]
        foreach net $top_tracks {
            set top_y [expr {$top_track0 + [lsearch -exact $top_tracks $net] * $track_pitch}]
            set bottom_y [track_y $net]
            lassign [pin ptat_core $net top] x1 y1 x2 y2
            rect m2 $x1 $y1 $x2 $height
            via2 $x1 [expr {$top_y - $half}] $x2 [expr {$top_y + $half}]
            port_label $net $x1 [expr {$height - $track_width}] $x2 $height
            set line_right [expr {$line_x + $track_width}]
            rect m3 $x1 [expr {$top_y - $half}] $line_right [expr {$top_y + $half}]
            rect m2 $line_x [expr {$bottom_y - $half}] $line_right [expr {$top_y + $half}]
            via2 $line_x [expr {$top_y - $half}] $line_right [expr {$top_y + $half}]
            via2 $line_x [expr {$bottom_y - $half}] $line_right [expr {$bottom_y + $half}]
            lassign $bias_x($net) left right
            rect m3 [expr {min($left, $line_x)}] [expr {$bottom_y - $half}] \
                [expr {max($right, $line_right)}] [expr {$bottom_y + $half}]
            set bias_x($net) {}
            set line_x [expr {$line_x + $line_pitch}]
        }
        lassign [pin ptat_core vbnc top] x1 y1 x2 y2
        rect m2 $x1 $y1 $x2 $height
        port_label vbnc $x1 [expr {$height - $track_width}] $x2 $height

        # COMPARATOR TOP PINS
        # Each pin rises on metal2 above the cell, steps up to metal4 and comes down across
        # the cell to its track. vdd_sw rises straight to its port at the top edge.
        set hop_y [expr {$cell_y + [lindex $size(comparator) 3] + 1.5}]
        dict for {net members} $top_pins {
            foreach {cell name} $members {
                lassign [pin $cell $name top] x1 y1 x2 y2
                set y [track_y $net]
                rect m2 $x1 $y1 $x2 [expr {$hop_y + $half}]
                via2 $x1 [expr {$hop_y - $half}] $x2 [expr {$hop_y + $half}]
                via3 $x1 [expr {$hop_y - $half}] $x2 [expr {$hop_y + $half}]
                rect m4 $x1 [expr {$y - $half}] $x2 [expr {$hop_y + $half}]
                via3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
                if {![info exists bias_x($net)] || $bias_x($net) eq ""} {
                    set bias_x($net) [list $x1 $x2]
                } else {
                    lassign $bias_x($net) left right
                    set bias_x($net) [list [expr {min($left, $x1)}] [expr {max($right, $x2)}]]
                }
            }
        }
        lassign [pin comparator vdd_sw top] x1 y1 x2 y2
        rect m2 $x1 $y1 $x2 $height
        port_label vdd_sw $x1 [expr {$height - $track_width}] $x2 $height

        # Remaining bottom tracks
        foreach net [array names bias_x] {
            if {$bias_x($net) eq ""} continue
            lassign $bias_x($net) left right
            set y [track_y $net]
            rect m3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        }

        # VDD
        rect m3 0 [lindex $vdd_track 0] $width [lindex $vdd_track 1]
        set vdd_y [expr {([lindex $vdd_track 0] + [lindex $vdd_track 1]) / 2.0}]
        set first 1
        foreach cell {ptat_core integrator comparator} {
            lassign [pin $cell vdd top] x1 y1 x2 y2
            rect m2 $x1 $y1 $x2 $height
            via2 $x1 [expr {$vdd_y - 0.5}] $x2 [expr {$vdd_y + 0.5}]
            if {$first} {
                port_label vdd $x1 [expr {$height - $track_width}] $x2 $height
                set first 0
            }
        }

        select top cell
        save osc_core
    }
}

if {[catch {
    file delete -force [file join $root build layout]
    file mkdir [file join $root build layout]
    cd [file join $root build layout]
    foreach cell $osc_core::cells {
        source [file join $root layout $cell.tcl]
    }
    osc_core::draw
    foreach cell [concat $osc_core::cells osc_core] {
        load $cell
        gds write $cell
    }
} message]} {
    puts stderr "layout/osc_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
