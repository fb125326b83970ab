namespace eval strip {
    namespace export snap area rect square via12 via23 column shift strip

    variable grid 0.005
    variable lift 0.0       ;# raised while a strip is drawn, so the generators' origin stays clear
    variable pitch 0.6      ;# channel track pitch
    variable space 0.5      ;# between neighbouring columns

    proc snap {value} {
        variable grid
        return [format %.3f [expr {round($value / $grid) * $grid}]]
    }

    proc area {x0 y0 x1 y1} {
        variable lift
        box values [snap $x0]um [snap [expr {$y0 + $lift}]]um [snap $x1]um [snap [expr {$y1 + $lift}]]um
    }

    proc rect {layer x0 y0 x1 y1} {
        area $x0 $y0 $x1 $y1
        paint $layer
    }

    proc square {layer x y size} {
        set half [expr {$size / 2.0}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }

    proc via12 {x y} {
        square m1 $x $y 0.36
        square via1 $x $y 0.26
        square m2 $x $y 0.40
    }

    proc via23 {x y} {
        square m2 $x $y 0.40
        square via2 $x $y 0.28
        square m3 $x $y 0.40
    }

    proc column {layer x y0 y1 width} {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
    }

    # One device from the kit generator, drawn at the origin and moved so that
    # its diffusion is centred on (x, y). PMOS keeps only its bottom gate contact
    # and NMOS only its top one, both facing the channel.
    # Moves every shape inside the box by dy, up or down.
    proc shift {x0 y0 x1 y1 dy} {
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        select area
        move [expr {$dy < 0 ? "s" : "n"}] [snap [expr {abs($dy)}]]um
        select clear
    }

    proc device {type x y w l} {
        variable lift
        set pmos [string match pfet* $type]
        set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
            [list w $w l $l nf 1 m 1 guard 0 full_metal 1 topc [expr {!$pmos}] botc $pmos]]
        sky130::sky130_fd_pr__${type}_draw $params
        set centre [expr {$pmos ? 0.18 : -0.155}]
        box values -12um -12um 12um 12um
        select area
        set dx [snap $x]
        set dy [snap [expr {$y + $lift - $centre}]]
        if {$dx != 0} {move e ${dx}um}
        if {$dy != 0} {move n ${dy}um}
        select clear
    }

    proc halfwidth {item} {
        lassign $item name type drain gate source body w l
        switch $name {
            tap {return 0.45}
            pin - up - rail {return 0.35}
        }
        return [expr {max($l / 2.0 + 0.29, [reach $l] + 0.2)}]
    }

    # Distance from the gate centre to the drain and source via stacks
    proc reach {l} {
        return [expr {max($l / 2.0 + 0.145, 0.37)}]
    }

    proc row {item} {
        lassign $item name type
        switch $name {
            pin {return n}
            up - tap {return p}
            rail {return [expr {$type eq "vdd" ? "p" : "n"}]}
        }
        return [expr {[string match pfet* $type] ? "p" : "n"}]
    }

    # Vertical wires from an item at x into the channel, as {net layer x}
    proc stubs {item x} {
        lassign $item name type drain gate source body w l
        if {$name in {pin up rail tap}} {
            return [list [list $type m3 $x]]
        }
        set local [expr {[string match pfet* $type] ? "vdd" : "vss"}]
        set result [list [list $gate m1 $x]]
        foreach net [list $drain $source] side {-1 1} {
            if {$net ne $local} {
                lappend result [list $net m3 [expr {$x + $side * [reach $l]}]]
            }
        }
        return $result
    }

    # An NMOS-side wire clashes with a PMOS-side wire on the same metal when
    # both reach the same stretch of channel, which happens when the PMOS
    # track is not at least two tracks above the NMOS one. Two wires of one net
    # on one track clash as well, because their via pads would sit too close.
    proc clashes {wires upper track} {
        foreach wire $wires {
            lassign $wire net layer x
            set separation [expr {$layer eq "m3" ? 0.75 : 0.55}]
            foreach other $upper {
                lassign $other net_p layer_p x_p
                if {$layer_p ne $layer} continue
                if {abs($x_p - $x) >= $separation} continue
                if {[dict get $track $net_p] <= [dict get $track $net] + 1} {return 1}
            }
        }
        return 0
    }

    # One strip of two rows with its channel, drawn from y = 0 up, with its own
    # rails and taps. The rows begin at start, and the vdd rail drops to metal2
    # at strap. Nets paired in apart stay off neighbouring tracks. When ports is
    # given, the track of every other net is labelled. Returns the strip's width,
    # height and the x of its edge pins.
    proc strip {items start strap {apart {}} {ports {}}} {
        variable pitch
        variable space
        variable lift
        set lift 100.0

        # TRACK ORDER
        # Nets mostly on the NMOS side take the lower tracks, so that few wires
        # from the two rows overlap in the channel.
        set count {}
        foreach item $items {
            if {[lindex $item 0] eq "gap"} continue
            set weight [expr {[row $item] eq "p" ? 1 : -1}]
            foreach wire [stubs $item 0] {
                dict incr count [lindex $wire 0] $weight
            }
        }
        set nets [lsort -stride 2 -index 1 -integer $count]
        set track {}
        set index 0
        foreach {net weight} $nets {
            dict set track $net $index
            incr index
        }

        # COLUMNS
        # PMOS row first, then the NMOS row slid along until its wires are clear.
        set placed {}
        set upper {}
        foreach side {p n} {
            set cursor $start
            set previous ""
            foreach item $items {
                lassign $item name type
                if {$name eq "gap"} {
                    if {$side eq "p"} {set cursor [expr {$cursor + $type}]}
                    continue
                }
                if {[row $item] ne $side} continue
                set flavour [expr {[string match *fet* $type] ? $type : "column"}]
                if {$previous ne "" && $flavour ne $previous} {
                    set cursor [expr {$cursor + 0.5}]
                }
                set previous $flavour
                set half [halfwidth $item]
                set x [snap [expr {$cursor + $half}]]
                if {$side eq "n"} {
                    while {[clashes [stubs $item $x] $upper $track]} {
                        set x [snap [expr {$x + 0.05}]]
                    }
                } else {
                    lappend upper {*}[stubs $item $x]
                }
                lappend placed [list $x $item]
                set cursor [expr {$x + $half + $space}]
                set end($side) $cursor
            }
        }
        set width [snap [expr {max($end(p), $end(n)) - $space + 0.6}]]

        # TRACK SHARING
        # Nets are taken bottom up and each drops to the lowest track where its
        # span is free and it still lies two tracks above every NMOS-side net
        # that one of its PMOS-side wires passes.
        set spans {}
        set lower {}
        foreach entry $placed {
            lassign $entry x item
            foreach wire [stubs $item $x] {
                lassign $wire net layer x_wire
                if {[row $item] eq "n"} {lappend lower $wire}
                if {[dict exists $spans $net]} {
                    lassign [dict get $spans $net] x0 x1
                    dict set spans $net [list [expr {min($x0, $x_wire)}] [expr {max($x1, $x_wire)}]]
                } else {
                    dict set spans $net [list $x_wire $x_wire]
                }
            }
        }
        set above {}
        foreach wire $upper {
            lassign $wire net layer x
            set separation [expr {$layer eq "m3" ? 0.75 : 0.55}]
            foreach other $lower {
                lassign $other net_n layer_n x_n
                if {$layer_n eq $layer && $net_n ne $net && abs($x_n - $x) < $separation} {
                    dict lappend above $net $net_n
                }
            }
        }
        set shared {}
        set used {}
        set tracks 0
        foreach {net weight} $nets {
            set index 0
            if {[dict exists $above $net]} {
                foreach net_n [dict get $above $net] {
                    set index [expr {max($index, [dict get $shared $net_n] + 2)}]
                }
            }
            lassign [dict get $spans $net] x0 x1
            while {1} {
                set free 1
                if {[dict exists $used $index]} {
                    foreach {u0 u1} [dict get $used $index] {
                        if {$x0 < $u1 + 0.7 && $u0 < $x1 + 0.7} {set free 0}
                    }
                }
                foreach pair $apart {
                    set other [lsearch -inline -not -exact $pair $net]
                    if {$net ni $pair || ![dict exists $shared $other]} continue
                    lassign [dict get $spans $other] u0 u1
                    if {$x0 < $u1 + 0.7 && $u0 < $x1 + 0.7 && abs([dict get $shared $other] - $index) < 2} {set free 0}
                }
                if {$free} break
                incr index
            }
            dict set shared $net $index
            dict lappend used $index $x0 $x1
            set tracks [expr {max($tracks, $index + 1)}]
        }
        set track $shared

        # ROWS AND CHANNEL
        set wide_n 0
        set wide_p 0
        foreach entry $placed {
            lassign [lindex $entry 1] name type drain gate source body w l
            if {[string match pfet* $type]} {
                set wide_p [expr {max($wide_p, $w)}]
            } elseif {[string match nfet* $type]} {
                set wide_n [expr {max($wide_n, $w)}]
            }
        }
        set base_n 1.6
        set bottom [expr {$base_n + $wide_n + 0.44 + 0.6}]
        dict for {net index} $track {
            dict set track $net [expr {$bottom + $pitch * $index}]
        }
        set top_p [expr {$bottom + $pitch * ($tracks - 1) + 0.6 + 0.485 + $wide_p}]
        set rail_p [expr {$top_p + 0.6}]
        set height [snap [expr {$rail_p + 1.0}]]

        # DEVICES AND STUBS
        set span {}
        set wells {}
        set pins {}
        foreach entry $placed {
            lassign $entry x item
            lassign $item name type drain gate source body w l
            switch $name {
                pin {
                    set y [dict get $track $type]
                    via23 $x $y
                    column m3 $x $y [expr {$base_n + 0.2}] 0.40
                    via23 $x [expr {$base_n + 0.2}]
                    column m2 $x 0 [expr {$base_n + 0.2}] 0.5
                    dict lappend span $type $x
                    dict set pins bottom $type $x
                    continue
                }
                up {
                    set y [dict get $track $type]
                    set y_top [expr {$top_p - 0.3}]
                    via23 $x $y
                    column m3 $x [expr {min($y, $y_top - 0.7)}] $y_top 0.40
                    via23 $x $y_top
                    column m2 $x $y_top $height 0.5
                    dict lappend span $type $x
                    dict set pins top $type $x
                    continue
                }
                rail {
                    set y [dict get $track $type]
                    set end_y [expr {$type eq "vdd" ? $rail_p + 0.5 : 0.5}]
                    via23 $x $y
                    column m3 $x $y $end_y 0.40
                    via23 $x $end_y
                    via12 $x $end_y
                    dict lappend span $type $x
                    continue
                }
                tap {
                    set y [expr {$top_p - 0.35}]
                    rect nsd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
                    square nsc $x $y 0.17
                    square li $x $y 0.45
                    square mcon $x $y 0.17
                    via12 $x $y
                    via23 $x $y
                    column m3 $x $y [dict get $track $type] 0.40
                    via23 $x [dict get $track $type]
                    dict lappend span $type $x
                    dict lappend wells $type [expr {$x - 0.45}] [expr {$x + 0.45}]
                    continue
                }
            }
            set pmos [string match pfet* $type]
            if {$pmos} {
                set y [expr {$top_p - $w / 2.0}]
                set gate_y [expr {$y - $w / 2.0 - 0.32}]
                set local vdd
                set rail_y $rail_p
                dict lappend wells $body [expr {$x - $l / 2.0 - 0.29}] [expr {$x + $l / 2.0 + 0.29}]
            } else {
                set y [expr {$base_n + $w / 2.0}]
                set gate_y [expr {$y + $w / 2.0 + 0.275}]
                set local vss
                set rail_y 0.5
            }
            device $type $x $y $w $l

            column m1 $x $gate_y [dict get $track $gate] 0.26
            via12 $x [dict get $track $gate]
            dict lappend span $gate $x

            set contact [expr {$l / 2.0 + 0.145}]
            foreach net [list $drain $source] side {-1 1} {
                set x_contact [expr {$x + $side * $contact}]
                if {$net eq $local} {
                    column m1 $x_contact $y $rail_y 0.26
                    continue
                }
                set x_stack [expr {$x + $side * [reach $l]}]
                rect m1 [expr {min($x_contact, $x_stack)}] [expr {$y - 0.15}] [expr {max($x_contact, $x_stack)}] [expr {$y + 0.15}]
                via12 $x_stack $y
                via23 $x_stack $y
                column m3 $x_stack $y [dict get $track $net] 0.40
                via23 $x_stack [dict get $track $net]
                dict lappend span $net $x_stack
            }
        }

        # TRACKS
        dict for {net xs} $span {
            set y [dict get $track $net]
            rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
            if {[llength $ports] > 0 && $net ni $ports} {label $net c m2}
        }

        # WELLS AND TAPS
        # The generators' own wells reach 0.67 um below the widest PMOS.
        set well_bottom [expr {$top_p - $wide_p - 0.7}]
        dict for {net edges} $wells {
            set x0 [expr {[tcl::mathfunc::min {*}$edges] - 0.2}]
            set x1 [expr {[tcl::mathfunc::max {*}$edges] + 0.2}]
            if {$net eq "vdd"} {
                rect nwell $x0 $well_bottom $x1 [expr {$rail_p + 0.9}]
                rect nsd [expr {$x0 + 0.3}] [expr {$rail_p + 0.2}] [expr {$x1 - 0.3}] [expr {$rail_p + 0.7}]
                rect nsc [expr {$x0 + 0.4}] [expr {$rail_p + 0.365}] [expr {$x1 - 0.4}] [expr {$rail_p + 0.535}]
                rect li [expr {$x0 + 0.32}] [expr {$rail_p + 0.29}] [expr {$x1 - 0.32}] [expr {$rail_p + 0.61}]
                rect mcon [expr {$x0 + 0.4}] [expr {$rail_p + 0.365}] [expr {$x1 - 0.4}] [expr {$rail_p + 0.535}]
            } else {
                rect nwell [expr {$x0 - 0.3}] $well_bottom [expr {$x1 + 0.3}] [expr {$top_p + 0.4}]
            }
        }
        rect psd 0.3 0.2 [expr {$width - 0.3}] 0.8
        rect psc 0.4 0.365 [expr {$width - 0.4}] 0.535
        rect li 0.32 0.29 [expr {$width - 0.32}] 0.61
        rect mcon 0.4 0.365 [expr {$width - 0.4}] 0.535

        # RAILS
        rect m1 0 0 $width 1.0
        rect m1 0 $rail_p $width $height
        rect via1 0.3 0.2 1.1 0.8
        rect m2 0.25 0.1 1.15 0.9
        rect via1 [expr {$strap - 0.4}] [expr {$rail_p + 0.2}] [expr {$strap + 0.4}] [expr {$rail_p + 0.8}]
        rect m2 [expr {$strap - 0.45}] [expr {$rail_p + 0.1}] [expr {$strap + 0.45}] [expr {$rail_p + 0.9}]

        shift -1 [expr {$lift - 1}] [expr {$width + 1}] [expr {$lift + $height + 1}] -$lift
        set lift 0.0
        return [dict create width $width height $height pins $pins]
    }
}
