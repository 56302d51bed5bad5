`timescale 1ns/1ps

module activity_tb;

  localparam real PERIOD = 62.5;
  localparam real VREF = 1.5;
  localparam int  CONVERSIONS = 64;
  localparam int  CYCLES = 13;
  localparam int  CLOCK_LIMIT = 200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp;
  logic [12:0] hi, lo;
  logic        sample_in, sample_top, pump;
  logic [9:0]  data;
  logic        valid, ready, cal_fault;

  always #(PERIOD / 2.0) clk = ~clk;

  sar_logic dut (
    .clk(clk), .rst_n(rst_n), .comp(comp), .hi(hi), .lo(lo),
    .sample_in(sample_in), .sample_top(sample_top), .pump(pump),
    .data(data), .valid(valid), .ready(ready), .cal_fault(cal_fault)
  );

  real vip = 0.75;
  real vin = 0.75;

  sar_model analog (
    .vdd(1.8), .vss(0.0), .vref(VREF), .ibias(10e-6), .vip(vip), .vin(vin),
    .clk(clk), .sample_in(sample_in), .sample_top(sample_top), .pump(pump), .hi(hi), .lo(lo), .comp(comp)
  );

  task automatic set_input(input real differential);
    vip = 0.75 + differential / 2.0;
    vin = 0.75 - differential / 2.0;
  endtask

  int codes = 0;
  int unknown = 0;
  int lowest = 1023;
  int highest = 0;

  always @(posedge clk)
    if (ready && valid) begin
      codes++;
      if ($isunknown(data))
        unknown++;
      else begin
        lowest = data < lowest ? data : lowest;
        highest = data > highest ? data : highest;
      end
    end

  // sine at 0.99 of full scale, 13 cycles in the 64 conversions (203.125 kHz at 1 MS/s)
  initial begin
    int clocks;
    real phase;

    set_input(0.0);
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;

    // a netlist with unit-delay flops raises ready just after the edge
    clocks = 0;
    while (ready !== 1'b1 && clocks < CLOCK_LIMIT) begin
      @(posedge clk);
      #2;
      clocks++;
    end
    if (ready !== 1'b1)
      $fatal(1, "ready not reached within %0d clocks", CLOCK_LIMIT);
    if (cal_fault !== 1'b0)
      $fatal(1, "cal_fault = %b after calibration", cal_fault);

    // the window opens on clock 0 of the second conversion and spans whole conversions
    repeat (16) @(posedge clk);
    $dumpfile(`VCD_FILE);
    $dumpvars(0, dut);
    for (int n = 0; n < CONVERSIONS; n++) begin
      phase = 2.0 * 3.14159265358979 * CYCLES * n / CONVERSIONS;
      set_input(0.99 * VREF * $sin(phase));
      repeat (16) @(posedge clk);
    end
    $dumpflush;

    $display("calibration_clocks = %0d", clocks);
    $display("conversions = %0d", CONVERSIONS);
    $display("codes = %0d", codes);
    $display("unknown_codes = %0d", unknown);
    $display("code_range = %0d %0d", lowest, highest);
    $finish;
  end

endmodule
