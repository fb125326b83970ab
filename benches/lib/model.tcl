# Block decks of the real-number model, their figures, and the fit of the model's terms.

source [file join [file dirname [info script]] conversion.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable terms {c_eff_ff dv_mv i_up_na i_down_na t_top_ns t_bottom_ns q_top_fc q_bottom_fc}
    variable release 10.56e-6    ;# set_tri falls, as in a conversion
    variable measure 20e-6       ;# the first period after it is 0.3% short at tt, 27 C
    variable step 4e-9           ;# with reltol 1e-4; the default reltol reads ff_hot 0.3% long
    variable fine_step 2e-9      ;# and reltol 1e-5, for the numerical floor
    variable refine 19.8e-6      ;# the bias settles at the default reltol up to here
    variable tail 0.3e-6         ;# simulated past the second top decision
    variable edge_guard 20e-9    ;# ramp lines end this far ahead of a chg edge
    variable edge_clear 60e-9    ;# and start this far after it, past the step on vtri
    variable line_span 300e-9
    variable fit_temperatures {-40 0 27 70 85}
    variable design_b -756       ;# B of N = A/T + B at tt, nominal, for the one-point trim
    variable sources {rtl/hp_analog_model.sv rtl/hp_counters.sv rtl/hp_fsm.sv rtl/hp_logic.sv
        benches/model_top.sv}
}

# CHIP NETLIST
# The block deck's chip is hp_analog with the integrator's output taken to a port, so that an
# ammeter between it and vtri reads the charge into C_OSC, the comparator's input and the
# wiring. Both are rewritten from the circuits themselves, so the deck keeps hp_analog's blocks
# and their order.

proc model::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regsub -all {\n\+} $text { }]
}

proc model::replace_once {pattern text replacement what} {
    set count [regsub -line -all $pattern $text $replacement result]
    if {$count != 1} {
        error "model: expected one $what, found $count"
    }
    return $result
}

proc model::chip {} {
    variable root
    set core [read_file [file join $root circuits osc_core.spice]]
    set core [replace_once {^\.subckt osc_core (.*)$} $core {.subckt osc_core_sensed \1 vtri_int} "osc_core subcircuit"]
    set core [replace_once {^(xint .* set_tri .* )vtri (vref integrator)\s*$} $core {\1vtri_int \2} "integrator instance"]
    set core [replace_once {^(\.ends).*$} $core {\1 osc_core_sensed} "end of osc_core"]

    set chip [read_file [file join $root circuits hp_analog.spice]]
    regsub -line -all {^\.include .*$} $chip {} chip
    set chip [replace_once {^\.subckt hp_analog (.*)$} $chip {.subckt model_chip \1 vtri_int vtri} "hp_analog subcircuit"]
    set chip [replace_once {^(xcore .*) osc_core\s*$} $chip {\1 vtri_int osc_core_sensed} "osc_core instance"]
    set chip [replace_once {^(\.ends).*$} $chip {\1 model_chip} "end of hp_analog"]
    return "$core\n$chip"
}

# Period estimate at one temperature from the extracted core's half periods at 27 C. A later
# core or comparator change can move it, so a missed crossing reruns the deck once with twice
# the window rather than failing the fit.
proc model::period_estimate {corner temp} {
    set half_at_27 [dict create tt 3.32e-6 ss_cold 2.62e-6 ff_hot 4.07e-6]
    set half 4.1e-6
    if {[dict exists $half_at_27 $corner]} {
        set half [dict get $half_at_27 $corner]
    }
    return [expr {2 * $half * pow(300.15 / ($temp + 273.15), 1.5)}]
}

