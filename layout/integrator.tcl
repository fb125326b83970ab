source [file join [file dirname [info script]] strip.tcl]

namespace eval integrator {
    namespace import ::strip::*

    # DEVICES, LEFT TO RIGHT
    # name, device, drain, gate, source, body, W, L
    variable devices {
        {xpre_p1        pfet_01v8_hvt pre_b     set_tri    vdd        vdd     0.42 0.35}
        {xpre_p2        pfet_01v8_hvt pre_b     pu         vdd        vdd     0.42 0.35}
        {xpre_n1        nfet_01v8     pre_b     set_tri    pre_mid    vss     0.42 0.5}
        {xpre_n2        nfet_01v8     pre_mid   pu         vss        vss     0.42 0.5}
        {xpre_ip        pfet_01v8_hvt pre       pre_b      vdd        vdd     0.42 0.35}
        {xpre_in        nfet_01v8     pre       pre_b      vss        vss     0.42 0.5}
        {xchg_ip        pfet_01v8_hvt chg_b     chg        vdd        vdd     0.42 0.35}
        {xchg_in        nfet_01v8     chg_b     chg        vss        vss     0.42 0.5}
        {xup_p1         pfet_01v8_hvt up_mid    chg_b      vdd        vdd     0.84 0.35}
        {xup_p2         pfet_01v8_hvt up        set_tri    up_mid     vdd     0.84 0.35}
        {xup_n1         nfet_01v8     up        chg_b      vss        vss     0.42 0.5}
        {xup_n2         nfet_01v8     up        set_tri    vss        vss     0.42 0.5}
        {xup_ip         pfet_01v8_hvt up_b      up         vdd        vdd     0.42 0.35}
        {xup_in         nfet_01v8     up_b      up         vss        vss     0.42 0.5}
        {xdn_p1         pfet_01v8_hvt dn_mid    chg        vdd        vdd     0.84 0.35}
        {xdn_p2         pfet_01v8_hvt dn        set_tri    dn_mid     vdd     0.84 0.35}
        {xdn_n1         nfet_01v8     dn        chg        vss        vss     0.42 0.5}
        {xdn_n2         nfet_01v8     dn        set_tri    vss        vss     0.42 0.5}
        {xdn_ip         pfet_01v8_hvt dn_b      dn         vdd        vdd     0.42 0.35}
        {xdn_in         nfet_01v8     dn_b      dn         vss        vss     0.42 0.5}
        {xbp_pass       nfet_01v8     vbp       pu         vbp_local  vss     0.42 0.5}
        {xbp_off        pfet_01v8     vbp_local pu         vdd        vdd     0.42 0.5}
        {xbpc_pass      nfet_01v8     vbpc      pu         vbpc_local vss     0.42 0.5}
        {xbpc_off       pfet_01v8     vbpc_local pu        vdd        vdd     0.42 0.5}
        {xbn_pass       nfet_01v8     vbn       pu         vbn_local  vss     0.42 0.5}
        {xbn_off        nfet_01v8     vbn_local pu_b       vss        vss     0.42 0.5}
        {xsrc           pfet_01v8     src_mid   vbp_local  vdd        vdd     2    8}
        {xsrc_casc      pfet_01v8     src       vbpc_local src_mid    vdd     2    2}
        {xsteer_up      pfet_01v8     c_osc     up_b       src        vdd     0.84 0.15}
        {xsteer_up_half pfet_01v8     c_osc     up         c_osc      vdd     0.42 0.15}
        {xsteer_up_idle pfet_01v8     dummy_p   up         src        vdd     0.84 0.15}
        {xsnk           nfet_01v8     snk       vbn_local  vss        vss     1    8}
        {xsteer_dn      nfet_01v8     c_osc     dn         snk        vss     0.84 0.15}
        {xsteer_dn_half nfet_01v8     c_osc     dn_b       c_osc      vss     0.42 0.15}
        {xsteer_dn_idle nfet_01v8     dummy_n   dn_b       snk        vss     0.84 0.15}
        {xhold_n        nfet_01v8_lvt vdd       va_buf     dummy_n    vss     1    1}
        {xref_an        nfet_01v8     va_buf    chg        vref       vss     0.42 0.15}
        {xref_ap        pfet_01v8     va_buf    chg_b      vref       vdd     0.42 0.15}
        {xref_bn        nfet_01v8     vb_buf    chg_b      vref       vss     0.42 0.15}
        {xref_bp        pfet_01v8     vb_buf    chg        vref       vdd     0.42 0.15}
        {xref_off       nfet_01v8     vref      pu_b       vss        vss     0.42 0.15}
        {xpre_sn        nfet_01v8     vb_buf    pre        c_osc      vss     0.84 0.15}
        {xpre_sp        pfet_01v8     vb_buf    pre_b      c_osc      vdd     0.84 0.15}
        {xosc_off       nfet_01v8     c_osc     pu_b       vss        vss     0.42 0.5}
        {gap 3}
        {xhold_p        pfet_01v8_lvt dummy_p   vb_buf     vss        dummy_p 1    1}
        {tap dummy_p}
    }

    variable ports {vdd vss pu pu_b vbp vbpc vbn chg set_tri va_buf vb_buf c_osc vref}

    proc draw {} {
        variable devices
        variable ports
        set cell [namespace tail [namespace current]]

        load $cell -silent
        select top cell
        select area
        delete
        select clear

        set items {}
        foreach port $ports {
            if {$port ni {vdd vss}} {lappend items [list pin $port]}
        }
        lappend items {rail vdd} {rail vss} {*}$devices
        set shape [strip $items 2.0 0.7]
        set width [dict get $shape width]
        set height [dict get $shape height]
        set rail_p [expr {$height - 1.0}]
        set pins [dict get $shape pins bottom]

        # PORTS
        set index 1
        foreach port $ports {
            switch $port {
                vdd {
                    area 0 $rail_p $width $height
                    label vdd c m1
                    port make $index
                    area 0.25 [expr {$rail_p + 0.1}] 1.15 [expr {$rail_p + 0.9}]
                }
                vss {
                    area 0 0 $width 1.0
                    label vss c m1
                    port make $index
                    area 0.25 0.1 1.15 0.9
                }
                default {
                    set x [dict get $pins $port]
                    area [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
                }
            }
            label $port c m2
            port make $index
            incr index
        }
        save $cell
    }
}

integrator::draw
