// Edge counter, saturating sample counter and watchdog of one conversion.
module hp_counters #(
  parameter int NP       = 8,
  parameter int WATCHDOG = 5120
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        measure,   // high from MEASURE entry
  input  logic        fall,      // one-cycle pulse per ctrl falling edge
  output logic        finished,  // level, set once the result is final
  output logic        overflow,
  output logic [11:0] code
);

  localparam int EDGE_BITS  = $clog2(NP + 1);
  localparam int WATCH_BITS = $clog2(WATCHDOG + 1);

  logic [EDGE_BITS-1:0]  edges;
  logic [WATCH_BITS-1:0] watch;
  logic [11:0]           count;
  logic                  started;
  logic                  saturated;

  // SAMPLE COUNTER
  // The count starts at the first falling edge and takes one increment per
  // cycle up to and including the cycle of the NP-th edge after it, so it
  // spans exactly NP periods.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      edges     <= '0;
      count     <= '0;
      started   <= 1'b0;
      saturated <= 1'b0;
    end else if (measure && !finished) begin
      if (!started) begin
        if (fall) begin
          started <= 1'b1;
          count   <= '0;
        end
      end else begin
        if (count == 12'hfff)
          saturated <= 1'b1;
        else
          count <= count + 1'b1;

        if (fall)
          edges <= edges + 1'b1;
      end
    end
  end

  // WATCHDOG
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      watch <= '0;
    else if (measure && !finished && watch != WATCH_BITS'(WATCHDOG))
      watch <= watch + 1'b1;
  end

  // RESULT
  // The code stays at zero until the result is final, so that 12 outputs do
  // not toggle at the sample clock rate beside the comparator while it counts.
  always_comb begin
    finished = (edges == EDGE_BITS'(NP)) || saturated || (watch == WATCH_BITS'(WATCHDOG));
    overflow = saturated || (watch == WATCH_BITS'(WATCHDOG) && edges != EDGE_BITS'(NP));
    code     = !finished ? '0 : overflow ? 12'hfff : count;
  end

endmodule
