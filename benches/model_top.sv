// Conversions of hp_logic on the real-number model at the temperatures of a list.
`timescale 1ns / 1ps

module model_top;

  localparam realtime TCLK = 31.25;

  logic        clk = 1'b0;
  logic        rst_sw_n = 1'b0;
  logic        enable = 1'b0;
  logic        ctrl;
  logic        power_up, startup, set_tri, comp_en, store, done, overflow;
  logic [11:0] code;

  hp_analog_model analog (
    .power_up (power_up),
    .comp_en  (comp_en),
    .ctrl     (ctrl)
  );

  hp_logic logic_core (
    .clk      (clk),
    .rst_sw_n (rst_sw_n),
    .enable   (enable),
    .ctrl     (ctrl),
    .power_up (power_up),
    .startup  (startup),
    .set_tri  (set_tri),
    .comp_en  (comp_en),
    .store    (store),
    .done     (done),
    .overflow (overflow),
    .code     (code)
  );

  // The sample clock starts a fifth of a cycle late, so that no ctrl edge of
  // the model lands on a clock edge at the list's first temperature.
  initial begin
    #(TCLK / 5);
    forever #(TCLK / 2) clk = ~clk;
  end

  // CONVERSIONS
  // One line a temperature: conversion T code overflow period_ns. A conversion
  // that never reaches done is printed with code -1, which the bench fails.
  initial begin
    string path;
    int    file, waited;
    real   celsius;

    if (!$value$plusargs("temperatures=%s", path))
      $fatal(1, "model_top: no +temperatures=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_top: cannot open '%s'", path);

    while ($fscanf(file, "%f", celsius) == 1) begin
      analog.temperature = celsius;
      #(100);
      enable = 1'b1;
      #(7.3);
      rst_sw_n = 1'b1;

      waited = 0;
      while (!done && waited < 8000) begin
        @(posedge clk);
        waited++;
      end
      if (done)
        $display("conversion %0.3f %0d %0d %0.6f", celsius, code, overflow,
                 analog.period_ns(celsius));
      else
        $display("conversion %0.3f -1 -1 %0.6f", celsius, analog.period_ns(celsius));

      rst_sw_n = 1'b0;
      enable   = 1'b0;
      #(2 * analog.period_ns(celsius) + 100.0);
    end
    $fclose(file);
    $display("conversions end");
    $finish;
  end

endmodule