# The oscillator runs from set_tri's release as in a conversion. The deck measures one period
# once the bias has settled, a falling half and the rising half after it, each starting at a
# turnaround with the kick of its chg edge on the bias lines as in the counted periods.
# With follow set, the run ends just after the second top decision past the settling time,
# and stop is only a bound; otherwise it runs to stop.
proc model::block_deck {header netlist temp stop vdd {numerics normal} {start {}} {follow 1}} {
    variable root
    variable release
    variable measure
    variable refine
    if {$start eq ""} {
        set start [expr {$measure - 0.2e-6}]
    }
    lassign [numerics $numerics] step reltol
    set wires [file join $root circuits osc_core_wires.spice]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @WIRES@ $wires @TEMP@ $temp \
        @CHIP@ [chip] @RELEASE@ $release @STOP@ $stop @START@ $start @STEP@ $step \
        @REFINE@ $refine @RELTOL@ $reltol \
        @FOLLOW@ [expr {$follow ? [follow_lines $stop [expr {$vdd / 2.0}]] : "resume"}]] \
{habitat-probe model block deck: one period from set_tri's release
.include @HEADER@
.temp @TEMP@
.include @NETLIST@
.include @WIRES@
@CHIP@

* CHIP
* It comes ahead of every bench cell, so a mismatch sample draws as in hp_analog.
xchip vdd_a vdd_a 0 clk_ref power_up startup set_tri comp_en ctrl vtri_int vtri model_chip
vsense vtri_int vtri 0
cctrl ctrl 0 10f

* BENCH
vip vdd_a 0 {vdd}
vbench vdd_bench 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0.3u 2n 2n 248n 500n)
rclk clk_src clk_in 1k
xclk clk_in 0 0 vdd_bench vdd_bench clk_ref sky130_fd_sc_hd__buf_2
vpu pu_src 0 pwl(0 0 0.5u 0 0.502u {vdd})
vst st_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 1.5u {vdd} 1.502u 0)
vset set_src 0 pwl(0 0 0.5u 0 0.502u {vdd} @RELEASE@ {vdd} {@RELEASE@+2n} 0)
vcmp cmp_src 0 pwl(0 0 10.5u 0 10.502u {vdd})
xpu pu_src 0 0 vdd_bench vdd_bench power_up sky130_fd_sc_hd__buf_1
xst st_src 0 0 vdd_bench vdd_bench startup sky130_fd_sc_hd__buf_1
xset set_src 0 0 vdd_bench vdd_bench set_tri sky130_fd_sc_hd__buf_1
xcen cmp_src 0 0 vdd_bench vdd_bench comp_en sky130_fd_sc_hd__buf_1

.tran 2n @STOP@ @START@ @STEP@

.control
save v(power_up) v(ctrl) v(vtri) v(xchip.vref) v(xchip.va_buf) v(xchip.vb_buf) v(xchip.chg)
+ v(xchip.c_f) i(vsense)

* SETTLING
* Only the measured window needs the fine reltol, so the 20 us of settling run at the default.
stop when time > @REFINE@
run
delete all
option reltol=@RELTOL@
@FOLLOW@
let power_up = v(power_up)
let ctrl = v(ctrl)
let vtri = v(vtri)
let vref = v(xchip.vref)
let va_buf = v(xchip.va_buf)
let vb_buf = v(xchip.vb_buf)
let chg = v(xchip.chg)
let vx = v(xchip.c_f)
let isense = i(vsense)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata block.dat power_up ctrl vtri vref va_buf vb_buf chg vx isense
.endc
.end
}]
}

# The control lines that stop a block deck once its period is simulated: from the settling
# time, chg high, the first top decision, the bottom decision, the second top decision, then
# the tail. A resume after the run has reached its bound would start it again from zero, so
# each one is skipped once the bound is reached.
proc model::follow_lines {bound half} {
    variable measure
    variable tail
    set lines [list "let running = 1"]
    foreach condition [list "time > $measure" "v(xchip.chg) > $half" "v(xchip.chg) < $half" \
            "v(xchip.chg) > $half" "v(xchip.chg) < $half" {time > $&t_tail}] {
        if {[string match {time > $&t_tail} $condition]} {
            lappend lines "let t_tail = time\[length(time) - 1\] + $tail"
        }
        lappend lines "stop when $condition" "if running" "resume" "end" \
            "let running = time\[length(time) - 1\] lt $bound" "delete all"
    }
    return [join $lines \n]
}

