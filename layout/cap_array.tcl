# The kit's generator always draws at the origin, so the unit is a cell of its own.
load cap_array_unit -silent
select top cell
select area
delete
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw {w 5 l 5 nx 1 ny 1}

# Magic refuses a via4 over the MiM contact, so every top plate gets a landing pad at its left.
box values -4.4um -0.64um -3.035um 0.64um
paint m4
save cap_array_unit

load cap_array -silent
select top cell
select area
delete
box values 0 0 0 0

namespace eval cap_array {

    # ARRAY MAP
    # Top row first. F = C_F, R = C_REF, O = C_OSC, D = dummy on vss.
    variable map {
        DDFFFFFFFDD
        DFFFFFFFFFD
        FFROOROORFF
        FFOORORROFF
        FFORROROOFF
        FFROOROORFF
        DFFFFFFFFFD
        DDFFFFFFFDD
    }
    variable columns 11
    variable rows 8

    # Pitch and position of unit (0, 0), taken at the centre of its metal3 plate
    variable pitch_x 8.5
    variable pitch_y 9.0  ;# room for a vss bar on each side of a track
    variable x0 7.5
    variable y0 9.0
    variable width [expr {$x0 + ($columns - 1) * $pitch_x + 7.0}]
    variable height [expr {$y0 + ($rows - 1) * $pitch_y + 2.7}]

    # Top plate (metal4) and bottom contact strip, from the unit's centre
    variable plate_dx -0.73
    variable plate_half 2.305
    variable strip_x1 2.93
    variable balance_length 22.3  ;# um of c_ref trunk over vss metal3

    proc rect {layer x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }

    proc kit_via {name x1 y1 x2 y2} {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        sky130::${name}_draw
    }

    proc pin {name index layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }

    proc unit_x {column} {
        variable x0
        variable pitch_x
        return [expr {$x0 + $column * $pitch_x}]
    }

    proc unit_y {row} {
        variable y0
        variable pitch_y
        return [expr {$y0 + $row * $pitch_y}]
    }

    proc plate_x {column} {
        variable plate_dx
        return [expr {[unit_x $column] + $plate_dx}]
    }

    # Centre of the via4 on a unit's landing pad
    proc pad_x {column} {
        return [expr {[unit_x $column] - 3.81}]
    }

    proc gap_y {row} {
        variable pitch_y
        return [expr {[unit_y $row] + $pitch_y / 2.0}]
    }

    proc kind {column row} {
        variable map
        variable rows
        return [string index [lindex $map [expr {$rows - 1 - $row}]] $column]
    }

    # metal4 down to a metal2 pin at the bottom edge, clear of the vss plate
    proc pin_stack {x1 x2} {
        rect m3 $x1 0.2 $x2 2.4
        kit_via via3 [expr {$x1 + 0.2}] 1.7 [expr {$x2 - 0.2}] 2.2
        kit_via via2 [expr {$x1 + 0.2}] 0.4 [expr {$x2 - 0.2}] 0.9
    }

