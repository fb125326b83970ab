source [file join [file dirname [info script]] strip.tcl]

namespace eval comparator {
    namespace import ::strip::*

    # SIGNAL STRIP, TOP
    # name, device, drain, gate, source, body, W, L
    # pin and up are metal2 pins on the strip's bottom and top edge. The slow
    # nodes (nd_a, nd_b, po, x, y) stay inside this strip, so only the tails,
    # pu_b, en and en_b cross from the bias strip. Each input pair is split
    # into two fingers and drawn ABBA with a shorted dummy at either end.
    variable signal {
        {up        inn}
        {up        inp}
        {xhdr_fold pfet_01v8_hvt vdd_fold  pu_b      vdd       vdd    2    0.35}
        {xfold_b   pfet_01v8_lvt nd_b      pd_n      vdd_fold  vdd    1    0.5}
        {xload_pn  pfet_01v8_lvt pd_n      pd_n      vdd_fold  vdd    1    0.5}
        {xload_pp  pfet_01v8_lvt pd_p      pd_p      vdd_fold  vdd    1    0.5}
        {xfold_a   pfet_01v8_lvt nd_a      pd_p      vdd_fold  vdd    1    0.5}
        {xdummy_p1 pfet_01v8_lvt vdd       vdd       vdd       vdd    2    0.5}
        {xpair_pp  pfet_01v8_lvt nd_b      inp       tail_p    vdd    2    0.5}
        {xpair_pn  pfet_01v8_lvt nd_a      inn       tail_p    vdd    2    0.5}
        {xpair_pn  pfet_01v8_lvt nd_a      inn       tail_p    vdd    2    0.5}
        {xpair_pp  pfet_01v8_lvt nd_b      inp       tail_p    vdd    2    0.5}
        {xdummy_p2 pfet_01v8_lvt vdd       vdd       vdd       vdd    2    0.5}
        {rail      vdd}
        {xout_pd   pfet_01v8_lvt po        po        vdd       vdd    0.42 0.5}
        {xout_pu   pfet_01v8_lvt x         po        vdd       vdd    0.42 0.5}
        {xs2_p     pfet_01v8_lvt y         x         vdd_fold  vdd    0.42 0.5}
        {xbuf1_p   pfet_01v8     yb        y         vdd       vdd    1    0.15}
        {xx_off    pfet_01v8     x         en        vdd       vdd    0.42 0.15}
        {xbuf2_p   pfet_01v8_hvt yd        yb        vdd       vdd    1    0.35}
        {gap 3}
        {xchg_p2   pfet_01v8     chg       yd        vdd_sw    vdd_sw 2    0.15}
        {xchg_p1   pfet_01v8     chg       en        vdd_sw    vdd_sw 1    0.15}
        {tap vdd_sw}
        {up        vdd_sw}
        {up        chg}
        {pin       pu_b}
        {pin       tail_p}
        {pin       tail_n}
        {rail      vss}
        {xdummy_n1 nfet_01v8_lvt vss       vss       vss       vss    1    0.5}
        {xpair_np  nfet_01v8_lvt pd_p      inp       tail_n    vss    1    0.5}
        {xpair_nn  nfet_01v8_lvt pd_n      inn       tail_n    vss    1    0.5}
        {xpair_nn  nfet_01v8_lvt pd_n      inn       tail_n    vss    1    0.5}
        {xpair_np  nfet_01v8_lvt pd_p      inp       tail_n    vss    1    0.5}
        {xdummy_n2 nfet_01v8_lvt vss       vss       vss       vss    1    0.5}
        {xnd_b_off nfet_01v8     nd_b      pu_b      vss       vss    0.42 0.5}
        {xdiode_b  nfet_01v8_lvt nd_b      nd_b      vss       vss    0.5  1}
        {xout_nb   nfet_01v8_lvt x         nd_b      vss       vss    1    1}
        {xclamp    nfet_01v8_lvt x         po        vdd       vss    0.42 1}
        {xout_na   nfet_01v8_lvt po        nd_a      vss       vss    1    1}
        {xdiode_a  nfet_01v8_lvt nd_a      nd_a      vss       vss    0.5  1}
        {xnd_a_off nfet_01v8     nd_a      pu_b      vss       vss    0.42 0.5}
        {xs2_n     nfet_01v8_lvt y         nd_a      vss       vss    1    1}
        {xy_off    nfet_01v8     y         en_b      vss       vss    0.42 0.15}
        {xbuf1_n   nfet_01v8     yb        y         vss       vss    0.42 0.5}
        {xbuf2_n   nfet_01v8     yd        yb        vss       vss    0.42 0.15}
        {xchg_n1   nfet_01v8     chg       yd        chg_mid   vss    1    0.15}
        {xchg_n2   nfet_01v8     chg_mid   en        vss       vss    1    0.15}
        {pin       en_b}
        {pin       en}
    }

