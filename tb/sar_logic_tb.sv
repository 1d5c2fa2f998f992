`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real Period = 62.5;
  localparam real Vref = 1.0;
  localparam real LatchDelay = 2.0;
  localparam int SyncEdges = 2;
  localparam int WakeEdges = 40;
  localparam int ReadyEdges = SyncEdges + WakeEdges + 15;
  localparam int SweepPoints = 1024;
  localparam int EdgeLimit = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       comp = 1'b0;
  logic       sample, top_rst, comp_clk, pd_a, ready, new_code;
  logic [7:0] dac, code;

  sar_logic dut (.*);

  // clock that can stop in either phase
  bit clock_enable = 1'b1;

  always begin
    #(Period / 2);
    if (clock_enable) clk = ~clk;
  end

  // behavioural array and comparator
  real vin = 0.0;
  real held = 0.0;

  always @(posedge comp_clk) begin
    #(LatchDelay);
    comp = Vref * real'(dac) / 256.0 > held;
  end

  // check tally
  int checks = 0;
  int failures = 0;

  function automatic void check(string name, bit ok, string detail = "");
    checks++;
    if (ok) $display("check %s: pass", name);
    else begin
      failures++;
      $display("check %s: FAIL %s", name, detail);
    end
  endfunction

  function automatic int ideal_code(real level);
    int value;
    value = int'($floor(256.0 * level / Vref));
    if (value < 0) return 0;
    if (value > 255) return 255;
    return value;
  endfunction

  // the sampling instant holds vin and queues its expected code
  int  expected[$];
  int  samplings = 0;
  bit  [255:0] codes_seen = '0;

  always @(negedge top_rst) begin
    held = vin;
    expected.push_back(ideal_code(held));
    samplings++;
  end

  // strobe and code monitor, read 1 ns after every rising edge
  bit         cleared = 1'b1;
  bit         strobe_before = 1'b0;
  logic [7:0] code_before = '0;
  int         strobes = 0;

  always @(negedge rst_n or posedge pd) begin
    expected.delete();
    samplings = 0;
    cleared = 1'b1;
  end

  always @(posedge clk) begin
    #1;
    if (!rst_n || pd) begin
      check("no strobe while cleared", new_code === 1'b0, $sformatf("new_code %b", new_code));
    end else if (new_code) begin
      int wanted;
      strobes++;
      wanted = expected.size() > 0 ? expected.pop_front() : -1;
      check("strobe one cycle wide", !strobe_before);
      check("one sampling per code", samplings == 1, $sformatf("%0d samplings", samplings));
      check($sformatf("code %0d", wanted), int'(code) == wanted,
            $sformatf("read %0d for %.6f V", code, held));
      check("ready with strobe", ready === 1'b1);
      codes_seen[code] = 1'b1;
      samplings = 0;
    end else if (!cleared && code !== code_before) begin
      check("code held between strobes", 1'b0, $sformatf("%0d to %0d", code_before, code));
    end
    if (rst_n && !pd) cleared = 1'b0;
    strobe_before = new_code;
    code_before   = code;
  end

  // every output in its power-down state
  task automatic check_quiet(string name);
    check({name, ": pd_a high"}, pd_a === 1'b1);
    check({name, ": top_rst high"}, top_rst === 1'b1);
    check({name, ": sample low"}, sample === 1'b0);
    check({name, ": comp_clk low"}, comp_clk === 1'b0);
    check({name, ": ready low"}, ready === 1'b0);
    check({name, ": new_code low"}, new_code === 1'b0);
    check({name, ": dac zero"}, dac === 8'd0, $sformatf("dac %b", dac));
  endtask

  // rising edges from a release to ready, the release made in the low phase
  task automatic check_ready_after(string name);
    int edges;
    edges = 0;
    while (ready !== 1'b1 && edges < EdgeLimit) begin
      @(posedge clk);
      #1;
      edges++;
    end
    check({name, ": ready after release"}, edges == ReadyEdges,
          $sformatf("%0d edges against %0d", edges, ReadyEdges));
  endtask

  task automatic wait_strobes(int count);
    int edges;
    int start;
    edges = 0;
    start = strobes;
    while (strobes < start + count && edges < 20 * count + EdgeLimit) begin
      @(posedge clk);
      #2;
      edges++;
    end
    check("strobes arrive", strobes == start + count,
          $sformatf("%0d of %0d", strobes - start, count));
  endtask

  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
  endtask

  // release in the low phase, away from both edges
  task automatic to_low_phase();
    @(negedge clk);
    #10;
  endtask

  // a point a few cycles into the trials, while comp_clk is high
  task automatic to_mid_conversion();
    @(negedge top_rst);
    wait_edges(3);
    #5;
  endtask

  // pd raised 100 ns after the clock stops, held for 1 us, then released
  task automatic sleep_with_clock_stopped(string phase);
    clock_enable = 1'b0;
    #100;
    pd = 1'b1;
    #10;
    check_quiet({"power-down, clock stopped ", phase});
    #1000;
    check_quiet({"power-down, clock stopped ", phase, ", after 1 us"});
    clock_enable = 1'b1;
    wait_edges(4);
    to_low_phase();
    pd = 1'b0;
    check_ready_after({"power-down, clock stopped ", phase});
  endtask

  task automatic convert(real level);
    vin = level;
    wait_strobes(1);
  endtask

  initial begin
    #(Period * 3.2);
    check_quiet("reset");

    // release and sweep
    to_low_phase();
    rst_n = 1'b1;
    check_ready_after("reset");
    for (int i = 0; i < SweepPoints; i++) begin
      vin = (real'(i) + 0.5) * Vref / SweepPoints;
      @(negedge top_rst);
      #1;
    end
    vin = 0.0;
    @(negedge top_rst);
    #1;
    vin = Vref;
    @(negedge top_rst);
    wait_strobes(1);
    check("every code seen", &codes_seen, $sformatf("%0d codes", $countones(codes_seen)));

    // power-down with the clock running
    vin = 0.3;
    to_mid_conversion();
    pd = 1'b1;
    #10;
    check_quiet("power-down, clock running");
    wait_edges(5);
    #1;
    check_quiet("power-down, clock running, after 5 edges");
    to_low_phase();
    pd = 1'b0;
    check_ready_after("power-down, clock running");
    convert(0.7);
    convert(0.2);

    // power-down with the clock stopped high, while comp_clk is high
    to_mid_conversion();
    sleep_with_clock_stopped("high");
    convert(0.55);

    // power-down with the clock stopped low
    to_mid_conversion();
    @(negedge clk);
    sleep_with_clock_stopped("low");
    convert(0.9);

    // reset in mid-conversion
    vin = 0.45;
    to_mid_conversion();
    rst_n = 1'b0;
    #10;
    check_quiet("reset in mid-conversion");
    wait_edges(3);
    #1;
    check_quiet("reset in mid-conversion, after 3 edges");
    to_low_phase();
    rst_n = 1'b1;
    check_ready_after("reset in mid-conversion");
    convert(0.1);
    convert(0.8);

    $display("bench done: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
