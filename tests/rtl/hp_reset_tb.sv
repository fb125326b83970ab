// Reset test of the conversion logic, counting unknown outputs from the first reset on.
`timescale 1ns / 1ps

module hp_reset_tb;

  logic clk = 1'b0;
  logic clock_running = 1'b0;
  logic rst_sw_n;                     // unknown until the first reset
  logic enable;                       // unknown until the first power-up

`include "hp_tb_common.svh"

  // ANALOG MODEL
  logic oscillator_on = 1'b1;
  logic stuck_high    = 1'b0;
  logic model_ctrl;

  hp_analog_model model (
    .power_up (power_up),
    .comp_en  (comp_en && oscillator_on),
    .ctrl     (model_ctrl)
  );

  hp_cosim dut (
    .din  ({clk, rst_sw_n, enable, model_ctrl | stuck_high}),
    .dout (dout)
  );

  always #(TCLK / 2)
    if (clock_running)
      clk = ~clk;

  // UNKNOWN OUTPUTS
  // Outputs are sampled mid-cycle and 1 ns after every reset edge, never on a
  // change of dout, because an asynchronous reset clears the flops one by one
  // within its time step.
  bit    watching        = 1'b0;
  int    samples         = 0;
  int    unknown_outputs = 0;
  string phase           = "before reset";

  function automatic void sample(input string when);
    samples++;
    if ($isunknown(dout)) begin
      unknown_outputs++;
      if (unknown_outputs <= 20)
        $display("unknown output %b at %0.3f ns, %s, %s", dout, $realtime, phase, when);
    end
  endfunction

  always @(negedge clk)
    if (watching)
      sample("mid-cycle");

  // SEQUENCE MONITORS
  int power_ups   = 0;
  int conversions = 0;

  always @(posedge power_up) power_ups++;

  always @(posedge done) conversions++;

  // HELPERS
  task automatic assert_reset;
    rst_sw_n = 1'b0;
    watching = 1'b1;
    #(1) sample("reset asserted");
  endtask

  task automatic release_reset(input realtime offset);
    @(posedge clk);
    #(offset);
    rst_sw_n = 1'b1;
    #(1) sample("reset released");
  endtask

  // The wait lets the model finish its last half period, so that the next
  // conversion starts it at vb again.
  task automatic power_down;
    @(posedge clk);
    #(3.1);
    enable = 1'b0;
    assert_reset();
    #(model.period_ns(model.temperature) + 100.0);
    oscillator_on = 1'b1;
    stuck_high    = 1'b0;
    cycles(5);
  endtask

  // Releases the logic with enable high and returns n cycles after power_up rises.
  task automatic power_up_for(input int n);
    enable = 1'b1;
    release_reset(7.3);
    @(posedge power_up);
    cycles(n);
  endtask

  task automatic convert(input real celsius, input realtime offset);
    model.temperature = celsius;
    enable = 1'b1;
    release_reset(offset);
    wait_done(7000);
    cycles(100);
  endtask

  // CASES
  real     temperatures[5]    = '{-40.0, 0.0, 27.0, 70.0, 85.0};
  realtime release_offsets[5] = '{1.0, 7.3, 15.0, 16.9, 30.0};
  int      event_cycles[3]    = '{16, 500, 1500};
  int      expected_power_ups   = 0;
  int      expected_conversions = 0;

  initial begin
    // First reset with the clock stopped
    #(5);
    phase = "first reset, clock stopped";
    assert_reset();
    #(100);
    sample("clock stopped");
    phase = "first reset, clock running";
    clock_running = 1'b1;
    cycles(20);

    // Conversions, reset released at several clock phases
    foreach (temperatures[i]) begin
      phase = $sformatf("conversion at %0.0f C, release %0.1f ns after a clock edge",
                        temperatures[i], release_offsets[i]);
      convert(temperatures[i], release_offsets[i]);
      expected_power_ups++;
      expected_conversions++;
      power_down();
    end

    // Enable low at release, raised later
    phase = "enable low at release";
    model.temperature = 27.0;
    enable = 1'b0;
    release_reset(7.3);
    cycles(100);
    enable = 1'b1;
    cycles(1000);
    power_down();

    // Enable low in WAKE, SETTLE and MEASURE
    foreach (event_cycles[i]) begin
      phase = $sformatf("enable low at cycle %0d", event_cycles[i]);
      power_up_for(event_cycles[i]);
      @(negedge clk) enable = 1'b0;
      cycles(6000);
      expected_power_ups++;
      power_down();
    end

    // Reset pulsed in WAKE, SETTLE and MEASURE, then a whole conversion
    foreach (event_cycles[i]) begin
      phase = $sformatf("reset at cycle %0d", event_cycles[i]);
      power_up_for(event_cycles[i]);
      #(3.1);
      assert_reset();
      #(1000.0);
      release_reset(7.3);
      wait_done(7000);
      cycles(100);
      expected_power_ups += 2;
      expected_conversions++;
      power_down();
    end

    // Dead oscillator, held off and stuck high
    for (int level = 0; level < 2; level++) begin
      phase         = level ? "ctrl stuck high" : "oscillator held off";
      oscillator_on = 1'b0;
      stuck_high    = level;
      convert(27.0, 7.3);
      expected_power_ups++;
      expected_conversions++;
      power_down();
    end

    // A zero count stands only when every planned power-up and conversion
    // took place.
    $display("samples = %0d", samples);
    $display("power_ups = %0d of %0d, conversions = %0d of %0d",
             power_ups, expected_power_ups, conversions, expected_conversions);
    if (unknown_outputs == 0
        && (power_ups != expected_power_ups || conversions != expected_conversions))
      $display("hp_reset_tb: the sequence did not run as planned, so no count is given");
    else
      $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // A hung case ends the run without a count.
  initial begin
    #(50.0e6);
    $display("hp_reset_tb: time limit reached");
    $finish(0);
  end

endmodule
