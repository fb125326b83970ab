// Self-checking testbench of the conversion logic through its d_cosim wrapper.
`timescale 1ns / 1ps

module hp_logic_tb;

  logic clk = 1'b0;
  logic rst_sw_n;                     // asserted at 1 ns, so that the reset is an edge
  logic enable = 1'b0;
  logic ctrl = 1'b1;

`include "hp_tb_common.svh"

  int  passed = 0;
  int  failed = 0;
  real code_tolerance = 1.0;    // counts; wider where runts blur an edge
  real runt_widths[6] = '{3.0, 10.0, 20.0, 31.0, 45.0, 62.0};

  hp_cosim dut (
    .din  ({clk, rst_sw_n, enable, ctrl}),
    .dout (dout)
  );

  always #(TCLK / 2) clk = ~clk;

  // OSCILLATOR STAND-IN
  // ctrl is computed from absolute time on a 0.25 ns grid, so its edges do
  // not drift over a conversion. A period of zero holds ctrl at ctrl_hold.
  realtime ctrl_period = 0.0;
  realtime ctrl_first  = 0.0;   // time of the first falling edge
  logic    ctrl_hold   = 1'b0;

  // Runts of runt_width are laid on the oscillation. In the middle of each
  // half period they invert ctrl; beside the edges they are high pulses, as a
  // chattering comparator gives 10 ns after each fall and 13 ns before each rise.
  realtime runt_width  = 0.0;
  bit      runt_middle = 1'b0;
  bit      runt_edges  = 1'b0;

  function automatic bit inside_window(input realtime t, input realtime from, input realtime width);
    return t >= from && t < from + width;
  endfunction

  always #0.25 begin
    if (ctrl_period == 0.0)
      ctrl = ctrl_hold;
    else if ($realtime < ctrl_first)
      ctrl = 1'b1;
    else begin
      realtime phase, since_fall, half;
      phase      = ($realtime - ctrl_first) / ctrl_period;
      since_fall = (phase - $floor(phase)) * ctrl_period;
      half       = ctrl_period / 2;
      ctrl       = since_fall >= half;
      if (runt_width > 0.0) begin
        if (runt_middle && (inside_window(since_fall, half / 2, runt_width) ||
                            inside_window(since_fall, half + half / 2, runt_width)))
          ctrl = !ctrl;
        if (runt_edges && (inside_window(since_fall, 10.0, runt_width) ||
                           inside_window(since_fall, half - 13.0 - runt_width, runt_width)))
          ctrl = 1'b1;
      end
    end
  end

  // MONITORS
  int          stores;
  realtime     store_rise, store_width, power_up_rise;
  logic [11:0] stored_code;
  logic        stored_overflow;

  always @(posedge store) begin
    stores++;
    store_rise      = $realtime;
    stored_code     = code;
    stored_overflow = overflow;
  end

  always @(negedge store) store_width = $realtime - store_rise;

  always @(posedge power_up) power_up_rise = $realtime;

  always @(negedge clk)
    if ($isunknown(dout) && $realtime > 1.0)
      check(0, $sformatf("unknown output %b at %0t", dout, $realtime));

  // HELPERS
  function automatic void check(input bit ok, input string what);
    if (ok)
      passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endfunction

  task automatic start(input realtime period, input realtime first, input logic hold);
    ctrl_period = period;
    ctrl_first  = first;
    ctrl_hold   = hold;
    stores      = 0;
    store_width = 0.0;
    enable      = 1'b1;
    #(7.3);
    rst_sw_n    = 1'b1;
    @(posedge power_up);
  endtask

  task automatic stop;
    #(3.1);
    rst_sw_n    = 1'b0;
    enable      = 1'b0;
    ctrl_period = 0.0;
    #(1);
    check(dout === '0, $sformatf("outputs cleared by reset, got %b", dout));
    cycles(5);
  endtask

  // Runs one conversion with a free-running ctrl whose first falling edge
  // lies `lead` cycles before MEASURE entry, and checks the stored result.
  task automatic convert(input string name, input real counts, input real lead,
                         input bit expect_overflow);
    realtime period, measure_entry, first;
    period = counts * TCLK / NP;
    ctrl_period = 0.0;
    start(0.0, 0.0, 1'b1);
    measure_entry = power_up_rise + 800 * TCLK;
    first = measure_entry - lead * TCLK;
    while (first - period > $realtime + TCLK)
      first -= period;
    ctrl_first  = first;
    ctrl_period = period;
    wait_done(7000);
    check(done === 1'b1, {name, ": done"});
    cycles(1);
    check(stores == 1, $sformatf("%s: one store, got %0d", name, stores));
    check(store_width > 0.9 * TCLK && store_width < 1.1 * TCLK,
          $sformatf("%s: store one cycle, got %0.2f ns", name, store_width));
    check(stored_overflow === expect_overflow,
          $sformatf("%s: overflow %b", name, stored_overflow));
    if (expect_overflow)
      check(stored_code === 12'hfff, $sformatf("%s: code %0d, want 4095", name, stored_code));
    else
      check(stored_code - counts <= code_tolerance && counts - stored_code <= code_tolerance,
            $sformatf("%s: code %0d, want %0.2f", name, stored_code, counts));
    check(!power_up && !comp_en && !set_tri && !startup && !store,
          {name, ": analog controls low in DONE"});
    cycles(50);
    check(done === 1'b1, {name, ": done held"});
    stop();
  endtask

  // CASES
  initial begin
    realtime t_startup, t_comp_en, t_set_tri, t_store;

    // Reset values
    #(1) rst_sw_n = 1'b0;
    #(1) check(dout === '0, $sformatf("reset outputs zero at once, got %b", dout));
    #(100);
    check(dout === '0, $sformatf("reset outputs zero, got %b", dout));
    enable = 1'b1;
    cycles(10);
    check(dout === '0, "held in reset with clock running");

    // Sequence timing
    ctrl_period = 0.0;
    start(0.0, 0.0, 1'b0);
    check(startup && set_tri && !comp_en, "WAKE outputs");
    @(negedge startup) t_startup = $realtime;
    @(posedge comp_en) t_comp_en = $realtime;
    @(negedge set_tri) t_set_tri = $realtime;
    check($rtoi((t_startup - power_up_rise) / TCLK + 0.5) == 32, "startup 32 cycles");
    check($rtoi((t_comp_en - power_up_rise) / TCLK + 0.5) == 320, "comp_en at cycle 320");
    check($rtoi((t_set_tri - t_comp_en) / TCLK + 0.5) == 2, "set_tri drops 2 cycles after comp_en");
    check(power_up && comp_en && !set_tri, "SETTLE outputs after set_tri");
    stop();

    // Normal conversions, period not a whole number of cycles
    convert("normal 1868.8", 1868.8, 200.0, 1'b0);
    convert("normal 2222.3", 2222.3, 37.0, 1'b0);
    convert("short 100.2", 100.2, 100.0, 1'b0);

    // Near full scale with the latest first edge
    for (int lead = 0; lead <= 5; lead++)
      convert($sformatf("late first edge, lead %0d", lead), 4094.6, lead, 1'b0);
    convert("full scale 4095.0", 4095.0, 2.0, 1'b0);

    // Runts on ctrl from 3 ns to just under two sample cycles. None may add
    // an edge, which would cost an eighth of the count. Beside an edge a runt
    // can move the edge by its own width, at the first and last edge alike.
    foreach (runt_widths[i]) begin
      runt_width  = runt_widths[i];
      runt_middle = 1'b1;
      convert($sformatf("runts of %0.2f ns mid-phase", runt_width), 1868.8, 200.0, 1'b0);
      runt_middle = 1'b0;
      runt_edges  = 1'b1;
      code_tolerance = 1.0 + 2.0 * $ceil(runt_width / TCLK);
      convert($sformatf("runts of %0.2f ns beside the edges", runt_width), 2222.3, 37.0, 1'b0);
      runt_edges  = 1'b0;
      code_tolerance = 1.0;
    end
    runt_width = 0.0;

    // Dead oscillator, held low and held high
    for (int i = 0; i < 2; i++) begin
      start(0.0, 0.0, 1'(i));
      wait_done(7000);
      t_store = store_rise - power_up_rise - 800 * TCLK;
      check(done === 1'b1 && stores == 1, $sformatf("dead oscillator %0d: one store", i));
      check(stored_code === 12'hfff && stored_overflow === 1'b1,
            $sformatf("dead oscillator %0d: code %0d overflow %b", i, stored_code, stored_overflow));
      check(t_store > 5119 * TCLK && t_store < 5125 * TCLK,
            $sformatf("dead oscillator %0d: watchdog after %0.1f cycles", i, t_store / TCLK));
      stop();
    end

    // Too slow, first edge early, saturates before the watchdog
    convert("too slow 4200", 4200.0, -2.0, 1'b1);
    t_store = store_rise - power_up_rise - 800 * TCLK;
    check(t_store < 4200 * TCLK, $sformatf("saturation at %0.1f cycles", t_store / TCLK));
    convert("too slow 4096.5", 4096.5, -3.0, 1'b1);

    // Enable dropped in MEASURE
    start(0.0, 0.0, 1'b0);
    ctrl_first  = power_up_rise + 820 * TCLK;
    ctrl_period = 2000.0 * TCLK / NP;
    cycles(1000);
    enable = 1'b0;
    cycles(3);
    check(dout === '0, $sformatf("abort clears outputs in 3 cycles, got %b", dout));
    cycles(6000);
    check(stores == 0 && dout === '0, "abort: no store, no done");
    stop();

    // Enable low at reset release
    enable = 1'b0;
    #(7.3) rst_sw_n = 1'b1;
    cycles(100);
    check(dout === '0 && stores == 0, "enable low at release: stays asleep");
    stop();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "hp_logic_tb failed");
    $finish;
  end

endmodule
