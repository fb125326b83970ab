// Self-checking testbench of the conversion logic driven by the real-number model of the analog path.
`timescale 1ns / 1ps

module hp_model_tb;

  logic clk = 1'b0;
  logic rst_sw_n;                     // asserted at 1 ns, so that the reset is an edge
  logic enable = 1'b0;

`include "hp_tb_common.svh"

  int checks   = 0;
  int failures = 0;

  // ANALOG MODEL
  // oscillator_on low holds the model off whatever comp_en does, as a dead
  // oscillator or one that starts late.
  logic oscillator_on = 1'b1;
  logic model_ctrl;

  hp_analog_model model (
    .power_up (power_up),
    .comp_en  (comp_en && oscillator_on),
    .ctrl     (model_ctrl)
  );

  // CTRL INTO THE LOGIC
  logic stuck       = 1'b0;    // ctrl held at stuck_level
  logic stuck_level = 1'b0;
  logic runt_flip   = 1'b0;    // inverts ctrl
  logic runt_high   = 1'b0;    // forces ctrl high
  wire  ctrl = stuck ? stuck_level : (model_ctrl ^ runt_flip) | runt_high;

  hp_cosim dut (
    .din  ({clk, rst_sw_n, enable, ctrl}),
    .dout (dout)
  );

  always #(TCLK / 2) clk = ~clk;

  // RUNTS
  // Mid-phase runts invert ctrl in the middle of each half period. Beside the
  // edges they are high pulses 10 ns after each fall and 13 ns before each
  // rise, as a comparator that chatters at its crossings gives them.
  realtime runt_width  = 0.0;
  bit      runt_middle = 1'b0;
  bit      runt_edges  = 1'b0;

  always @(model_ctrl)
    if (runt_middle) begin
      #((model_ctrl ? model.rise_ns(model.temperature) : model.fall_ns(model.temperature)) / 2);
      runt_flip = 1'b1;
      #(runt_width);
      runt_flip = 1'b0;
    end

  always @(negedge model_ctrl)
    if (runt_edges) begin
      realtime low;
      low = model.fall_ns(model.temperature);
      #(10.0);
      runt_high = 1'b1;
      #(runt_width);
      runt_high = 1'b0;
      #(low - 23.0 - 2 * runt_width);
      runt_high = 1'b1;
      #(runt_width);
      runt_high = 1'b0;
    end

  // CODE REGISTER
  // The stand-in for code_register takes the code as store falls, and holds
  // 4095 with overflow from rst_n.
  logic [12:0] register = {1'b1, 12'hfff};

  always @(negedge store) register = {overflow, code};

  // MONITORS
  int      stores;
  realtime store_rise, store_width, power_up_rise;

  always @(posedge store) begin
    stores++;
    store_rise = $realtime;
  end

  always @(negedge store) store_width = $realtime - store_rise;

  always @(posedge power_up) power_up_rise = $realtime;

  always @(negedge clk)
    if ($isunknown(dout) && $realtime > 1.0)
      check(0, $sformatf("unknown output %b at %0t", dout, $realtime));

  // HELPERS
  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  function automatic real expected_count(input real celsius);
    return NP * model.period_ns(celsius) / TCLK;
  endfunction

  // The fixture's period falls with temperature, so a count is reached by bisection.
  function automatic real temperature_for(input real counts);
    real cold, hot, middle;
    cold = -200.0;
    hot  = 200.0;
    repeat (60) begin
      middle = (cold + hot) / 2;
      if (expected_count(middle) > counts)
        cold = middle;
      else
        hot = middle;
    end
    return (cold + hot) / 2;
  endfunction

  function automatic real cycles_since_measure(input realtime t);
    return (t - power_up_rise) / TCLK - 800.0;
  endfunction

  // aon_ctrl releases the logic with enable high after a sample edge.
  task automatic power_on;
    stores      = 0;
    store_width = 0.0;
    enable      = 1'b1;
    #(7.3);
    rst_sw_n    = 1'b1;
    @(posedge power_up);
  endtask

  // vdd_sw falls after done. The wait lets the model finish its last half
  // period, so that the next conversion starts it at vb again.
  task automatic power_off;
    #(3.1);
    rst_sw_n = 1'b0;
    enable   = 1'b0;
    #(1);
    check(dout === '0, $sformatf("outputs cleared by reset, got %b", dout));
    #(model.period_ns(model.temperature) + 100.0);
    oscillator_on = 1'b1;
    stuck         = 1'b0;
    cycles(5);
  endtask

  // Runs one conversion at celsius and checks what reaches code_register. With
  // start_ns > 0 the model is held off until start_ns after power_up rises, and
  // with start_ns < 0 for the whole conversion.
  task automatic convert(input string name, input real celsius, input realtime start_ns,
                         input bit expect_overflow, input real tolerance, output int stored);
    real counts;
    model.temperature = celsius;
    counts = expected_count(celsius);
    oscillator_on = start_ns == 0.0;
    power_on();
    if (start_ns > 0.0) begin
      #(start_ns);
      oscillator_on = 1'b1;
    end
    wait_done(7000);
    check(done === 1'b1, {name, ": done"});
    cycles(1);
    stored = register[11:0];
    $display("%s: code %0d overflow %b, want %0.2f, stored %0.1f cycles after MEASURE entry",
             name, stored, register[12], counts, cycles_since_measure(store_rise));
    check(stores == 1, $sformatf("%s: one store, got %0d", name, stores));
    check(store_width > 0.9 * TCLK && store_width < 1.1 * TCLK,
          $sformatf("%s: store one cycle, got %0.2f ns", name, store_width));
    check(register[12] === expect_overflow, $sformatf("%s: overflow %b", name, register[12]));
    if (expect_overflow)
      check(stored == 4095, $sformatf("%s: code %0d, want 4095", name, stored));
    else
      check(stored - counts <= tolerance && counts - stored <= tolerance,
            $sformatf("%s: code %0d, want %0.2f", name, stored, counts));
    check(!power_up && !comp_en && !set_tri && !startup && !store,
          {name, ": analog controls low in DONE"});
  endtask

  // CASES
  real temperatures[5] = '{-40.0, 0.0, 27.0, 70.0, 85.0};
  int  clean_codes[5];
  real runt_widths[6]  = '{3.0, 10.0, 20.0, 31.0, 45.0, 62.0};
  int  abort_cycles[3] = '{16, 500, 1500};
  int  reset_cycles[3] = '{16, 500, 1500};

  initial begin
    int      stored;
    real     celsius, counts, span, latest;
    realtime rise;

    // Reset
    #(1) rst_sw_n = 1'b0;
    #(1) check(dout === '0, $sformatf("reset outputs zero at once, got %b", dout));
    cycles(10);

    // Conversions over the range
    foreach (temperatures[i]) begin
      convert($sformatf("%0.0f C", temperatures[i]), temperatures[i], 0.0, 1'b0, 1.0, stored);
      clean_codes[i] = stored;
      cycles(50);
      check(done === 1'b1, $sformatf("%0.0f C: done held", temperatures[i]));
      power_off();
    end

    // Runts at -40 and 27 C. Each code is compared with the runt-free code of
    // the same temperature, whose edges fall on the same sample phases.
    foreach (runt_widths[w]) begin
      runt_width = runt_widths[w];
      foreach (temperatures[i]) begin
        if (temperatures[i] != -40.0 && temperatures[i] != 27.0)
          continue;
        runt_middle = 1'b1;
        convert($sformatf("%0.0f C, runts of %0.0f ns mid-phase", temperatures[i], runt_width),
                temperatures[i], 0.0, 1'b0, 1.0, stored);
        check(stored - clean_codes[i] <= 1 && clean_codes[i] - stored <= 1,
              $sformatf("%0.0f C, runts of %0.0f ns mid-phase: code %0d, %0d without",
                        temperatures[i], runt_width, stored, clean_codes[i]));
        runt_middle = 1'b0;
        power_off();

        runt_edges = 1'b1;
        convert($sformatf("%0.0f C, runts of %0.0f ns beside the edges", temperatures[i], runt_width),
                temperatures[i], 0.0, 1'b0, 1.0 + $ceil((10.0 + runt_width) / TCLK), stored);
        check(stored - clean_codes[i] <= 1 && clean_codes[i] - stored <= 1,
              $sformatf("%0.0f C, runts of %0.0f ns beside the edges: code %0d, %0d without",
                        temperatures[i], runt_width, stored, clean_codes[i]));
        runt_edges = 1'b0;
        power_off();
      end
    end
    runt_width = 0.0;

    // Latest first edge near full scale. The model starts late, so that its
    // first falling edge lies lead cycles before MEASURE entry. Somewhere in
    // the sweep that edge is missed by the synchronisers, and counting starts
    // a whole period after MEASURE entry.
    celsius = temperature_for(4094.6);
    counts  = expected_count(celsius);
    rise    = model.rise_ns(celsius);
    latest  = 0.0;
    for (int step = 0; step <= 16; step++) begin
      string name;
      real   lead;
      lead = step / 2.0;
      name = $sformatf("count %0.1f, first edge %0.1f cycles before MEASURE", counts, lead);
      convert(name, celsius, (800.0 - lead) * TCLK - rise, 1'b0, 1.0, stored);
      span = cycles_since_measure(store_rise);
      if (span > latest)
        latest = span;
      power_off();
    end
    check(latest > (NP + 1) * counts / NP - 8.0,
          $sformatf("late first edge: store at most %0.1f cycles after MEASURE entry, want about %0.1f",
                    latest, (NP + 1) * counts / NP));

    // Above full scale the counter saturates before the watchdog.
    celsius = temperature_for(4200.0);
    convert("count 4200", celsius, 0.0, 1'b1, 0.0, stored);
    span = cycles_since_measure(store_rise);
    check(span < 5119.0, $sformatf("count 4200: stored %0.1f cycles after MEASURE entry, after the watchdog", span));
    power_off();

    // Dead oscillator, held off and stuck high
    for (int level = 0; level < 2; level++) begin
      string name;
      name = level ? "ctrl stuck high" : "oscillator held off";
      stuck       = level;
      stuck_level = 1'b1;
      convert(name, 27.0, -1.0, 1'b1, 0.0, stored);
      span = cycles_since_measure(store_rise);
      check(span > 5119.0 && span < 5125.0, $sformatf("%s: watchdog after %0.1f cycles", name, span));
      power_off();
    end

    // Sample held past idle. DONE is final, so while the logic stays powered
    // no second conversion starts, even with ctrl toggling.
    begin
      int   deviations;
      logic [12:0] held;
      convert("held", 27.0, 0.0, 1'b0, 1.0, stored);
      held       = register;
      deviations = 0;
      stuck      = 1'b1;
      for (int i = 0; i < 20000; i++) begin
        stuck_level = (i / 100) % 2;
        @(negedge clk);
        if (!(done && !store && !power_up && !comp_en && !set_tri && !startup))
          deviations++;
      end
      check(deviations == 0, $sformatf("held: %0d cycles left DONE", deviations));
      check(stores == 1 && register === held,
            $sformatf("held: %0d stores, register %b, was %b", stores, register, held));
      power_off();
    end

    // Enable low in WAKE, SETTLE and MEASURE
    foreach (abort_cycles[i]) begin
      logic [12:0] last;
      last = register;
      model.temperature = 27.0;
      power_on();
      cycles(abort_cycles[i]);
      @(negedge clk) enable = 1'b0;
      cycles(3);
      #(1);
      check(dout === '0, $sformatf("abort at cycle %0d: outputs cleared in 3 cycles, got %b",
                                   abort_cycles[i], dout));
      cycles(6000);
      check(stores == 0 && dout === '0 && register === last,
            $sformatf("abort at cycle %0d: %0d stores, outputs %b, register %b, was %b",
                      abort_cycles[i], stores, dout, register, last));
      power_off();
    end

    // rst_sw_n pulsed low in WAKE, SETTLE and MEASURE. The conversion
    // restarts from WAKE and stores once.
    foreach (reset_cycles[i]) begin
      model.temperature = 27.0;
      power_on();
      cycles(reset_cycles[i]);
      #(3.1);
      rst_sw_n = 1'b0;
      #(1);
      check(dout === '0, $sformatf("reset at cycle %0d: outputs cleared at once, got %b",
                                   reset_cycles[i], dout));
      #(1000.0);
      rst_sw_n = 1'b1;
      @(posedge power_up);
      wait_done(7000);
      cycles(1);
      check(done === 1'b1 && stores == 1,
            $sformatf("reset at cycle %0d: done %b after %0d stores", reset_cycles[i], done, stores));
      stored = register[11:0];
      counts = expected_count(27.0);
      check(register[12] === 1'b0 && stored - counts <= 1.0 && counts - stored <= 1.0,
            $sformatf("reset at cycle %0d: code %0d overflow %b, want %0.2f",
                      reset_cycles[i], stored, register[12], counts));
      power_off();
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // A hung case ends the run without a summary line.
  initial begin
    #(100.0e6);
    $display("hp_model_tb: time limit reached");
    $finish;
  end

endmodule
