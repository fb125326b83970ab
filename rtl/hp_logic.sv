// Conversion logic of habitat-probe on the switched supply.
module hp_logic #(
  parameter int NP = 8
) (
  input  logic        clk,        // 32 MHz sample clock
  input  logic        rst_sw_n,   // from aon_ctrl, asynchronous
  input  logic        enable,
  input  logic        ctrl,       // oscillator output
  output logic        power_up,
  output logic        startup,
  output logic        set_tri,
  output logic        comp_en,
  output logic        store,
  output logic        done,
  output logic        overflow,
  output logic [11:0] code
);

  logic [1:0] reset_sync;
  logic [1:0] enable_sync;
  logic [3:0] ctrl_sync;          // two synchroniser stages and two more samples
  logic       ctrl_level;         // ctrl after the runt filter
  logic       ctrl_level_q;
  logic       rst_n;
  logic       fall;
  logic       measure;
  logic       finished;

  // RESET SYNCHRONISER
  // Asserted at once, released on the second clock edge, by which time the
  // enable synchroniser holds a valid level.
  always_ff @(posedge clk or negedge rst_sw_n) begin
    if (!rst_sw_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // INPUT SYNCHRONISERS
  always_ff @(posedge clk or negedge rst_sw_n) begin
    if (!rst_sw_n) begin
      enable_sync <= '0;
      ctrl_sync   <= '0;
    end else begin
      enable_sync <= {enable_sync[0], enable};
      ctrl_sync   <= {ctrl_sync[2:0], ctrl};
    end
  end

  // RUNT FILTER
  // ctrl takes a new level only after three equal samples, so a pulse shorter
  // than two sample cycles at a comparator crossing can never count as an
  // edge. Every edge is delayed alike, so the count is unchanged.
  always_ff @(posedge clk or negedge rst_sw_n) begin
    if (!rst_sw_n) begin
      ctrl_level   <= 1'b0;
      ctrl_level_q <= 1'b0;
    end else begin
      if (ctrl_sync[3:1] == 3'b111)
        ctrl_level <= 1'b1;
      else if (ctrl_sync[3:1] == 3'b000)
        ctrl_level <= 1'b0;
      ctrl_level_q <= ctrl_level;
    end
  end

  assign fall = ctrl_level_q && !ctrl_level;

  // SEQUENCER
  hp_fsm u_fsm (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (enable_sync[1]),
    .finished (finished),
    .measure  (measure),
    .power_up (power_up),
    .startup  (startup),
    .set_tri  (set_tri),
    .comp_en  (comp_en),
    .store    (store),
    .done     (done)
  );

  // COUNTERS
  hp_counters #(.NP(NP)) u_counters (
    .clk      (clk),
    .rst_n    (rst_n),
    .measure  (measure),
    .fall     (fall),
    .finished (finished),
    .overflow (overflow),
    .code     (code)
  );

endmodule