# FIGURES OF ONE BLOCK DECK
# From the first top decision after the settling time: the falling ramp, the bottom decision,
# the rising ramp back and the next top decision. Each comparator delay runs from vtri crossing
# vref to chg crossing half the supply, so the comparator's offset is inside it and it can be
# negative. C_eff is the charge through the ammeter over the travel inside both ramps; the
# currents are set so that C_eff * dV / I gives each ramp's time exactly. Each chg edge also
# steps vtri back against the overshoot, and slows the start of the next ramp through the bias
# lines; that charge is what the return ramp does not have to undo.
proc model::block_figures {table vdd after} {
    set times [waveform::column $table time]
    set vtri [waveform::column $table vtri]
    set vref [waveform::column $table vref]
    set va [waveform::column $table va_buf]
    set chg [waveform::column $table chg]
    set current [waveform::column $table isense]
    set half [expr {$vdd / 2.0}]

    # decisions
    set first_top [first_crossing $times $chg fall $after "first top decision" $half]
    set bottom_decision [first_crossing $times $chg rise $first_top "bottom decision" $half]
    set top_decision [first_crossing $times $chg fall $bottom_decision "second top decision" $half]

    # The comparator sees vtri against vref, so both crossings and both levels are taken on
    # vref. The mux kicks vref at each chg edge, so the level a ramp leaves from is vref just
    # ahead of the edge.

    # falling ramp
    lassign [depart $times $vtri $vref $first_top fall] t3 level_3
    lassign [approach $times $vtri $vref $first_top $bottom_decision fall] t4 level_4

    # rising ramp
    lassign [depart $times $vtri $vref $bottom_decision rise] t1 level_1
    lassign [approach $times $vtri $vref $bottom_decision $top_decision rise] t2 level_2

    # The capacitance comes from the charge and the travel inside each ramp, clear of the
    # steps at the chg edges.
    set charge 0.0
    set travel 0.0
    foreach {from to sign} [list $bottom_decision $top_decision 1 $first_top $bottom_decision -1] {
        set start [expr {$from + $model::edge_clear}]
        set stop [expr {$to - $model::edge_clear}]
        set charge [expr {$charge + $sign * [waveform::integral $times $current $start $stop]}]
        set travel [expr {$travel + $sign * ([waveform::value_at $times $vtri $stop]
            - [waveform::value_at $times $vtri $start])}]
    }
    set travel_up [expr {$level_2 - $level_1}]
    set travel_down [expr {$level_3 - $level_4}]
    if {$travel_up <= 0 || $travel_down <= 0 || $charge <= 0 || $travel <= 0} {
        error "model: a ramp moved no charge or no voltage"
    }
    set c_eff [expr {$charge / $travel}]
    set dv [expr {($travel_up + $travel_down) / 2}]
    set t_up [expr {$t2 - $t1}]
    set t_down [expr {$t4 - $t3}]

    set i_up [expr {$c_eff * $dv / $t_up}]
    set i_down [expr {$c_eff * $dv / $t_down}]
    set t_top [expr {$top_decision - $t2}]
    set t_bottom [expr {$bottom_decision - $t4}]
    set return_top [expr {$t3 - $first_top}]
    set return_bottom [expr {$t1 - $bottom_decision}]

    return [dict create \
        c_eff_ff [expr {$c_eff * 1e15}] \
        dv_mv [expr {$dv * 1e3}] \
        i_up_na [expr {$i_up * 1e9}] \
        i_down_na [expr {$i_down * 1e9}] \
        t_top_ns [expr {$t_top * 1e9}] \
        t_bottom_ns [expr {$t_bottom * 1e9}] \
        q_top_fc [expr {($t_top * $i_up - $return_top * $i_down) * 1e15}] \
        q_bottom_fc [expr {($t_bottom * $i_down - $return_bottom * $i_up) * 1e15}] \
        deck_period_ns [expr {($top_decision - $first_top) * 1e9}] \
        va_buf_mv [expr {[waveform::average $times $va $t1 $t2] * 1e3}] \
        vx_mv [expr {[waveform::average $times [waveform::column $table vx] $first_top $top_decision] * 1e3}]]
}

# Where vtri crosses a reference on its way to a decision, with the reference there. A
# comparator whose offset is larger than its overshoot decides before vtri reaches the
# reference, so the ramp's line is then carried on to it and the delay comes out negative.
# The mux moves vref at both chg edges, so crossings close to either are not taken.
proc model::approach {times vtri levels previous decision direction} {
    set above {}
    foreach v $vtri level $levels {
        lappend above [expr {$v - $level}]
    }
    set from [expr {$previous + $model::edge_clear}]
    set stop [expr {$decision - $model::edge_guard}]
    foreach edge [waveform::later [waveform::crossings $times $above 0.0 $direction] $from] {
        if {$edge < $stop} {
            return [list $edge [waveform::value_at $times $levels $edge]]
        }
    }
    set start [expr {$stop - $model::line_span}]
    if {$start <= $from} {
        error "model: no $direction ramp ahead of the decision at [format %.4g $decision] s"
    }
    return [on_line $times $vtri $levels $start $stop $stop $direction]
}

# Where the ramp after a decision leaves the reference that the decision was made on. The
# step at the chg edge is not on the ramp, so the crossing is always that of the ramp's line
# carried back from just after the step, and the reference is taken just before the edge.
proc model::depart {times vtri levels decision direction} {
    set start [expr {$decision + $model::edge_clear}]
    set stop [expr {$start + $model::line_span}]
    return [on_line $times $vtri $levels $start $stop [expr {$decision - $model::edge_guard}] $direction]
}

