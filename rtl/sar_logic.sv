module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp,
    output logic       sample,
    output logic       top_rst,
    output logic       comp_clk,
    output logic       pd_a,
    output logic [7:0] dac,
    output logic [7:0] code,
    output logic       ready,
    output logic       new_code
);

  localparam int WakeCycles = 40;

  // pd and reset clear every flop without a clock, because the clock is
  // stopped when pd rises. Every flop clears to 0, and that state is power-down.
  logic clear_n;
  assign clear_n = rst_n & ~pd;

  // release synchroniser
  logic [1:0] release_sync;
  logic       awake;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) release_sync <= '0;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign awake = release_sync[1];

  // wake count, then cycles 0 to 15
  logic       running, running_next;
  logic [5:0] count, count_next;

  always_comb begin
    running_next = running;
    count_next   = count + 6'd1;
    if (!awake) begin
      running_next = 1'b0;
      count_next   = '0;
    end else if (!running) begin
      if (count == 6'(WakeCycles - 1)) begin
        running_next = 1'b1;
        count_next   = '0;
      end
    end else if (count == 6'd15) begin
      count_next = '0;
    end
  end

  // rising-edge outputs
  logic top_rst_n, sample_rise;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      running     <= 1'b0;
      count       <= '0;
      top_rst_n   <= 1'b0;
      sample_rise <= 1'b0;
      code        <= '0;
      ready       <= 1'b0;
      new_code    <= 1'b0;
    end else begin
      running     <= running_next;
      count       <= count_next;
      top_rst_n   <= running_next && count_next >= 6'd6;
      sample_rise <= release_sync[0] && !(running_next && count_next >= 6'd7);
      new_code    <= running && count == 6'd14;
      if (running && count == 6'd14) begin
        code  <= dac;
        ready <= 1'b1;
      end
    end
  end

  // bit under test in cycles 7 to 14, MSB first
  logic [7:0] under_test;
  assign under_test = 8'h80 >> (count[3:0] - 4'd7);

  // falling-edge outputs: trials and decisions
  // comp high means the trial lies above the input, so the bit is cleared.
  // The MSB trial is set on the falling edge in cycle 5, a full cycle before
  // sample falls and half a cycle before top_rst falls. sample still holds the
  // plates at vs, so no driver can pass through vssa on its way to vref, and
  // the edge on the drivers' dac inputs has settled by the sampling instant.
  // The plates return to vssa only in cycle 0, once top_rst holds vx and vl,
  // because a floating vx would follow them about 1 V below vcm.
  logic sample_fall, compare_enable;

  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      sample_fall    <= 1'b0;
      compare_enable <= 1'b0;
      dac            <= '0;
    end else begin
      sample_fall    <= running && count == 6'd6;
      compare_enable <= running && count >= 6'd6 && count <= 6'd13;
      if (running) begin
        if (count == 6'd5) dac <= 8'h80;
        else if (count >= 6'd7 && count <= 6'd14)
          dac <= (comp ? dac & ~under_test : dac) | (under_test >> 1);
        else if (count == 6'd0) dac <= '0;
      end
    end
  end

  // each output below comes from flops of which only one changes at an edge,
  // and compare_enable changes only while clk is low, so none glitches
  assign pd_a     = ~awake;
  assign top_rst  = ~top_rst_n;
  assign sample   = sample_rise & ~sample_fall;
  assign comp_clk = clk & compare_enable;

endmodule
