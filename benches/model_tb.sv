`timescale 1ns/1ps

module model_tb;

  localparam real PERIOD = 62.5;
  localparam real CONVERSION = 16 * PERIOD;
  localparam real COMMON_MODE = 0.75;
  localparam real UPDATE = 5.0;
  localparam int  READY_LIMIT = 200;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp;
  logic [12:0] hi, lo;
  logic        sample_in, sample_top, pump;
  logic [9:0]  data;
  logic        valid, ready, cal_fault;
  real         vref = 1.5;
  real         vdd = 1.8;
  real         vip = COMMON_MODE;
  real         vin = COMMON_MODE;

  always #(PERIOD / 2.0) clk = ~clk;

  sar_logic dut (
    .clk(clk), .rst_n(rst_n), .comp(comp), .hi(hi), .lo(lo),
    .sample_in(sample_in), .sample_top(sample_top), .pump(pump),
    .data(data), .valid(valid), .ready(ready), .cal_fault(cal_fault)
  );

  sar_model analog (
    .vdd(vdd), .vss(0.0), .vref(vref), .ibias(10e-6), .vip(vip), .vin(vin),
    .clk(clk), .sample_in(sample_in), .sample_top(sample_top), .pump(pump), .hi(hi), .lo(lo), .comp(comp)
  );

  task automatic apply(input real differential);
    vip = COMMON_MODE + differential / 2.0;
    vin = COMMON_MODE - differential / 2.0;
  endtask

  task automatic apply_at(input real differential, input real common_mode);
    vip = common_mode + differential / 2.0;
    vin = common_mode - differential / 2.0;
  endtask

  // conversions are counted at the valid strobe, which follows the sampling instant by 14.5 clocks
  task automatic next_code(output int code);
    do @(posedge clk); while (valid !== 1'b1);
    #1;
    code = $isunknown(data) ? -1 : int'(data);
  endtask

  // half a conversion after a valid strobe, which is where each next input is applied, so that
  // the conversion in flight has sampled the one before
  task automatic settle_to_conversion_start;
    do @(posedge clk); while (valid !== 1'b1);
    repeat (8) @(posedge clk);
  endtask

  task automatic ramp_record(input string path, input int conversions, input real overdrive);
    int handle, code;
    real low, step;
    handle = $fopen(path, "w");
    $fdisplay(handle, "signet record ramp %0d", conversions);
    low = -vref * (1.0 + overdrive);
    step = 2.0 * vref * (1.0 + overdrive) / (conversions - 1);
    apply(low);
    settle_to_conversion_start();
    fork
      for (int j = 1; j < conversions; j++) begin
        apply(low + step * j);
        repeat (16) @(posedge clk);
      end
      for (int j = 0; j < conversions; j++) begin
        next_code(code);
        $fdisplay(handle, "%0d", code);
      end
    join
    $fdisplay(handle, "signet end %0d", conversions);
    $fclose(handle);
    $display("ramp_low_v = %.6f", low);
    $display("ramp_step_v = %.9e", step);
  endtask

  // the tone is updated every 5 ns, so every sampling instant sees the same lag behind it
  task automatic tone_record(input string path, input int samples, input int cycles, input real amplitude);
    int handle, code;
    real start, frequency;
    bit running;
    handle = $fopen(path, "w");
    $fdisplay(handle, "signet record tone %0d cycles=%0d", samples, cycles);
    frequency = cycles / (samples * CONVERSION);
    running = 1'b1;
    start = $realtime;
    fork
      while (running) begin
        apply(amplitude * $sin(6.283185307179586 * frequency * ($realtime - start)));
        #(UPDATE);
      end
      begin
        repeat (4) next_code(code);
        for (int j = 0; j < samples; j++) begin
          next_code(code);
          $fdisplay(handle, "%0d", code);
        end
        running = 1'b0;
      end
    join
    $fdisplay(handle, "signet end %0d", samples);
    $fclose(handle);
  endtask

  // the adc bench's DC points, each held for one conversion
  task automatic point_record(input string path);
    real fractions [10] = '{-0.95, -0.5, -0.25, -2.0 / 1024, 2.0 / 1024, 0.25, 0.5, 0.95, 0.5, -0.5};
    real modes [10] = '{0.75, 0.75, 0.75, 0.75, 0.75, 0.75, 0.75, 0.75, 0.65, 0.85};
    int handle, code;
    handle = $fopen(path, "w");
    $fdisplay(handle, "signet record points 10");
    apply_at(fractions[0] * vref, modes[0]);
    settle_to_conversion_start();
    fork
      for (int j = 1; j < 10; j++) begin
        apply_at(fractions[j] * vref, modes[j]);
        repeat (16) @(posedge clk);
      end
      for (int j = 0; j < 10; j++) begin
        next_code(code);
        $fdisplay(handle, "%0d", code);
      end
    join
    $fdisplay(handle, "signet end 10");
    $fclose(handle);
  endtask

  initial begin
    string prefix;
    int hits, samples, cycles, clocks;
    real overdrive, level_dbfs;

    if (!$value$plusargs("records=%s", prefix)) prefix = "model";
    if (!$value$plusargs("vref=%f", vref)) vref = 1.5;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.8;
    if (!$value$plusargs("ramp_conversions=%d", hits)) hits = 0;
    if (!$value$plusargs("ramp_overdrive=%f", overdrive)) overdrive = 0.01;
    if (!$value$plusargs("tone_samples=%d", samples)) samples = 0;
    if (!$value$plusargs("tone_cycles=%d", cycles)) cycles = 0;
    if (!$value$plusargs("tone_dbfs=%f", level_dbfs)) level_dbfs = -1.0;

    // reset, then calibration
    repeat (4) @(posedge clk);
    #10 rst_n = 1'b1;
    clocks = 0;
    while (ready !== 1'b1 && clocks < READY_LIMIT) begin
      @(posedge clk);
      #1;
      clocks++;
    end
    if (ready !== 1'b1)
      $fatal(1, "model bench: no ready within %0d clocks", READY_LIMIT);
    $display("cal_clocks = %0d", clocks);
    $display("cal_fault = %0d", cal_fault);
    $display("word_b7 = %0d", $signed(dut.delta7));
    $display("word_b8 = %0d", $signed(dut.delta8));
    $display("word_b9 = %0d", $signed(dut.delta9));
    $display("word_b10 = %0d", $signed(dut.delta10));

    if ($test$plusargs("points"))
      point_record({prefix, "_points.txt"});
    if (hits > 0)
      ramp_record({prefix, "_ramp.txt"}, hits, overdrive);
    if (samples > 0)
      tone_record({prefix, "_tone.txt"}, samples, cycles, vref * (10.0 ** (level_dbfs / 20.0)));
    $display("comparator_decisions = %0d", analog.decisions);
    $display("driver_overlaps = %0d", analog.contention);
    $finish(0);
  end

endmodule