    # BIAS STRIP, BOTTOM
    variable bias {
        {pin       pu}
        {pin       pu_b}
        {pin       comp_en}
        {pin       vbn}
        {pin       vbp}
        {up        pu_b}
        {up        en_b}
        {up        en}
        {xen_p1    pfet_01v8_hvt en_b      pu        vdd       vdd    0.42 0.35}
        {xen_p2    pfet_01v8_hvt en_b      comp_en   vdd       vdd    0.42 0.35}
        {xen_ip    pfet_01v8_hvt en        en_b      vdd       vdd    0.42 0.35}
        {xen_n1    nfet_01v8     en_b      pu        en_mid    vss    0.42 0.5}
        {xen_n2    nfet_01v8     en_mid    comp_en   vss       vss    0.42 0.5}
        {xen_in    nfet_01v8     en        en_b      vss       vss    0.42 0.5}
        {xbn_pass  nfet_01v8     vbn       pu        vbn_gate  vss    0.42 0.5}
        {xbn_off   nfet_01v8     vbn_gate  pu_b      vss       vss    0.42 0.5}
        {xbp_pass  nfet_01v8     vbp       pu        vbp_gate  vss    0.42 0.5}
        {xbp_off   pfet_01v8     vbp_gate  pu        vdd       vdd    0.42 0.5}
        {xbpl_off  pfet_01v8     vbp_local pu        vdd       vdd    0.42 0.5}
        {up        tail_p}
        {xtail_p1  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p2  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p3  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p4  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p5  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p6  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p7  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p8  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xdiode_tp pfet_01v8     vbp_local vbp_local vdd       vdd    0.5  2}
        {xtail_p9  pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p10 pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p11 pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p12 pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p13 pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p14 pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p15 pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xtail_p16 pfet_01v8     tail_p    vbp_local vdd       vdd    0.5  2}
        {xref_p    pfet_01v8     vbn_local vbp_gate  vdd       vdd    2    8}
        {up        tail_n}
        {xtail_n1  nfet_01v8     tail_n    vbn_local vss       vss    1    8}
        {xtail_n2  nfet_01v8     tail_n    vbn_local vss       vss    1    8}
        {xdiode_tn nfet_01v8     vbn_local vbn_local vss       vss    1    8}
        {xtail_n3  nfet_01v8     tail_n    vbn_local vss       vss    1    8}
        {xtail_n4  nfet_01v8     tail_n    vbn_local vss       vss    1    8}
        {xbnl_off  nfet_01v8     vbn_local pu_b      vss       vss    0.42 0.5}
        {xref_n    nfet_01v8     vbp_local vbn_gate  vss       vss    1    8}
    }

    variable ports {vdd vdd_sw vss pu pu_b comp_en vbn vbp inp inn chg}

    # Input and output of a high-gain stage, kept off neighbouring tracks
    # because their coupling is multiplied by the stage gain
    variable apart {{x y} {nd_a y} {nd_b x} {po x} {y yb} {nd_a po}}

    variable start 3.2      ;# left of this, the rail straps cross the strips
    variable level 0.8      ;# pitch of the jogs between the strips

    # Jogs between an up pin of the bias strip and a bottom pin of the signal
    # strip, one metal3 level each. The order is searched so that no metal2
    # riser comes near another net's riser or via pad.
    proc risers {order from to low high} {
        variable level
        set shapes {}
        set index 0
        foreach net $order {
            set y [expr {$low + 0.5 + $level * $index}]
            lappend shapes [list $net [dict get $from $net] $low [expr {$y + 0.2}]]
            lappend shapes [list $net [dict get $to $net] [expr {$y - 0.2}] $high]
            incr index
        }
        return $shapes
    }

    proc crowded {shapes} {
        foreach a $shapes {
            lassign $a net_a x_a y0_a y1_a
            foreach b $shapes {
                lassign $b net_b x_b y0_b y1_b
                if {$net_a eq $net_b} continue
                if {abs($x_a - $x_b) < 0.75 && $y0_a < $y1_b + 0.2 && $y0_b < $y1_a + 0.2} {return 1}
            }
        }
        return 0
    }