# The time at which the line through vtri at start and stop meets the reference as it was
# at the time given.
proc model::on_line {times vtri levels start stop at direction} {
    set v_start [waveform::value_at $times $vtri $start]
    set v_stop [waveform::value_at $times $vtri $stop]
    set slope [expr {($v_stop - $v_start) / ($stop - $start)}]
    if {($direction eq "rise" && $slope <= 0) || ($direction eq "fall" && $slope >= 0)} {
        error "model: vtri does not $direction between [format %.4g $start] and [format %.4g $stop] s"
    }
    set level [waveform::value_at $times $levels $at]
    return [list [expr {$start + ($level - $v_start) / $slope}] $level]
}

proc model::first_crossing {times values direction after what {level 0.0}} {
    set edges [waveform::later [waveform::crossings $times $values $level $direction] $after]
    if {![llength $edges]} {
        error "model: no $what"
    }
    return [lindex $edges 0]
}

# The period of the model's equation, in ns, from the terms at one temperature, as
# hp_analog_model computes it. fF * mV / nA and fC / nA give ns after the scale of 1000.
proc model::period_ns {terms} {
    foreach name $model::terms {
        if {![dict exists $terms $name]} {
            error "model: no term $name"
        }
        set $name [expr {double([dict get $terms $name])}]
    }
    set charge [expr {$c_eff_ff * $dv_mv}]
    set rise [half_ns $i_up_na $i_down_na $t_bottom_ns $q_bottom_fc $t_top_ns $charge]
    set fall [half_ns $i_down_na $i_up_na $t_top_ns $q_top_fc $t_bottom_ns $charge]
    return [expr {$rise + $fall}]
}

# One half period at current self after a decision made at current other, as hp_analog_model's
# half_ns computes it.
proc model::half_ns {self other t_other q_other t_self charge} {
    return [expr {($t_other * $other - 1e3 * $q_other) / $self + $charge / $self + $t_self}]
}

# FIT
# Least squares of c0 + c1*x + c2*x^2 with x = (T - 27 C) / 100 K, from {temp value ...}.
proc model::fit {points} {
    if {[llength $points] % 2 || [llength $points] < 6} {
        error "model: a fit needs three or more pairs of temperature and value"
    }
    for {set i 0} {$i < 3} {incr i} {
        set rhs($i) 0.0
        for {set j 0} {$j < 3} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach {temp value} $points {
        if {![string is double -strict $temp] || ![string is double -strict $value]
            || $value != $value || abs($value) == Inf} {
            error "model: '$temp $value' is not a temperature and a value"
        }
        set x [expr {($temp - 27.0) / 100.0}]
        set powers [list 1.0 $x [expr {$x * $x}]]
        for {set i 0} {$i < 3} {incr i} {
            set rhs($i) [expr {$rhs($i) + [lindex $powers $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $powers $i] * [lindex $powers $j]}]
            }
        }
    }

    # Gaussian elimination with partial pivoting
    for {set i 0} {$i < 3} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} {
            if {abs($normal($k,$i)) > abs($normal($pivot,$i))} {
                set pivot $k
            }
        }
        if {abs($normal($pivot,$i)) < 1e-12} {
            error "model: the fit's temperatures do not fix three coefficients"
        }
        if {$pivot != $i} {
            for {set j 0} {$j < 3} {incr j} {
                set swap $normal($i,$j)
                set normal($i,$j) $normal($pivot,$j)
                set normal($pivot,$j) $swap
            }
            set swap $rhs($i)
            set rhs($i) $rhs($pivot)
            set rhs($pivot) $swap
        }
        for {set k [expr {$i + 1}]} {$k < 3} {incr k} {
            set factor [expr {$normal($k,$i) / $normal($i,$i)}]
            for {set j $i} {$j < 3} {incr j} {
                set normal($k,$j) [expr {$normal($k,$j) - $factor * $normal($i,$j)}]
            }
            set rhs($k) [expr {$rhs($k) - $factor * $rhs($i)}]
        }
    }
    set coefficients {0.0 0.0 0.0}
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum $rhs($i)
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / $normal($i,$i)}]
    }
    return $coefficients
}

# The coefficient file that hp_analog_model reads, from {temp {term value ...} ...}.
proc model::coefficients {runs} {
    variable terms
    set text "# Generated by benches/model.tcl from the block decks of one corner and sample.\n"
    append text "# term c0 c1 c2: value = c0 + c1*x + c2*x^2, x = (T - 27 C) / 100 K\n"
    foreach term $terms {
        set points {}
        dict for {temp figures} $runs {
            if {![dict exists $figures $term]} {
                error "model: the run at $temp C has no $term"
            }
            lappend points $temp [dict get $figures $term]
        }
        append text [format "%s %.9g %.9g %.9g\n" $term {*}[fit $points]]
    }
    return $text
}

