namespace eval ptat_core {

# DRAWING HELPERS

proc grid {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# The kit's generators draw at the origin, so every device is drawn in a
# cell of its own and placed by its centre.
proc place {name x y generator params {orient {}}} {
    set cell ptat_core_$name
    load $cell
    box values -100um -100um 100um 100um
    select area
    delete
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $params]
    save $cell
    load ptat_core
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell {*}$orient child 0 0
}

proc pin {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc draw {} {
    load ptat_core
    box values -1000um -1000um 1000um 1000um
    select area
    delete

    # FLOORPLAN
    # Rows run bottom to top. Each row has a gate channel below it and a
    # source/drain channel above it, with one metal2 track per net. Nets joined
    # by "/" share a track, and their runs must not overlap. A device is
    # {name type w l nf contacts gates ?strap?}, and "-" marks an internal
    # diffusion. A contact marked "~" joins the last contact of its net on local
    # interconnect just above the diffusion, and a strapped gate joins the
    # previous device's gate pad on metal1. An ntap entry is a well tap l long.
    # A link entry joins the net's two switch channels on metal3 in the gap
    # before the next device.

    set gap 0.7
    set island_gap 0.9
    set links {}
    set islands {}
    set pitch 0.56
    set ports {vdd vss pu pu_b startup phi1 phi1_b phi2 phi2_b c_ref c_f vbp vbpc vbn vbnc}

    set rows {
        switches {
            gate {kick0/kick1 phi1 phi2 pu_b phi1_b phi2_b kick startup/na}
            sd {kick0/kick1 pump vss kick vdd c_f c_ref na vbp_core vbpc}
            devices {
                {XS1D nfet_01v8 0.42 0.5 1 {c_f c_f} phi1_b}
                {XS1 nfet_01v8 0.84 0.5 1 {c_f c_ref} phi1}
                {XS1DR nfet_01v8 0.42 0.43 1 {c_ref c_ref} phi1_b}
                {XS2D nfet_01v8 0.42 0.5 1 {c_ref c_ref} phi2_b}
                {XS2 nfet_01v8 0.84 0.5 1 {c_ref vss} phi2}
                {- link na}
                {XNDET nfet_01v8 2.5 5 1 {vss kick0} na}
                {- link kick0}
                {XNKOFF_PS2_PS1 nfet_01v8 0.42 0.5 3 {vss ~kick0 pump vdd} {pu_b phi1 phi2}}
                {XKN1 nfet_01v8 1 0.5 1 {kick1 vss} kick0}
                {XKP1 pfet_01v8 0.42 2 1 {kick1 vdd} kick0 strap}
                {XKP2 pfet_01v8 0.42 0.5 1 {vdd kick} kick1}
                {TAP ntap 0.42 0.6 1 vdd {}}
                {- link kick1}
                {XKN2 nfet_01v8 0.42 0.5 1 {kick vss} kick1}
                {- link kick}
                {XST_SK nfet_01v8 0.42 4 6 {vss vbp_core vss vbpc vss c_f vss} {kick startup kick startup kick startup}}
            }
        }
        pair_low {
            gate {na vbn vbnc pu_b}
            sd {c_f nd vss vbn vbn_core vbnc m0 na}
            devices {
                {XN1_0 nfet_01v8 10 5 1 {c_f nd} na}
                {XN1_1 nfet_01v8 10 5 1 {c_f nd} na}
                {XN1_2 nfet_01v8 10 5 1 {c_f nd} na}
                {XNO nfet_01v8 1 8 1 {vss vbn} vbn}
                {XNBC nfet_01v8_lvt 1 2 1 {vbn_core vbnc} vbnc}
                {XOFF3_4 nfet_01v8 0.42 0.5 2 {m0 vss na} {pu_b pu_b}}
                {XOFF5_6 nfet_01v8 0.42 0.5 2 {vbn_core vss vbnc} {pu_b pu_b}}
                {XOFF7_9 nfet_01v8 0.42 0.5 2 {c_f vss vbn} {pu_b pu_b}}
            }
        }
        pair_mid {
            gate {na vbn_core}
            sd {c_f nd vss m0 vbp_core na vbpc vbn_core}
            devices {
                {XN1_3 nfet_01v8 10 5 1 {c_f nd} na}
                {XN0 nfet_01v8 10 5 1 {vss m0} na}
                {XN1_4 nfet_01v8 10 5 1 {c_f nd} na}
                {XN1C_a nfet_01v8 10 0.5 8 {nd vbp_core nd vbp_core nd vbp_core nd vbp_core nd} vbn_core}
                {XN0C nfet_01v8 10 0.5 2 {m0 na m0} vbn_core}
                {XN1C_b nfet_01v8 10 0.5 8 {nd vbp_core nd vbp_core nd vbp_core nd vbp_core nd} vbn_core}
                {XNQ_NB nfet_01v8 1 8 2 {vbpc vss vbn_core} vbn_core}
            }
        }
        pair_high {
            gate {na pu}
            sd {c_f nd vss vbp_core vbp}
            devices {
                {XN1_5 nfet_01v8 10 5 1 {c_f nd} na}
                {XN1_6 nfet_01v8 10 5 1 {c_f nd} na}
                {XN1_7 nfet_01v8 10 5 1 {c_f nd} na}
                {XRP1_2 nfet_01v8 0.42 5 2 {vbp_core - vbp} pu}
            }
        }
        bias {
            gate {vbpc}
            sd {vdd vbpc}
            devices {
                {XPD0_2 pfet_01v8 0.42 16 3 {vdd - - vbpc} vbpc}
            }
        }
        cascode {
            gate {vbpc pu}
            sd {p0m na p1m vbp_core p3m vbn vdd vbpc vbp}
            devices {
                {XP0C pfet_01v8 2 2 1 {p0m na} vbpc}
                {XP1C pfet_01v8 2 2 1 {p1m vbp_core} vbpc}
                {XP3C pfet_01v8 2 2 1 {p3m vbn} vbpc}
                {XOFF1_2 pfet_01v8 0.42 0.5 2 {vbp_core vdd vbpc} pu}
                {XOFF8 pfet_01v8 0.42 0.5 1 {vdd vbp} pu}
            }
        }
        mirror {
            floor 87.36
            gate {vdd vbp_core vbp}
            sd {vdd vbnc p0m p1m p3m}
            devices {
                {XPDUM_l pfet_01v8 2 8 1 {vdd vdd} vdd}
                {XP2 pfet_01v8 2 8 1 {vdd vbnc} vbp_core}
                {XP0 pfet_01v8 2 8 1 {vdd p0m} vbp_core}
                {XP1 pfet_01v8 2 8 1 {vdd p1m} vbp_core}
                {XP3 pfet_01v8 2 8 1 {vdd p3m} vbp}
                {XPDUM_r pfet_01v8 2 8 1 {vdd vdd} vdd}
            }
        }
    }

    # Spine columns on metal3. The clock and control drops sit under the
    # switches, and every other spine runs right of the devices. The start-up
    # nets have no spine, because their wiring slows the kick.
    set spines_right {nd c_f m0 na p0m p1m p3m pu vbnc vbpc vbp vbp_core vbn_core vbn vdd vss}
    set drops {phi1_b 4.4 phi1 5.4 c_ref 6.4 phi2_b 7.4 phi2 8.4 pu_b 14.4 startup 27.4}
    set top_ports {vbp vbpc vbn vbnc}
    set pmos_rows {mirror cascode bias}

    # DEVICES AND STUBS

    set rail 1.2
    set y [expr {$rail + 0.3}]
    set taps {}
    set array_right 0
    foreach {row spec} $rows {
        set pmos [expr {$row in $pmos_rows}]
        set gate_tracks [dict get $spec gate]
        set sd_tracks [dict get $spec sd]
        set devices [dict get $spec devices]

        # The mirror's floor keeps it clear of the filter capacitor column and
        # keeps the cell height, whatever the rows below it need.
        if {[dict exists $spec floor]} { set y [expr {max($y, [dict get $spec floor])}] }

        # tap strip under every row above the rail
        if {$row ne "switches"} {
            if {$pmos && ![info exists nwell_bottom]} { set nwell_bottom $y }
            lappend taps [expr {$pmos ? "n" : "p"}] [expr {$y + 0.45}]
            set y [expr {$y + 0.9}]
        }

        # gate channel, first track nearest the row
        foreach shared [lreverse $gate_tracks] {
            set y [expr {$y + $pitch}]
            foreach net [split $shared /] { dict set track $row:gate:$net $y }
        }
        set yb [expr {$y + 0.75}]
        dict set row_base $row $yb

        set height 0
        foreach device $devices {
            lassign $device name type w
            if {$name ne "-" && $w > $height} { set height $w }
        }
        set y [expr {$yb + $height + 0.35}]
        foreach shared $sd_tracks {
            set y [expr {$y + $pitch}]
            foreach net [split $shared /] { dict set track $row:sd:$net $y }
        }
        set y [expr {$y + 0.45}]

        set x 3.4
        set well [expr {$pmos ? "n" : "p"}]
        set island {}
        foreach device $devices {
            lassign $device name type w l nf contacts gates strap
            if {$name eq "-"} {
                dict set links $w [expr {$x - $gap / 2.0}]
                continue
            }

            # a device of the other well type sits in an island of its own
            set device_well [expr {$type eq "ntap" || [string match pfet* $type] ? "n" : "p"}]
            if {$device_well ne $well} {
                set x [expr {$x + $island_gap - $gap}]
                set well $device_well
            }
            if {$device_well ne [expr {$pmos ? "n" : "p"}]} {
                if {$island eq ""} { set island [list $x] }
            } elseif {$island ne ""} {
                lappend island [expr {$x - $island_gap}] $yb
                lappend islands $island
                set island {}
            }

            if {$type eq "ntap"} {
                set xc [expr {$x + $l / 2.0}]
                set ty [expr {$yb + $w / 2.0}]
                rect nsd $x $yb [expr {$x + $l}] [expr {$yb + $w}]
                rect li [expr {$x + 0.12}] [expr {$ty - 0.165}] [expr {$x + $l - 0.12}] [expr {$ty + 0.165}]
                rect nsc [expr {$x + 0.2}] [expr {$ty - 0.085}] [expr {$x + $l - 0.2}] [expr {$ty + 0.085}]
                rect mcon [expr {$x + 0.2}] [expr {$ty - 0.085}] [expr {$x + $l - 0.2}] [expr {$ty + 0.085}]
                rect m1 [expr {$x + 0.15}] [expr {$ty - 0.16}] [expr {$x + $l - 0.15}] [expr {$ty + 0.16}]
                set sy [dict get $track $row:sd:$contacts]
                rect m1 [expr {$xc - 0.115}] $ty [expr {$xc + 0.115}] $sy
                via1 $xc $sy
                dict lappend reach $row:sd:$contacts $xc
                set x [expr {$x + $l + $gap}]
                continue
            }

            set step [expr {$l + 0.29}]
            set width [expr {$nf * $step + 0.29}]
            set xc [expr {$x + $width / 2.0}]
            if {$device_well eq "n"} {
                set yc [expr {$yb + $w / 2.0 - 0.18}]
                set pad_bottom [expr {$yb - 0.435}]
            } else {
                set yc [expr {$yb + $w / 2.0 - 0.155}]
                set pad_bottom [expr {$yb - 0.39}]
            }
            set pad_top [expr {$pad_bottom + 0.23}]
            place $name $xc $yc sky130_fd_pr__$type [list w $w l $l nf $nf guard 0 topc 0 botc 1]

            # source and drain stubs up to the channel above
            for {set k 0} {$k <= $nf} {incr k} {
                set net [lindex $contacts $k]
                if {$net eq "-"} continue
                set cx [expr {$xc + ($k - $nf / 2.0) * $step}]
                if {[string index $net 0] eq "~"} {
                    set net [string range $net 1 end]
                    set jx [dict get $contact_x $net]
                    set jy [expr {$yb + $w + 0.25}]
                    rect li [expr {$cx - 0.085}] [expr {$yb + $w - 0.1}] [expr {$cx + 0.085}] [expr {$jy + 0.17}]
                    rect li [expr {$jx - 0.085}] $jy [expr {$cx + 0.085}] [expr {$jy + 0.17}]
                    continue
                }
                dict set contact_x $net $cx
                set ty [dict get $track $row:sd:$net]
                rect m1 [expr {$cx - 0.115}] [expr {$yb + $w - 0.05}] [expr {$cx + 0.115}] $ty
                via1 $cx $ty
                dict lappend reach $row:sd:$net $cx
            }

            # gate stubs down to the channel below, fingers of one net strapped
            if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
            set first [expr {$xc - ($nf - 1) / 2.0 * $step}]
            if {[llength [lsort -unique $gates]] == 1} {
                set last [expr {$first + ($nf - 1) * $step}]
                rect m1 [expr {$first - 0.115}] $pad_bottom [expr {$last + 0.115}] $pad_top
                set fingers [list [expr {($nf - 1) / 2}]]
            } else {
                set fingers {}
                for {set k 0} {$k < $nf} {incr k} { lappend fingers $k }
            }
            if {$strap ne ""} {
                rect m1 [expr {$gate_x - 0.115}] $gate_bottom [expr {$first + 0.115}] [expr {$gate_bottom + 0.23}]
                set fingers {}
            }
            set gate_x $first
            set gate_bottom $pad_bottom
            foreach k $fingers {
                set net [lindex $gates $k]
                set gx [expr {$first + $k * $step}]
                set ty [dict get $track $row:gate:$net]
                rect m1 [expr {$gx - 0.115}] $ty [expr {$gx + 0.115}] $pad_top
                via1 $gx $ty
                dict lappend reach $row:gate:$net $gx
            }
            set x [expr {$x + $width + $gap}]
        }
        if {$x > $array_right} { set array_right $x }
    }
    set top [expr {$y + 1.2}]

    # n-well islands, each tied by its own tap
    foreach island $islands {
        lassign $island left right yb
        set margin [expr {$island_gap / 2.0}]
        rect nwell [expr {$left - $margin}] [expr {$yb - 0.75}] [expr {$right + $margin}] [expr {$yb + 1.0}]
    }

    # links between the switch channels
    dict for {net lx} $links {
        set gy [dict get $track switches:gate:$net]
        set sy [dict get $track switches:sd:$net]
        via2 $lx $gy
        via2 $lx $sy
        rect m3 [expr {$lx - 0.2}] [expr {$gy - 0.2}] [expr {$lx + 0.2}] [expr {$sy + 0.2}]
        dict lappend reach switches:gate:$net $lx
        dict lappend reach switches:sd:$net $lx
    }

    # START-UP CAPACITORS
    # Both sit over the switch channel beside the pump switches, each centred
    # on its own track, because wiring on kick0 or pump adds to the capacitor.
    # The bottom plate drops onto the vss track, and the top plate jogs left on
    # metal4 to a via stack on its track.

    set px [dict get $links kick0]
    foreach {name size net} {XCKICK 2 kick0 XCPUMP 1.5 pump} {
        set x [expr {$px + $size / 2.0 + 2.27}]
        set y [dict get $track switches:sd:$net]
        place $name $x $y sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]
        via2 [expr {$x + $size / 2.0 + 0.67}] [dict get $track switches:sd:vss]
        via2 $px $y
        via3 $px $y
        rect m3 [expr {$px - 0.2}] [expr {$y - 0.35}] [expr {$px + 0.2}] [expr {$y + 0.35}]
        dict lappend reach switches:sd:$net $px
        rect m4 [expr {$px - 0.2}] [expr {$y - 0.25}] [expr {$x - $size / 2.0 - 0.235}] [expr {$y + 0.25}]
        set px [expr {$x + $size / 2.0 + 1.43}]
    }

    # SPINES AND TRACKS

    set x [expr {$array_right + 0.8}]
    foreach net $spines_right {
        dict set spine $net $x
        set x [expr {$x + 0.8}]
    }
    set spines_end [expr {$x - 0.8}]
    foreach {net x} $drops { dict set spine $net $x }

    # A linked gate track reaches its net through the link, because it shares
    # its track with another net.
    dict for {key xs} $reach {
        lassign [split $key :] row channel net
        set ty [dict get $track $key]
        if {[dict exists $spine $net] && !($key eq "switches:gate:$net" && [dict exists $links $net])} {
            set sx [dict get $spine $net]
            lappend xs $sx
            via2 $sx $ty
            dict lappend span $net $ty
        }
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$ty - 0.14}] [expr {[lindex $xs end] + 0.2}] [expr {$ty + 0.14}]
    }

    # FILTER CAPACITORS
    # One column right of the pair and below the mirror, so that no matched
    # device is partly under a plate. The capacitors are flipped so that the
    # bottom plate contacts face left. The vss bottom plates share a metal4 bus
    # that turns under XCN to the vss spine, and XCP's bottom plate turns over
    # its top to the vdd spine. Top plates run right to their spines on metal4.

    set caps {XCN 24 vbn_core XCNO 17 vbn XCP 24 vbp_core}
    set left 23.4
    set yp 17.5
    foreach {name size net} $caps {
        set xc [expr {$left + $size / 2.0}]
        set yc [expr {$yp + 0.2 + $size / 2.0}]
        place $name $xc $yc sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] h
        dict set cap_y $name $yc

        set sx [dict get $spine $net]
        rect m4 [expr {$left + 1.2}] [expr {$yc - 0.25}] [expr {$sx + 0.2}] [expr {$yc + 0.25}]
        via3 $sx $yc
        dict lappend span $net $yc
        set yp [expr {$yp + $size + 0.4 + 1.5}]
    }

    set bus_left [expr {$left - 0.91}]
    set bus_right [expr {$left - 0.43}]
    set vss_y [expr {[dict get $cap_y XCN] - 12.2 - 0.8}]
    set vdd_y [expr {[dict get $cap_y XCP] + 12.2 + 0.8}]
    rect m4 $bus_left [expr {$vss_y - 0.25}] $bus_right [expr {[dict get $cap_y XCNO] + 8.64}]
    rect m4 $bus_left [expr {$vss_y - 0.25}] [expr {[dict get $spine vss] + 0.2}] [expr {$vss_y + 0.25}]
    via3 [dict get $spine vss] $vss_y
    dict lappend span vss $vss_y
    rect m4 $bus_left [expr {[dict get $cap_y XCP] - 12.14}] $bus_right [expr {$vdd_y + 0.25}]
    rect m4 $bus_left [expr {$vdd_y - 0.25}] [expr {[dict get $spine vdd] + 0.2}] [expr {$vdd_y + 0.25}]
    via3 [dict get $spine vdd] $vdd_y
    dict lappend span vdd $vdd_y
    set cell_right [expr {$spines_end + 1.0}]
    if {$vdd_y > [dict get $row_base mirror] - 1.5} { error "capacitor column reaches the mirror" }

    # RAILS, TAPS AND WELL

    rect m1 0 0 $cell_right $rail
    rect m1 0 [expr {$top - $rail}] $cell_right $top
    rect nwell 0 [expr {$nwell_bottom - 0.2}] [expr {$array_right + 0.3}] $top
    lappend taps p 0.6 n [expr {$top - 0.6}]
    foreach {kind ty} $taps {
        rect ${kind}sd 0.25 [expr {$ty - 0.2}] $array_right [expr {$ty + 0.2}]
        rect li 0.3 [expr {$ty - 0.165}] [expr {$array_right - 0.05}] [expr {$ty + 0.165}]
        rect ${kind}sc 0.4 [expr {$ty - 0.085}] [expr {$array_right - 0.15}] [expr {$ty + 0.085}]
        rect mcon 0.4 [expr {$ty - 0.085}] [expr {$array_right - 0.15}] [expr {$ty + 0.085}]
        rect m1 0.2 [expr {$ty - 0.16}] [expr {$array_right - 0.1}] [expr {$ty + 0.16}]
    }

    # taps tied to the rails along the left edge
    set nmos_taps [lmap {kind ty} $taps {expr {$kind eq "p" ? $ty : [continue]}}]
    set pmos_taps [lmap {kind ty} $taps {expr {$kind eq "n" ? $ty : [continue]}}]
    rect m1 0.2 0 0.7 [tcl::mathfunc::max {*}$nmos_taps]
    rect m1 0.2 [tcl::mathfunc::min {*}$pmos_taps] 0.7 $top

    set sx [dict get $spine vss]
    via2 $sx 0.6
    via1 [expr {$sx + 0.5}] 0.6
    rect m2 $sx 0.46 [expr {$sx + 0.5}] 0.74
    dict lappend span vss 0.6
    set sx [dict get $spine vdd]
    via2 $sx [expr {$top - 0.6}]
    via1 [expr {$sx + 0.5}] [expr {$top - 0.6}]
    rect m2 $sx [expr {$top - 0.74}] [expr {$sx + 0.5}] [expr {$top - 0.46}]
    dict lappend span vdd [expr {$top - 0.6}]

    # PORTS

    set index 0
    foreach net $ports {
        incr index
        if {$net in {vdd vss}} {
            set y1 [expr {$net eq "vss" ? 0 : $top - 0.8}]
            via1 0.7 [expr {$y1 + 0.4}]
            pin $net $index m2 0.3 $y1 1.1 [expr {$y1 + 0.8}]
            set y1 [expr {$net eq "vss" ? 0 : $top - $rail}]
            pin $net $index m1 1.5 $y1 3.5 [expr {$y1 + $rail}]
            continue
        }
        set sx [dict get $spine $net]
        set py [expr {$net in $top_ports ? $top - 0.3 : 0.3}]
        via2 $sx $py
        dict lappend span $net $py
        pin $net $index m2 [expr {$sx - 0.3}] [expr {$py - 0.3}] [expr {$sx + 0.3}] [expr {$py + 0.3}]
    }

    dict for {net ys} $span {
        set sx [dict get $spine $net]
        set ys [lsort -real $ys]
        rect m3 [expr {$sx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$sx + 0.2}] [expr {[lindex $ys end] + 0.2}]
    }

    save ptat_core
}

}

ptat_core::draw