    proc orders {nets} {
        if {[llength $nets] <= 1} {return [list $nets]}
        set result {}
        foreach net $nets {
            set rest [lsearch -all -inline -not -exact $nets $net]
            foreach tail [orders $rest] {
                lappend result [list $net {*}$tail]
            }
        }
        return $result
    }

    proc draw {} {
        variable signal
        variable bias
        variable ports
        variable apart
        variable start
        variable level
        set cell [namespace tail [namespace current]]

        load $cell -silent
        select top cell
        select area
        delete
        select clear

        # STRIPS
        # The signal strip is drawn first and parked far above, so that the
        # generators' origin stays clear while the bias strip is drawn. Each
        # strip reaches vss at x = 0.7 and vdd at x = 2.0, where the rail
        # straps land.
        set top [strip $signal $start 2.0 $apart $ports]
        shift -1 -1 [expr {[dict get $top width] + 1}] [expr {[dict get $top height] + 1}] 300
        set bottom [strip $bias $start 2.0 $apart $ports]

        set from [dict get $bottom pins top]
        set to [dict get $top pins bottom]
        set cross {}
        dict for {net x} $to {
            if {[dict exists $from $net]} {lappend cross $net}
        }
        set low [dict get $bottom height]
        set gap [expr {$level * [llength $cross] + 0.6}]
        set high [expr {$low + $gap}]
        set found ""
        foreach order [orders $cross] {
            if {![crowded [risers $order $from $to $low $high]]} {
                set found $order
                break
            }
        }
        if {$found eq ""} {error "comparator: no clear order for the jogs between the strips"}
        shift -1 299 [expr {[dict get $top width] + 1}] [expr {300 + [dict get $top height] + 1}] [expr {$high - 300}]

        # JOGS
        set index 0
        foreach net $found {
            set y [expr {$low + 0.5 + $level * $index}]
            set x_from [dict get $from $net]
            set x_to [dict get $to $net]
            if {abs($x_from - $x_to) < 0.01} {
                column m2 $x_from $low $high 0.5
            } else {
                column m2 $x_from $low [expr {$y + 0.2}] 0.5
                column m2 $x_to [expr {$y - 0.2}] $high 0.5
                via23 $x_from $y
                via23 $x_to $y
                rect m3 [expr {min($x_from, $x_to) - 0.2}] [expr {$y - 0.2}] [expr {max($x_from, $x_to) + 0.2}] [expr {$y + 0.2}]
            }
            incr index
        }

        # RAIL STRAPS
        set width [expr {max([dict get $top width], [dict get $bottom width])}]
        set height [expr {$high + [dict get $top height]}]
        rect m3 0.3 0.15 1.1 [expr {$high + 0.85}]
        rect via2 0.4 0.25 1.0 0.75
        rect via2 0.4 [expr {$high + 0.25}] 1.0 [expr {$high + 0.75}]
        rect m3 1.6 [expr {$low - 0.85}] 2.4 [expr {$height - 0.15}]
        rect via2 1.7 [expr {$low - 0.75}] 2.3 [expr {$low - 0.25}]
        rect via2 1.7 [expr {$height - 0.75}] 2.3 [expr {$height - 0.25}]

        # PORTS
        set pins_bottom [dict get $bottom pins bottom]
        set pins_top [dict get $top pins top]
        set index 1
        foreach port $ports {
            switch $port {
                vdd {
                    area 0 [expr {$height - 1.0}] [dict get $top width] $height
                    label vdd c m1
                    port make $index
                    rect m2 1.55 [expr {$height - 0.9}] 2.45 [expr {$height - 0.1}]
                    rect via1 1.65 [expr {$height - 0.8}] 2.35 [expr {$height - 0.2}]
                    area 1.55 [expr {$height - 0.9}] 2.45 [expr {$height - 0.1}]
                }
                vss {
                    area 0 0 [dict get $bottom width] 1.0
                    label vss c m1
                    port make $index
                    rect m2 0.25 0.1 1.15 0.9
                    rect via1 0.35 0.2 1.05 0.8
                    area 0.25 0.1 1.15 0.9
                }
                default {
                    if {[dict exists $pins_bottom $port]} {
                        set x [dict get $pins_bottom $port]
                        area [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
                    } else {
                        set x [dict get $pins_top $port]
                        area [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
                    }
                }
            }
            label $port c m2
            port make $index
            incr index
        }
        save $cell
    }
}

comparator::draw
