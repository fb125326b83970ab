// d_cosim wrapper of hp_logic with one input and one output vector.
module hp_cosim (
  input  logic [3:0]  din,    // {clk, rst_sw_n, enable, ctrl}
  output logic [18:0] dout    // {done, store, overflow, code, comp_en, set_tri, startup, power_up}
);

  hp_logic u_logic (
    .clk      (din[3]),
    .rst_sw_n (din[2]),
    .enable   (din[1]),
    .ctrl     (din[0]),
    .power_up (dout[0]),
    .startup  (dout[1]),
    .set_tri  (dout[2]),
    .comp_en  (dout[3]),
    .code     (dout[15:4]),
    .overflow (dout[16]),
    .store    (dout[17]),
    .done     (dout[18])
  );

endmodule