# SIMULATION
proc model::ngspice {folder name deck} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $path >& $log} message]} {
        error "model: ngspice failed on $path (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(Error|ERROR|.*[Ee]rror:).*$} $text line]} {
        error "model: ngspice reported '$line' on $path"
    }
}

# Maximum step and options of a deck: normal, or fine for the numerical floor.
proc model::numerics {name} {
    variable step
    variable fine_step
    switch -- $name {
        normal {return [list $step 1e-4]}
        fine {return [list $fine_step 1e-5]}
    }
    error "model: no numerics called '$name'"
}

# Runs the block deck at one temperature and returns its figures; a missed crossing is
# tried once more with twice the window.
proc model::block_run {folder header netlist corner temp vdd {numerics normal}} {
    variable measure
    # The deck stops by itself after its period, so the bound leaves room for a period twice
    # the estimate.
    set window [expr {5 * [period_estimate $corner $temp] + 0.5e-6}]
    set name [format "block_%+d" [expr {int($temp)}]]
    if {$numerics ne "normal"} {
        append name _$numerics
    }
    set subfolder [file join $folder $name]
    file mkdir $subfolder
    foreach attempt {1 2} {
        set deck [block_deck $header $netlist $temp [expr {$measure + $window}] $vdd $numerics]
        set previous [pwd]
        cd $subfolder
        set status [catch {
            ngspice $subfolder $name $deck
            block_figures [waveform::read [file join $subfolder block.dat]] $vdd $measure
        } result]
        cd $previous
        if {!$status} {
            return $result
        }
        if {$attempt == 2 || ![string match "model: no *" $result]} {
            error $result
        }
        set window [expr {2 * $window}]
    }
}

# The coefficient file of terms that hold at every temperature.
proc model::constant_coefficients {figures} {
    variable terms
    set text "# Generated from one block deck: every term constant.\n"
    foreach term $terms {
        if {![dict exists $figures $term]} {
            error "model: no term $term"
        }
        append text [format "%s %.9g 0 0\n" $term [dict get $figures $term]]
    }
    return $text
}

proc model::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CONVERSIONS ON THE MODEL
# hp_logic and hp_analog_model in Icarus, one conversion a temperature. Returns a dictionary by
# temperature of {code overflow period_ns}; a conversion that never finished fails.
proc model::conversions {folder coefficients temperatures} {
    variable root
    variable sources
    set list [file join $folder temperatures.txt]
    write_file $list "[join $temperatures \n]\n"
    set binary [file join $folder model_top.vvp]
    set log [file join $folder model_top.log]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $binary {*}$paths >& $log} message]} {
        error "Icarus could not compile the model (see $log)"
    }
    if {[catch {exec vvp -n $binary +coefficients=$coefficients +temperatures=$list >>& $log} message]} {
        error "the model's simulation failed (see $log)"
    }
    return [parse_conversions [read_file $log] $temperatures]
}

proc model::parse_conversions {text temperatures} {
    set result {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^conversion (\S+) (\S+) (\S+) (\S+)$} $line -> temp code overflow period]} {
            if {![string is double -strict $temp] || ![string is integer -strict $code]
                || ![string is integer -strict $overflow] || ![string is double -strict $period]} {
                error "model: cannot read '$line'"
            }
            if {$code < 0} {
                error "model: the conversion at $temp C never finished"
            }
            dict set result [expr {round($temp)}] [dict create code $code overflow $overflow period_ns $period]
        } elseif {$line eq "conversions end"} {
            set ended 1
        }
    }
    if {!$ended} {
        error "model: the model's run did not end"
    }
    foreach temp $temperatures {
        if {![dict exists $result $temp]} {
            error "model: no conversion at $temp C"
        }
    }
    return $result
}

# ONE-POINT TRIM
# A from the code at one temperature with B at its design value, then the residual over a
# sweep {temp code ...}.
proc model::one_point_residuals {sweep t_trim b} {
    set found {}
    foreach {temp code} $sweep {
        if {$temp == $t_trim} {
            set found $code
        }
    }
    if {$found eq ""} {
        error "model: the sweep has no point at $t_trim C"
    }
    set a [expr {($found - $b) * ($t_trim + $trim::kelvin)}]
    set result {}
    foreach {temp code} $sweep {
        lappend result $temp [expr {[trim::temperature $a $b $code] - $temp}]
    }
    return $result
}

# Average of one column over the periods that the logic counts.
proc model::counted_average {table column vdd} {
    lassign [conversion::counted_window $table $vdd] edges first last
    return [waveform::average [waveform::column $table time] [waveform::column $table $column] \
        [lindex $edges $first] [lindex $edges $last]]
}
