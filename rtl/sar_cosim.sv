module sar_cosim (
    input  logic [3:0]  pins_in,
    output logic [21:0] pins_out
);

  // vlnggen reorders ports, so d_cosim gets one vector each way. Its node
  // lists take the most significant bit first.
  //   pins_in  = {comp, pd, rst_n, clk}
  //   pins_out = {sample, top_rst, comp_clk, pd_a, dac[7:0], code[7:0], ready,
  //              new_code}
  logic       sample, top_rst, comp_clk, pd_a, ready, new_code;
  logic [7:0] dac, code;

  sar_logic core (
      .clk     (pins_in[0]),
      .rst_n   (pins_in[1]),
      .pd      (pins_in[2]),
      .comp    (pins_in[3]),
      .sample  (sample),
      .top_rst (top_rst),
      .comp_clk(comp_clk),
      .pd_a    (pd_a),
      .dac     (dac),
      .code    (code),
      .ready   (ready),
      .new_code(new_code)
  );

  assign pins_out = {sample, top_rst, comp_clk, pd_a, dac, code, ready, new_code};

endmodule
