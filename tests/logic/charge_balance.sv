`timescale 1ns/1ps

module charge_balance (
  input  logic        clk,
  input  logic [12:0] hi, lo,
  input  logic        sample_in, sample_top,
  output logic        comp
);

  localparam int DUMMY = 13;

  real vref = 1.5;
  real parasitic = 233.0;  // top plate to ground, a = 2048 / (2176 + 233) = 0.85
  real vip = 0.75;
  real vin = 0.75;
  real offset_codes = 0.0;
  real tau = 0.0;

  // index 0 to 10 for b0 to b10, 11 and 12 for the pair, 13 for the dummy, in units
  real cap_p [0:13];
  real cap_n [0:13];
  real bottom_p [0:13];
  real bottom_n [0:13];
  real held_p [0:13];
  real held_n [0:13];

  real target = 0.0;
  real start = 0.0;
  real step_time = -1.0;
  int  contention = 0;

  initial begin
    comp = 1'b0;
    nominal();
    for (int i = 0; i <= DUMMY; i++) begin
      bottom_p[i] = 0.0;
      bottom_n[i] = 0.0;
      held_p[i] = 0.0;
      held_n[i] = 0.0;
    end
  end

  function automatic real weight_of(input int i);
    if (i == DUMMY)
      return 1.0;
    else if (i >= 11)
      return 64.0;
    else
      return 2.0 ** i;
  endfunction

  task automatic nominal;
    for (int i = 0; i <= DUMMY; i++) begin
      cap_p[i] = weight_of(i);
      cap_n[i] = weight_of(i);
    end
    offset_codes = 0.0;
    tau = 0.0;
  endtask

  // absolute error of b7 to b10 in units, equal on both sides
  task automatic set_errors(input real e7, input real e8, input real e9, input real e10);
    nominal();
    cap_p[7] = 128.0 + e7;
    cap_p[8] = 256.0 + e8;
    cap_p[9] = 512.0 + e9;
    cap_p[10] = 1024.0 + e10;
    for (int i = 7; i <= 10; i++)
      cap_n[i] = cap_p[i];
  endtask

  task automatic set_input(input real differential);
    vip = 0.75 + differential / 2.0;
    vin = 0.75 - differential / 2.0;
    refresh();
  endtask

  function automatic real total_p;
    real total;
    total = parasitic;
    for (int i = 0; i <= DUMMY; i++)
      total += cap_p[i];
    return total;
  endfunction

  function automatic real total_n;
    real total;
    total = parasitic;
    for (int i = 0; i <= DUMMY; i++)
      total += cap_n[i];
    return total;
  endfunction

  // comparator input for one raw code, to express the offset in raw codes
  function automatic real code_step;
    return 2.0 * vref / total_p();
  endfunction

  function automatic real settled(input real at);
    if (tau <= 0.0 || step_time < 0.0)
      return target;
    return target + (start - target) * $exp(-(at - step_time) / tau);
  endfunction

  task automatic refresh;
    real charge_p, charge_n, now_value;

    // bottom plates, the N drivers wired the other way round
    for (int i = 0; i < DUMMY; i++) begin
      if (hi[i] === 1'b1 && lo[i] === 1'b1)
        contention++;
      if (hi[i] === 1'b1) begin
        bottom_p[i] = vref;
        bottom_n[i] = 0.0;
      end else if (lo[i] === 1'b1) begin
        bottom_p[i] = 0.0;
        bottom_n[i] = vref;
      end else if (i <= 10 && sample_in === 1'b1) begin
        bottom_p[i] = vip;
        bottom_n[i] = vin;
      end
    end
    bottom_p[DUMMY] = sample_in === 1'b1 ? vip : 0.0;
    bottom_n[DUMMY] = sample_in === 1'b1 ? vin : 0.0;

    // top plates held at VCM until the top switches open
    if (sample_top !== 1'b0)
      for (int i = 0; i <= DUMMY; i++) begin
        held_p[i] = bottom_p[i];
        held_n[i] = bottom_n[i];
      end

    charge_p = 0.0;
    charge_n = 0.0;
    if (sample_top === 1'b0)
      for (int i = 0; i <= DUMMY; i++) begin
        charge_p += cap_p[i] * (bottom_p[i] - held_p[i]);
        charge_n += cap_n[i] * (bottom_n[i] - held_n[i]);
      end

    // several changes in one time step count as one DAC step
    now_value = settled($realtime);
    if ($realtime != step_time) begin
      start = now_value;
      step_time = $realtime;
    end
    target = charge_p / total_p() - charge_n / total_n();
  endtask

  always @(hi, lo, sample_in, sample_top)
    refresh();

  always @(negedge clk)
    comp <= #1 settled($realtime) > offset_codes * code_step();

endmodule
