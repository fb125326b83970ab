  // CLOCK AND OUTPUTS OF hp_cosim
  localparam realtime TCLK = 31.25;
  localparam int      NP   = 8;

  logic [18:0] dout;

  wire        done     = dout[18];
  wire        store    = dout[17];
  wire        overflow = dout[16];
  wire [11:0] code     = dout[15:4];
  wire        comp_en  = dout[3];
  wire        set_tri  = dout[2];
  wire        startup  = dout[1];
  wire        power_up = dout[0];

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  // Waits for done, or gives up after limit cycles.
  task automatic wait_done(input int limit);
    fork
      @(posedge done);
      cycles(limit);
    join_any
    disable fork;
  endtask
