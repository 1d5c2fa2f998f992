`timescale 1ns / 1ps

module sar_logic_activity_tb;

  localparam real Period = 62.5;
  localparam real Vref = 1.0;
  localparam int Conversions = 64;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic       sample, top_rst, comp_clk, pd_a, ready, new_code;
  logic [7:0] dac, code;

  sar_logic dut (.*);

  always #(Period / 2) clk = ~clk;

  // behavioural array and comparator
  real vin = 0.0;
  real held = 0.0;

  always @(negedge top_rst) held = vin;

  always @(posedge comp_clk) begin
    #2;
    comp = Vref * real'(dac) / 256.0 > held;
  end

  // one sine period over the window, so every bit moves as in a sensor's signal
  always @(posedge new_code) vin = 0.5 * Vref * (1.0 + 0.95 * $sin(2.0 * 3.14159265 * $realtime / (Conversions * 16 * Period)));

  string vcd_file;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd_file)) vcd_file = "activity.vcd";
    #200;
    rst_n = 1'b1;
    @(posedge ready);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);
    repeat (Conversions) @(posedge new_code);
    $finish;
  end

endmodule