    proc draw {} {
        variable columns
        variable rows
        variable width
        variable height
        variable plate_half
        variable strip_x1
        variable pitch_x
        variable pitch_y
        variable balance_length

        # BOTTOM PLATE
        # One metal3 band a row, joined by a spine at each side
        set left [expr {[unit_x 0] - 3.43}]
        set right [expr {[unit_x [expr {$columns - 1}]] + 3.43}]
        for {set row 0} {$row < $rows} {incr row} {
            rect m3 $left [expr {[unit_y $row] - 2.7}] $right [expr {[unit_y $row] + 2.7}]
        }
        rect m3 [expr {$left - 1.1}] [expr {[unit_y 0] - 2.7}] $left $height
        rect m3 $right [expr {[unit_y 0] - 2.7}] [expr {$right + 1.0}] $height

        # UNITS
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                box values [unit_x $column]um [unit_y $row]um [unit_x $column]um [unit_y $row]um
                getcell cap_array_unit child 0 0
            }
        }

        # DUMMIES
        # Each dummy's top plate is joined to its own bottom contact strip.
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                if {[kind $column $row] ne "D"} continue
                set x [unit_x $column]
                set y [unit_y $row]
                rect m4 [expr {$x + 1.5}] [expr {$y - 1.0}] [expr {$x + $strip_x1 + 0.1}] [expr {$y + 1.0}]
            }
        }

        # TRACKS
        # One metal4 track runs in each gap between rows, and a unit reaches the track above or
        # below it with a stub. The side columns of C_F go up to metal5 instead.
        set track_half 0.3
        set track_net {F O R O R O F}
        set stub_up {0 F 1 {} 2 R 3 O 4 R 5 O 6 F 7 {}}
        set stub_down {0 {} 1 F 2 O 3 R 4 O 5 R 6 {} 7 F}
        for {set row 0} {$row < $rows} {incr row} {
            foreach {direction table} [list up $stub_up down $stub_down] {
                set net [dict get $table $row]
                if {$net eq ""} continue
                set gap [expr {$direction eq "up" ? $row : $row - 1}]
                for {set column 1} {$column < $columns - 1} {incr column} {
                    if {[kind $column $row] ne $net} continue
                    set x [plate_x $column]
                    set y [unit_y $row]
                    set track [gap_y $gap]
                    if {$direction eq "up"} {
                        rect m4 [expr {$x - 1.0}] [expr {$y + $plate_half - 0.1}] [expr {$x + 1.0}] $track
                    } else {
                        rect m4 [expr {$x - 1.0}] $track [expr {$x + 1.0}] [expr {$y - $plate_half + 0.1}]
                    }
                    set left [expr {$x - 1.0}]
                    set right [expr {$x + 1.0}]
                    if {![info exists track_left($gap)] || $left < $track_left($gap)} {
                        set track_left($gap) $left
                    }
                    if {![info exists track_right($gap)] || $right > $track_right($gap)} {
                        set track_right($gap) $right
                    }
                }
            }
        }

        # SHIELDS
        # A vss bar lies between each track and every plate along it that is not on the
        # track's net, and each unit's bottom contact strip reaches out to the bars.
        set shield_inner [expr {$plate_half + 0.4}]
        set shield_outer [expr {$pitch_y / 2.0 - $track_half - 0.3}]
        for {set row 0} {$row < $rows} {incr row} {
            set y [unit_y $row]
            for {set column 0} {$column < $columns} {incr column} {
                set x [unit_x $column]
                set bottom [expr {$row > 0 ? $y - $shield_outer : $y - 2.64}]
                set top [expr {$row < $rows - 1 ? $y + $shield_outer : $y + 2.64}]
                rect m4 [expr {$x + $strip_x1}] $bottom [expr {$x + $strip_x1 + 0.48}] $top
                set kind [kind $column $row]
                if {$kind eq "D"} continue
                set first [expr {$column > 0 ? $x - $pitch_x + $strip_x1 : $x - 4.4}]
                set last [expr {$x + $strip_x1 + 0.48}]
                if {$row > 0 && $kind ne [lindex $track_net [expr {$row - 1}]]} {
                    rect m4 $first [expr {$y - $shield_outer}] $last [expr {$y - $shield_inner}]
                }
                if {$row < $rows - 1 && $kind ne [lindex $track_net $row]} {
                    rect m4 $first [expr {$y + $shield_inner}] $last [expr {$y + $shield_outer}]
                }
            }
        }

        # c_ref leaves on a trunk at the left side, c_osc on one at the right
        set trunk_ref {1.0 2.5}
        set trunk_osc [list [expr {$width - 2.5}] [expr {$width - 1.0}]]
        for {set gap 0} {$gap < $rows - 1} {incr gap} {
            set left $track_left($gap)
            set right $track_right($gap)
            switch [lindex $track_net $gap] {
                R { set left [lindex $trunk_ref 0] }
                O { set right [lindex $trunk_osc 1] }
            }
            set y [gap_y $gap]
            rect m4 $left [expr {$y - $track_half}] $right [expr {$y + $track_half}]
        }
        rect m4 [lindex $trunk_ref 0] 1.5 [lindex $trunk_ref 1] [expr {[gap_y 4] + $track_half}]
        rect m4 [lindex $trunk_osc 0] 1.5 [lindex $trunk_osc 1] [expr {[gap_y 5] + $track_half}]

        # C_F CROSSINGS
        # Where the column 9 stripe of c_f crosses an outer c_osc track, c_osc dives to
        # metal3 under a vss metal4 cover that joins the bars on both sides. Metal3 keeps
        # 1.34 um from the MiM plates there, as capm.11 asks.
        set cross_x [pad_x 9]
        foreach gap {1 5} {
            set y [gap_y $gap]
            set first [expr {$cross_x - 3.6}]
            set last [expr {$cross_x + 3.6}]
            box values ${first}um [expr {$y - $track_half}]um ${last}um [expr {$y + $track_half}]um
            erase m4
            kit_via via3 [expr {$first - 0.5}] [expr {$y - 0.25}] $first [expr {$y + 0.25}]
            kit_via via3 $last [expr {$y - 0.25}] [expr {$last + 0.5}] [expr {$y + 0.25}]
            rect m3 [expr {$first - 0.5}] [expr {$y - 0.25}] [expr {$last + 0.5}] [expr {$y + 0.25}]
            set cover [expr {$pitch_y / 2.0 - $shield_inner}]
            rect m4 [expr {$first + 0.45}] [expr {$y - $cover}] [expr {$last - 0.45}] [expr {$y + $cover}]
        }

        # Metal3 on vss under part of the c_ref trunk sets the wiring balance. c_osc carries
        # more track than c_ref, and its wiring to vss must stay at 16/12 of c_ref's.
        set bottom [expr {[unit_y 0] - 2.7}]
        rect m3 [lindex $trunk_ref 0] $bottom [expr {[unit_x 0] - 3.43}] [expr {$bottom + $balance_length}]

        # C_F SIDE COLUMNS ON METAL5
        # A metal5 stripe over the landing pads of each side column, the two stripes of
        # a side bridged over rows 2 and 5. On the right the stripes stop short of the
        # middle c_osc track, so c_f crosses c_osc only twice.
        foreach {first second} {0 1 9 10} {
            foreach column [list $first $second] {
                set x [pad_x $column]
                set rows_used {}
                for {set row 1} {$row <= 6} {incr row} {
                    if {[kind $column $row] ne "F"} continue
                    set y [unit_y $row]
                    kit_via via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
                    lappend rows_used $row
                }
                set spans [list $rows_used]
                if {$first == 9} {
                    set spans [list [lmap row $rows_used {if {$row > 3} continue; set row}] \
                        [lmap row $rows_used {if {$row < 4} continue; set row}]]
                }
                foreach span $spans {
                    rect m5 [expr {$x - 0.8}] [expr {[unit_y [lindex $span 0]] - 0.8}] \
                        [expr {$x + 0.8}] [expr {[unit_y [lindex $span end]] + 0.8}]
                }
            }
            foreach row {2 5} {
                set y [unit_y $row]
                rect m5 [expr {[pad_x $first] - 0.8}] [expr {$y - 0.8}] \
                    [expr {[pad_x $second] + 0.8}] [expr {$y + 0.8}]
            }
        }

        # c_f comes down on metal5 over the corner dummies
        set cf_x [pad_x 1]
        rect m5 [expr {$cf_x - 0.8}] 2.6 [expr {$cf_x + 0.8}] [unit_y 1]
        rect m4 [expr {$cf_x - 0.9}] 1.5 [expr {$cf_x + 0.9}] 4.2
        kit_via via4 [expr {$cf_x - 0.59}] 2.8 [expr {$cf_x + 0.59}] 3.98

        # PIN STACKS
        pin_stack {*}$trunk_ref
        pin_stack {*}$trunk_osc
        pin_stack [expr {$cf_x - 0.75}] [expr {$cf_x + 0.75}]

        # SUBSTRATE TAP AND VSS RAIL
        rect m1 0 0 $width 1.5
        kit_via subconn 0.4 0.55 [expr {$width - 0.4}] 0.95
        kit_via mcon 0.4 0.55 [expr {$width - 0.4}] 0.95

        # Plate to rail, between the pin stacks
        foreach x {25 45 65 80} {
            rect m3 $x 0.2 [expr {$x + 2.0}] 7.0
            kit_via via2 [expr {$x + 0.2}] 0.4 [expr {$x + 1.8}] 0.9
            kit_via via1 [expr {$x + 0.2}] 0.4 [expr {$x + 1.8}] 0.9
        }

        # PORTS
        pin c_ref 1 m2 [lindex $trunk_ref 0] 0 [lindex $trunk_ref 1] 1.2
        pin c_osc 2 m2 [lindex $trunk_osc 0] 0 [lindex $trunk_osc 1] 1.2
        pin c_f 3 m2 [expr {$cf_x - 0.75}] 0 [expr {$cf_x + 0.75}] 1.2
        pin vss 4 m1 0 0 $width 1.5
        rect m2 5.0 0 6.5 1.2
        kit_via via1 5.2 0.4 6.3 0.9
        pin vss 4 m2 5.0 0 6.5 1.2
    }
}

cap_array::draw
select top cell
save cap_array
