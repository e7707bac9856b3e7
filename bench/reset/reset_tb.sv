// Reset test: every output of qt_logic must be 0 or 1 while rst_n is held and after it rises

`timescale 1ns / 1ps

module reset_tb;

  localparam int HeldClocks    = 4;
  localparam int ReleaseClocks = 400;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        edge_in = 1'b0;
  logic        cal_req = 1'b0;
  logic        trim_load = 1'b0;
  logic [9:0]  trim_n = 10'd128;
  logic [12:0] trim_zero = 13'd0;

  logic [7:0]  code;
  logic        frame;
  logic        cal_busy;
  logic        cal_fail;
  logic        sel_s;
  logic        sel_r;
  logic        preset;
  logic        osc_en;
  logic [9:0]  cal_n;
  logic [12:0] cal_zero;

  qt_logic dut (.*);

  logic [37:0] outputs;
  logic [37:0] unknown = '0;

  assign outputs = {code, frame, cal_busy, cal_fail, sel_s, sel_r, preset, osc_en, cal_n, cal_zero};

  always #31.25 clk = ~clk;

  // A ring near 2.5 MHz, as the edge detector would show it: one-clock pulses about three clocks apart
  int phase = 0;
  always @(posedge clk) begin
    phase   <= (phase + 5) % 16;
    edge_in <= (phase + 5) >= 16;
  end

  // each output bit that is ever X or Z, sampled just before each rising clock edge
  task automatic check(input int clocks);
    repeat (clocks) begin
      @(negedge clk);
      #20;
      for (int k = 0; k < 38; k++)
        if ($isunknown(outputs[k])) unknown[k] = 1'b1;
    end
  endtask

  task automatic cycle(input logic load);
    trim_load = load;
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    for (int k = 0; k < 38; k++)
      if ($isunknown(outputs[k])) unknown[k] = 1'b1;
    check(HeldClocks);
    @(negedge clk);
    rst_n = 1'b1;
    check(ReleaseClocks);
  endtask

  initial begin
    // rst_n starts high, so that its fall is an edge for the asynchronous reset
    #5;
    cycle(1'b0);
    cycle(1'b1);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test finished");
    $finish;
  end

endmodule
