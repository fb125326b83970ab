package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root benches logic.tcl]

proc near {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# MODEL PROBE
# Times ctrl of the model alone: the high half of the second period, and the
# eight periods from the second falling edge that a conversion would count.
set probe_source {
`timescale 1ns / 1ps
module model_probe;
  logic    power_up = 1'b0;
  logic    comp_en  = 1'b0;
  logic    ctrl;
  realtime falls[10];
  realtime last_rise, high;
  int      edges = 0;

  hp_analog_model model (.power_up(power_up), .comp_en(comp_en), .ctrl(ctrl));

  always @(posedge ctrl) last_rise = $realtime;

  always @(negedge ctrl)
    if (comp_en && edges < 10) begin
      if (edges == 1)
        high = $realtime - last_rise;
      falls[edges] = $realtime;
      edges++;
    end

  initial begin
    #(100) power_up = 1'b1;
    #(100) comp_en  = 1'b1;
    wait (edges == 10);
    $display("high_ns = %.6f", high);
    $display("counts = %.6f", (falls[9] - falls[1]) / 31.25);
    $finish(0);
  end
endmodule
}

proc probe {coefficients celsius} {
    set folder [makeDirectory model_probe]
    set image [file join $folder model_probe.vvp]
    if {![file exists $image]} {
        set source [makeFile $::probe_source model_probe.sv $folder]
        exec iverilog -g2012 -Wall -Wno-timescale -s model_probe -o $image \
            [file join $::root rtl hp_analog_model.sv] $source 2>@1
    }
    set code [catch {
        exec timeout 60 vvp -n $image +coefficients=[file join $::cases $coefficients] \
            +temperature=$celsius 2>@1
    } output]
    list $code $output
}

# The high half and the count that a probe printed, or an error.
proc timing {coefficients celsius} {
    lassign [probe $coefficients $celsius] code output
    if {$code != 0
        || ![regexp -line {^high_ns = (\S+)$} $output -> high]
        || ![regexp -line {^counts = (\S+)$} $output -> counts]} {
        error "probe failed: $output"
    }
    list $high $counts
}

# KNOWN ANSWER
# With both currents PTAT (80 and 72 nA at 300.15 K), V_A - V_B at 313 mV and
# no comparator delay, the count is A/T with A = 8 C dV (1/I_up + 1/I_down) T0 / TCLK.
set kelvin_27 300.15
set ideal_a [expr {8 * 830.0 * 313.0 * (1 / 80.0 + 1 / 72.0) * $kelvin_27 / 31.25}]

foreach {name celsius} {cold -40 hot 85} {
    test model-ptat-$name "the ideal model counts A/T at $celsius C" -body {
        lassign [timing model_ptat.coef $celsius] high counts
        set kelvin [expr {$celsius + 273.15}]
        list [near [expr {$counts * $kelvin}] $ideal_a 1e-6] \
            [near $high [expr {830.0 * 313.0 / 80.0 * $kelvin_27 / $kelvin}] 1e-6]
    } -result {1 1}
}

test model-delays {comparator delays and chg charge steps at 27 C} -body {
    # ctrl high covers the bottom overshoot less its charge step at the up
    # current, the ramp and the top delay; 1 fC at 1 nA is 1000 ns.
    lassign [timing model_delays.coef 27] high counts
    set rise [expr {(30.0 * 72 - 300) / 80 + 830.0 * 313 / 80 + 20}]
    set fall [expr {(20.0 * 80 - 500) / 72 + 830.0 * 313 / 72 + 30}]
    list [near $high $rise 1e-6] [near $counts [expr {8 * ($rise + $fall) / 31.25}] 1e-6]
} -result {1 1}

# BAD COEFFICIENT FILES

test model-garbled {a non-numeric coefficient ends the model} -body {
    probe model_garbled.coef 27
} -match glob -result {1 *FATAL*cannot read*dv_mv*}

test model-extra-column {a fourth coefficient on a line ends the model} -body {
    probe model_extra_column.coef 27
} -match glob -result {1 *FATAL*cannot read*i_up_na*}

test model-missing-term {a missing term ends the model} -body {
    probe model_missing.coef 27
} -match glob -result {1 *FATAL*t_bottom_ns*missing*}

test model-no-file {a coefficient file that does not exist ends the model} -body {
    probe no_such.coef 27
} -match glob -result {1 *FATAL*cannot open*}

# BENCH COUNTS

test count-read {the count is read from its own line} -body {
    logic::count "FAIL abort: failures = 3\nfailures_total = 4\nchecks = 12\nfailures = 2\n" failures
} -result 2

test count-missing {no count is an error, never a zero} -body {
    logic::count "checks = 12\nhp_model_tb: time limit reached\n" failures
} -returnCodes error -result {no count 'failures'}

test count-garbled {a count that is not a whole number is an error} -body {
    list [catch {logic::count "failures = x\n" failures} first] $first \
        [catch {logic::count "failures = -1\n" failures} second] $second
} -result {1 {cannot read 'failures = x'} 1 {cannot read 'failures = -1'}}

test count-repeated {a count printed twice is an error} -body {
    logic::count "unknown_outputs = 0\nunknown_outputs = 0\n" unknown_outputs
} -returnCodes error -result {count 'unknown_outputs' printed 2 times}

# BENCH RUNS

test run-missing-tool {a tool that cannot start is an error} -setup {
    set log [makeFile {} missing_tool.log]
} -body {
    logic::run $log no_such_simulator -V
} -cleanup {
    removeFile missing_tool.log
} -returnCodes error -match glob -result {cannot run no_such_simulator*}

test run-time-limit {a tool that runs out of time is an error} -setup {
    set log [makeFile {} time_limit.log]
    set seconds $logic::seconds
    set logic::seconds 1
} -body {
    logic::run $log sleep 20
} -cleanup {
    set logic::seconds $seconds
    removeFile time_limit.log
} -returnCodes error -match glob -result {sleep ran out of time*}

test bench-garbled {the bench fails without a count on a garbled coefficient file} -setup {
    set folder [makeDirectory logic_run]
    set saved $logic::coefficients
    set logic::coefficients tests/cases/model_garbled.coef
    set env(SIGNOFF_DIR) $folder
} -body {
    set code [catch {logic::main} message]
    set channel [open [file join $folder logic.log]]
    set log [read $channel]
    close $channel
    list $code [string match {vvp exited with status 1*} $message] [regexp -line {^FATAL} $log]
} -cleanup {
    unset env(SIGNOFF_DIR)
    set logic::coefficients $saved
    removeDirectory logic_run
} -result {1 1 1}

removeDirectory model_probe
cleanupTests
