`timescale 1ns / 1ps

module sar_logic_reset_tb;

  localparam real Period = 62.5;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic       sample, top_rst, comp_clk, pd_a, ready, new_code;
  logic [7:0] dac, code;

  sar_logic dut (.*);

  bit clock_enable = 1'b0;

  always begin
    #(Period / 2);
    if (clock_enable) clk = ~clk;
  end

  // comparator stand-in, a known level that alternates at each decision
  always @(posedge comp_clk) #2 comp = ~comp;

  task automatic show(string phase);
    $display("outputs %s", phase);
    $display("output sample %b", sample);
    $display("output top_rst %b", top_rst);
    $display("output comp_clk %b", comp_clk);
    $display("output pd_a %b", pd_a);
    $display("output dac %b", dac);
    $display("output code %b", code);
    $display("output ready %b", ready);
    $display("output new_code %b", new_code);
  endtask

  initial begin
    // every flop starts unknown, and reset alone must clear it
    #5;
    rst_n = 1'b0;
    #5;
    show("reset, no clock edge");

    clock_enable = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    show("reset, clock running");

    @(negedge clk);
    #10;
    rst_n = 1'b1;
    repeat (80) begin
      @(posedge clk);
      #1;
      show("after release, rising edge");
      @(negedge clk);
      #1;
      show("after release, falling edge");
    end

    $display("reset test done");
    $finish;
  end

endmodule
