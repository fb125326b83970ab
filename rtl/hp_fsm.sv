// Sequencer of one conversion, from wake-up to done.
module hp_fsm #(
  parameter int WAKE_CYCLES    = 32,
  parameter int COMP_EN_CYCLE  = 320,
  parameter int SET_TRI_CYCLE  = 322,
  parameter int MEASURE_CYCLE  = 800
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,     // synchronised
  input  logic finished,
  output logic measure,
  output logic power_up,
  output logic startup,
  output logic set_tri,
  output logic comp_en,
  output logic store,
  output logic done
);

  typedef enum logic [2:0] {
    RESET, WAKE, SETTLE, MEASURE, STORE, DONE, ABORT
  } state_t;

  state_t      state, state_next;
  logic [9:0]  timer, timer_next;   // cycles since WAKE began

  // NEXT STATE
  always_comb begin
    state_next = state;
    timer_next = timer;

    if (state == WAKE || state == SETTLE)
      timer_next = timer + 1'b1;

    case (state)
      RESET:   begin
        state_next = WAKE;
        timer_next = '0;
      end
      WAKE:    if (timer_next == 10'(WAKE_CYCLES))   state_next = SETTLE;
      SETTLE:  if (timer_next == 10'(MEASURE_CYCLE)) state_next = MEASURE;
      MEASURE: if (finished)                         state_next = STORE;
      STORE:   state_next = DONE;
      DONE:    state_next = DONE;
      ABORT:   state_next = ABORT;
      default: state_next = ABORT;
    endcase

    if (!enable)
      state_next = ABORT;
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= RESET;
      timer <= '0;
    end else begin
      state <= state_next;
      timer <= timer_next;
    end
  end

  // OUTPUTS
  // Outputs are decoded from the next state and registered, so that nothing
  // reaching the analog or the code register can glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      measure  <= 1'b0;
      power_up <= 1'b0;
      startup  <= 1'b0;
      set_tri  <= 1'b0;
      comp_en  <= 1'b0;
      store    <= 1'b0;
      done     <= 1'b0;
    end else begin
      measure  <= state_next == MEASURE;
      power_up <= state_next == WAKE || state_next == SETTLE || state_next == MEASURE;
      startup  <= state_next == WAKE;
      set_tri  <= state_next == WAKE
                  || (state_next == SETTLE && timer_next < 10'(SET_TRI_CYCLE));
      comp_en  <= (state_next == SETTLE && timer_next >= 10'(COMP_EN_CYCLE))
                  || state_next == MEASURE;
      store    <= state_next == STORE;
      done     <= state_next == DONE;
    end
  end

endmodule
