# The model's conversion period against hp_analog on transistors at one temperature.
# Run by signoff as a command bench at $SIGNOFF_TEMP.

set here [file dirname [file normalize [info script]]]
source [file join $here lib model.tcl]
source [file join $here lib transfer.tcl]

foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($variable)]} {
        puts stderr "agreement: $variable is not set"
        exit 2
    }
}
set folder [file normalize $env(SIGNOFF_DIR)]
set corner $env(SIGNOFF_CORNER)
set temp $env(SIGNOFF_TEMP)
set vdd $env(SIGNOFF_VDD)
set started [clock seconds]

# The floor is taken once a corner, at the corner's own temperature.
set floor_at [dict create tt 27 ss_cold -40 ff_hot 85]

if {[catch {
    # TRANSISTORS
    # The model's block deck at this temperature, run on through the NP periods that the
    # logic counts from MEASURE entry. Its settled period gives the model's terms, and the
    # counted window gives the transistors' period.
    set estimate [model::period_estimate $corner $temp]
    set stop [expr {max(26e-6 + 9 * 1.15 * $estimate, $model::measure + 2.15 * $estimate + 0.5e-6)}]
    set deck [model::block_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $temp $stop $vdd \
        normal 0 0]
    set run_folder [file join $folder transistors]
    file mkdir $run_folder
    cd $run_folder
    model::ngspice $run_folder transistors $deck
    set table [waveform::read [file join $run_folder block.dat]]
    set transistors [transfer::figures $table $vdd]
    set transistor_period [expr {[dict get $transistors period_us] * 1e3}]
    set transistor_va [model::counted_average $table va_buf $vdd]
    set block [model::block_figures $table $vdd $model::measure]

    # MODEL
    # hp_analog_model with this temperature's terms, through one conversion of hp_logic.
    set coefficients [file join $folder coefficients.txt]
    model::write_file $coefficients [model::constant_coefficients $block]
    set conversion [dict get [model::conversions $folder $coefficients [list $temp]] $temp]
    set model_period [dict get $conversion period_ns]

    # NUMERICAL FLOOR
    # The settled period again at half the step and a tenth of the reltol.
    set floor {}
    if {[dict exists $floor_at $corner] && [dict get $floor_at $corner] == $temp} {
        set fine [model::block_run $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $corner $temp $vdd fine]
        set coarse_period [dict get $block deck_period_ns]
        set floor [expr {100.0 * abs([dict get $fine deck_period_ns] - $coarse_period) / $coarse_period}]
    }
} message]} {
    puts stderr "agreement: $message"
    exit 1
}

puts [format "period_error_pct = %.4f" [expr {100.0 * abs($model_period - $transistor_period) / $transistor_period}]]
puts [format "period_model_ns = %.3f" $model_period]
puts [format "period_transistors_ns = %.3f" $transistor_period]
puts [format "period_settled_ns = %.3f" [dict get $block deck_period_ns]]
puts [format "code_model = %d" [dict get $conversion code]]
puts [format "count_transistors = %.2f" [dict get $transistors count]]
puts [format "scatter_transistors_pct = %.4f" [dict get $transistors scatter_pct]]
if {$floor ne ""} {
    puts [format "floor_pct = %.4f" $floor]
}
puts [format "va_buf_transistors_mv = %.3f" [expr {$transistor_va * 1e3}]]
puts [format "va_buf_block_mv = %.3f" [dict get $block va_buf_mv]]
puts "wall_s = [expr {[clock seconds] - $started}]"
