`timescale 1ns/1ps

// sequencer edges for tests/test_bench_edges.py, with a comparator that always keeps the bit
module bench_edges_tb;

  localparam real PERIOD = 62.5;
  localparam int  RESET_CLOCKS = 20;
  localparam int  CONVERSIONS = 8;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp = 1'b0;
  logic [12:0] hi, lo;
  logic        sample_in, sample_top, pump;
  logic [9:0]  data;
  logic        valid, ready, cal_fault;

  sar_logic dut (.*);

  // rising edges at 0, 62.5 ... ns
  initial forever begin
    clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
    #(PERIOD / 2.0);
  end

  initial begin
    #(RESET_CLOCKS * PERIOD + 1.0) rst_n = 1'b1;
    @(posedge ready);
    $display("clock0 %0.3f", $realtime);
    repeat (CONVERSIONS * 16) @(posedge clk);
    $finish(0);
  end

  always @(sample_in, sample_top, pump, hi, lo)
    $display("state %0.3f %b %b %b %b %b", $realtime, sample_in, sample_top, pump, hi, lo);

endmodule
