`timescale 1ns/1ps

module sar_logic_tb;

  localparam real PERIOD = 62.5;
  localparam real VREF = 1.5;
  localparam int  WAIT_CLOCKS = 16;
  localparam int  CAL_CLOCKS = 2 + WAIT_CLOCKS + 96;
  localparam int  CLOCK_LIMIT = 200;
  localparam logic [41:0] RESET_VALUES = {13'h0000, 13'h1fff, 1'b0, 1'b1, 1'b0, 10'd0, 1'b0, 1'b0, 1'b0};

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp;
  logic [12:0] hi, lo;
  logic        sample_in, sample_top, pump;
  logic [9:0]  data;
  logic        valid, ready, cal_fault;

  always #(PERIOD / 2.0) clk = ~clk;

  sar_logic #(.WAIT_CLOCKS(WAIT_CLOCKS)) dut (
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

  // shortest and longest allowed waits, ideal arrays, input at zero
  logic        short_comp, short_in, short_top, short_pump, short_valid, short_ready, short_fault;
  logic [12:0] short_hi, short_lo;
  logic [9:0]  short_data;
  logic        long_comp, long_in, long_top, long_pump, long_valid, long_ready, long_fault;
  logic [12:0] long_hi, long_lo;
  logic [9:0]  long_data;

  sar_logic #(.WAIT_CLOCKS(0)) short_dut (
    .clk(clk), .rst_n(rst_n), .comp(short_comp), .hi(short_hi), .lo(short_lo),
    .sample_in(short_in), .sample_top(short_top), .pump(short_pump),
    .data(short_data), .valid(short_valid), .ready(short_ready), .cal_fault(short_fault)
  );

  sar_model short_analog (
    .vdd(1.8), .vss(0.0), .vref(VREF), .ibias(10e-6), .vip(0.75), .vin(0.75),
    .clk(clk), .sample_in(short_in), .sample_top(short_top), .pump(short_pump), .hi(short_hi), .lo(short_lo),
    .comp(short_comp)
  );

  sar_logic #(.WAIT_CLOCKS(22)) long_dut (
    .clk(clk), .rst_n(rst_n), .comp(long_comp), .hi(long_hi), .lo(long_lo),
    .sample_in(long_in), .sample_top(long_top), .pump(long_pump),
    .data(long_data), .valid(long_valid), .ready(long_ready), .cal_fault(long_fault)
  );

  sar_model long_analog (
    .vdd(1.8), .vss(0.0), .vref(VREF), .ibias(10e-6), .vip(0.75), .vin(0.75),
    .clk(clk), .sample_in(long_in), .sample_top(long_top), .pump(long_pump), .hi(long_hi), .lo(long_lo),
    .comp(long_comp)
  );

  wire [41:0] outputs       = {hi, lo, sample_in, sample_top, pump, data, valid, ready, cal_fault};
  wire [41:0] short_outputs = {short_hi, short_lo, short_in, short_top, short_pump, short_data,
                               short_valid, short_ready, short_fault};
  wire [41:0] long_outputs  = {long_hi, long_lo, long_in, long_top, long_pump, long_data,
                               long_valid, long_ready, long_fault};

  int  failures = 0;
  int  cases = 0;
  int  current_case = 0;

  // bench copy of the arrays, in units
  real cap [0:13];
  real offset_codes = 0.0;

  int  expected_delta [7:10];
  int  expected_plus [7:10];
  int  expected_minus [7:10];
  bit  expected_fault;
  int  seen_result [0:7];

  function automatic string case_name(input int number);
    case (number)
      1: return "ideal";
      2: return "offset";
      3: return "errors";
      4: return "saturation";
      5: return "rounding";
      6: return "pump";
      7: return "reset";
      8: return "power-up";
      default: return "bench";
    endcase
  endfunction

  task automatic fail(input int number, input string message);
    failures++;
    $display("case %0d %s: %s", number, case_name(number), message);
  endtask

  // arrays

  task automatic use_errors(input real e7, input real e8, input real e9, input real e10);
    for (int i = 0; i <= 13; i++)
      cap[i] = i == 13 ? 1.0 : i >= 11 ? 64.0 : 2.0 ** i;
    cap[7] += e7;
    cap[8] += e8;
    cap[9] += e9;
    cap[10] += e10;
    analog.set_errors(e7, e8, e9, e10);
    offset_codes = 0.0;
  endtask

  task automatic use_offset(input real codes);
    offset_codes = codes;
    analog.offset_v = codes * analog.code_step();
  endtask

  // expected measurements and words

  function automatic int measured(input real balance);
    real level;
    level = $floor(balance + offset_codes);
    if (level < -64.0)
      level = -64.0;
    if (level > 191.0)
      level = 191.0;
    return $rtoi(level);
  endfunction

  task automatic expect_words;
    int  sum, eps, word;
    real below, error;
    sum = 0;
    expected_fault = 1'b0;
    for (int k = 7; k <= 10; k++) begin
      below = 0.0;
      for (int j = 7; j < k; j++)
        below += cap[j];
      error = cap[k] - below - 128.0;
      expected_plus[k] = measured(64.0 + error);
      expected_minus[k] = measured(63.0 - error);
      if (expected_plus[k] == -64 || expected_plus[k] == 191 ||
          expected_minus[k] == -64 || expected_minus[k] == 191)
        expected_fault = 1'b1;
      eps = $rtoi((expected_plus[k] - expected_minus[k] - 1) / 2.0);
      word = eps + sum;
      if (word > 255 || word < -256) begin
        expected_fault = 1'b1;
        word = word > 255 ? 255 : -256;
      end
      expected_delta[k] = word;
      sum += word;
    end
  endtask

  function automatic int word_of(input int k);
    case (k)
      7:       return $signed(dut.delta7);
      8:       return $signed(dut.delta8);
      9:       return $signed(dut.delta9);
      default: return $signed(dut.delta10);
    endcase
  endfunction

  task automatic check_words(input int number);
    for (int k = 7; k <= 10; k++) begin
      if (seen_result[2 * (k - 7)] != expected_plus[k])
        fail(number, $sformatf("b%0d forward v = %0d, expected %0d", k, seen_result[2 * (k - 7)], expected_plus[k]));
      if (seen_result[2 * (k - 7) + 1] != expected_minus[k])
        fail(number, $sformatf("b%0d reverse v = %0d, expected %0d", k, seen_result[2 * (k - 7) + 1], expected_minus[k]));
      if ($isunknown(word_of(k)) || word_of(k) != expected_delta[k])
        fail(number, $sformatf("delta%0d = %0d, expected %0d", k, word_of(k), expected_delta[k]));
    end
    if (cal_fault !== expected_fault)
      fail(number, $sformatf("cal_fault = %b, expected %b", cal_fault, expected_fault));
  endtask

  // expected codes, from the balance of both arrays

  function automatic real balance_of(input real differential);
    real binary;
    binary = 0.0;
    for (int i = 0; i <= 10; i++)
      binary += cap[i];
    return (binary + (binary + cap[13]) * differential / VREF) / 2.0;
  endfunction

  function automatic real input_for(input real balance);
    real binary;
    binary = 0.0;
    for (int i = 0; i <= 10; i++)
      binary += cap[i];
    return VREF * (2.0 * balance - binary) / (binary + cap[13]);
  endfunction

  function automatic int rounded_code(input int raw);
    int code;
    code = $rtoi($floor((raw + 1.0) / 2.0));
    return code < 0 ? 0 : code > 1023 ? 1023 : code;
  endfunction

  function automatic int code_of(input real balance);
    return rounded_code($rtoi($floor(balance + offset_codes)));
  endfunction

  function automatic real distance(input int code, input real balance);
    real error;
    error = code - balance / 2.0;
    return error < 0.0 ? -error : error;
  endfunction

  // state of the DAC and comparator through the clock before each edge
  logic [12:0] last_hi;
  logic        last_comp;

  always @(posedge clk) begin
    last_hi <= hi;
    last_comp <= comp;
  end

  int raw_seen;
  int top_error_seen;
  int word_error_seen;

  // reset and calibration

  int release_edges = -1;
  int short_clocks = -1;
  int long_clocks = -1;

  always @(posedge clk)
    if (rst_n === 1'b1 && release_edges >= 0)
      release_edges++;

  always @(rst_n)
    release_edges = rst_n === 1'b1 ? 0 : -1;

  always @(posedge short_ready)
    short_clocks = release_edges;

  always @(posedge long_ready)
    long_clocks = release_edges;

  task automatic assert_reset(input int clocks);
    @(negedge clk);
    #7 rst_n = 1'b0;
    repeat (clocks) @(posedge clk);
    #1;
  endtask

  task automatic check_reset_values(input int number, input string moment);
    if (outputs !== RESET_VALUES)
      fail(number, $sformatf("outputs %h %s, expected %h", outputs, moment, RESET_VALUES));
  endtask

  // ends just after the edge that raises ready, in clock 0 of the first conversion
  task automatic release_and_calibrate(input int number);
    int  clocks, position, index;
    bit  last_pump;
    short_clocks = -1;
    long_clocks = -1;
    @(negedge clk);
    #11 rst_n = 1'b1;
    clocks = 0;
    last_pump = 1'b0;
    while (clocks < CLOCK_LIMIT && ready !== 1'b1) begin
      @(posedge clk);
      #1;
      clocks++;
      position = clocks - 2 - WAIT_CLOCKS;

      // measurement result from the bits held through its last clock
      if (position > 0 && position % 12 == 0) begin
        index = position / 12 - 1;
        if (index <= 7)
          seen_result[index] = -64 + 64 * (last_hi[11] + last_hi[12]) + (last_hi[6:1] << 1) + !last_comp;
      end

      if (ready === 1'b1)
        break;

      if (sample_in !== 1'b0)
        fail(number, $sformatf("sample_in = %b in calibration clock %0d", sample_in, clocks));
      if (clocks <= 2) begin
        if (outputs !== RESET_VALUES)
          fail(number, $sformatf("outputs %h at clock %0d after release", outputs, clocks));
      end else begin
        if (|(hi & lo) !== 1'b0 || &(hi | lo) !== 1'b1)
          fail(number, $sformatf("hi = %h lo = %h in calibration clock %0d", hi, lo, clocks));
        if (sample_top !== (position < 0 || (position % 12) < 2))
          fail(number, $sformatf("sample_top = %b in calibration clock %0d", sample_top, clocks));
        if (clocks == CAL_CLOCKS - 1) begin
          if (pump !== 1'b0)
            fail(6, $sformatf("pump = %b in the last calibration clock", pump));
        end else if (pump !== !last_pump) begin
          fail(6, $sformatf("pump = %b in calibration clock %0d, no toggle", pump, clocks));
        end
      end
      last_pump = pump;
    end
    if (clocks != CAL_CLOCKS)
      fail(number, $sformatf("cal clocks = %0d, expected %0d", clocks, CAL_CLOCKS));
  endtask

  task automatic calibrate(input int number);
    assert_reset(3);
    release_and_calibrate(number);
    expect_words();
  endtask

  // conversions

  // starts and ends just after the edge of clock 0
  task automatic convert(input int number, input real differential, output int code);
    vip = 0.75 + differential / 2.0;
    vin = 0.75 - differential / 2.0;
    repeat (16) @(posedge clk);
    #1;
    if (valid !== 1'b1)
      fail(number, $sformatf("valid = %b 16 clocks after the conversion started", valid));
    code = $isunknown(data) ? -1 : data;
    raw_seen = -64 + 64 * (last_hi[11] + last_hi[12]) + (last_hi[10:1] << 1) + !last_comp;
    top_error_seen = 0;
    word_error_seen = 0;
    for (int k = 7; k <= 10; k++)
      if (last_hi[k]) begin
        top_error_seen += $rtoi(cap[k]) - (1 << k);
        word_error_seen += word_of(k);
      end
  endtask

  task automatic check_code(input int number, input real differential, output int code);
    int  expected;
    real balance;
    balance = balance_of(differential);
    expected = code_of(balance);
    convert(number, differential, code);
    if (code != expected)
      fail(number, $sformatf("input %0.6f V gives data = %0d, expected %0d", differential, code, expected));
  endtask

  // conversion waveform, checked in every case

  int  conv_clock = -1;
  bit  first_conversion;
  int  pump_edges_converting = 0;
  bit  powered = 1'b0;
  real last_pump_edge = -1.0e9;
  real last_sample_edge = -1.0e9;

  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'b1 || ready !== 1'b1) begin
      conv_clock = -1;
    end else begin
      first_conversion = conv_clock < 0 ? 1'b1 : conv_clock == 15 ? 1'b0 : first_conversion;
      conv_clock = conv_clock < 0 ? 0 : (conv_clock + 1) % 16;
      if (sample_top !== (conv_clock <= 1))
        fail(6, $sformatf("sample_top = %b in conversion clock %0d", sample_top, conv_clock));
      if (pump !== (conv_clock >= 4 && conv_clock % 2 == 0))
        fail(6, $sformatf("pump = %b in conversion clock %0d", pump, conv_clock));
      if (valid !== (conv_clock == 0 && !first_conversion))
        fail(current_case, $sformatf("valid = %b in conversion clock %0d", valid, conv_clock));
      if (conv_clock == 0) begin
        if (hi !== {last_hi[12:1], !last_comp} || lo !== ~hi)
          fail(current_case, $sformatf("hi = %h lo = %h in conversion clock 0, expected the last code %h",
                                       hi, lo, {last_hi[12:1], !last_comp}));
      end else if (conv_clock <= 2) begin
        if (hi !== 13'h0800 || lo !== 13'h1000)
          fail(current_case, $sformatf("hi = %h lo = %h while tracking, clock %0d", hi, lo, conv_clock));
      end else if (|(hi & lo) !== 1'b0 || &(hi | lo) !== 1'b1) begin
        fail(current_case, $sformatf("hi = %h lo = %h in conversion clock %0d", hi, lo, conv_clock));
      end
    end
  end

  // the drivers take the tracking state with sample_in and keep it past its falling edge
  always @(negedge clk) begin
    #1;
    if (rst_n === 1'b1 && conv_clock >= 0 && sample_in !== (conv_clock <= 1))
      fail(6, $sformatf("sample_in = %b after the falling edge of conversion clock %0d", sample_in, conv_clock));
    if (rst_n === 1'b1 && conv_clock >= 0 && conv_clock <= 2 && (hi !== 13'h0800 || lo !== 13'h1000))
      fail(current_case, $sformatf("hi = %h lo = %h after the falling edge of conversion clock %0d", hi, lo, conv_clock));
  end

  // drivers and input switches move together at the track edge
  always @(posedge sample_in)
    #0.001 if (rst_n === 1'b1 && (hi !== 13'h0800 || lo !== 13'h1000))
      fail(current_case, $sformatf("hi = %h lo = %h as sample_in rises", hi, lo));

  // the bootstrap pump must rest while the input switches are on
  always @(pump)
    if (powered && rst_n === 1'b1) begin
      if (sample_in !== 1'b0)
        fail(6, $sformatf("pump moved to %b while sample_in = %b", pump, sample_in));
      if ($realtime - last_sample_edge < 20.0)
        fail(6, $sformatf("pump moved %0.2f ns after a sample_in edge", $realtime - last_sample_edge));
      last_pump_edge = $realtime;
      if (conv_clock >= 0)
        pump_edges_converting++;
    end

  always @(sample_in)
    if (powered && rst_n === 1'b1) begin
      if (pump !== 1'b0)
        fail(6, $sformatf("sample_in moved to %b while pump = %b", sample_in, pump));
      if ($realtime - last_pump_edge < 20.0)
        fail(6, $sformatf("sample_in moved %0.2f ns after a pump edge", $realtime - last_pump_edge));
      last_sample_edge = $realtime;
    end

  always @(hi, lo)
    if (|(hi & lo) === 1'b1)
      fail(current_case, $sformatf("hi = %h and lo = %h overlap", hi, lo));

  // unknown outputs, watched from the second clock of reset on

  bit          watch_unknown = 1'b0;
  logic [41:0] unknown_mask = '0;
  logic [41:0] short_unknown_mask = '0;
  logic [41:0] long_unknown_mask = '0;

  function automatic logic [41:0] unknown_bits(input logic [41:0] value);
    logic [41:0] bits;
    for (int i = 0; i < 42; i++)
      bits[i] = $isunknown(value[i]);
    return bits;
  endfunction

  always @(posedge clk) begin
    #1;
    if (watch_unknown) begin
      unknown_mask |= unknown_bits(outputs);
      short_unknown_mask |= unknown_bits(short_outputs);
      long_unknown_mask |= unknown_bits(long_outputs);
    end
  end

  function automatic int ones(input logic [41:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 42; i++)
      count += value[i] === 1'b1;
    return count;
  endfunction

  // cases

  task automatic power_up;
    int code;
    current_case = 8;
    cases++;

    // no initial values anywhere, reset only after three clocks
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    watch_unknown = 1'b1;
    powered = 1'b1;
    unknown_mask |= unknown_bits(outputs);
    check_reset_values(8, "after two clocks of reset");

    use_errors(0.0, 0.0, 0.0, 0.0);
    release_and_calibrate(8);
    repeat (3)
      convert(8, 0.1, code);
    watch_unknown = 1'b0;

    if (ones(unknown_mask) + ones(short_unknown_mask) + ones(long_unknown_mask) != 0)
      fail(8, $sformatf("unknown output bits %h %h %h", unknown_mask, short_unknown_mask, long_unknown_mask));
  endtask

  task automatic ideal;
    int  code;
    real differential;
    current_case = 1;
    cases++;

    use_errors(0.0, 0.0, 0.0, 0.0);
    calibrate(1);
    check_words(1);

    for (int j = 0; j <= 80; j++) begin
      differential = VREF * (-1.0 + j / 40.0 + 0.000137);
      check_code(1, differential, code);
    end

    if (short_clocks != CAL_CLOCKS - WAIT_CLOCKS)
      fail(1, $sformatf("cal clocks = %0d with no wait, expected %0d", short_clocks, CAL_CLOCKS - WAIT_CLOCKS));
    if (long_clocks != CAL_CLOCKS - WAIT_CLOCKS + 22)
      fail(1, $sformatf("cal clocks = %0d with a wait of 22, expected %0d", long_clocks, CAL_CLOCKS - WAIT_CLOCKS + 22));
    if (short_data !== 10'd512 || short_fault !== 1'b0 || long_data !== 10'd512 || long_fault !== 1'b0)
      fail(1, $sformatf("zero input gives data = %0d and %0d, cal_fault = %b and %b, expected 512 and 0",
                        short_data, long_data, short_fault, long_fault));
    if (short_dut.delta7 !== 0 || short_dut.delta8 !== 0 || short_dut.delta9 !== 0 || short_dut.delta10 !== 0 ||
        long_dut.delta7 !== 0 || long_dut.delta8 !== 0 || long_dut.delta9 !== 0 || long_dut.delta10 !== 0)
      fail(1, "words of the no-wait or long-wait sequencer are not zero");
  endtask

  task automatic offset_tie;
    current_case = 2;
    cases++;

    // b9 and b10 follow b8 so that only eps_8 is 0.2
    use_errors(0.0, 0.2, 0.2, 0.4);
    use_offset(0.9);
    calibrate(2);
    check_words(2);
  endtask

  task automatic error_set(input real e7, input real e8, input real e9, input real e10);
    real targets [0:12];
    real differential, balance;
    int  code, raw_code, subtracted, exercised;

    targets = '{60.3, 150.3, 300.6, 420.3, 600.7, 777.3, 1100.4, 1300.7, 1500.6, 1800.3, 1900.6, 1990.6, 2040.3};

    use_errors(e7, e8, e9, e10);
    calibrate(3);
    check_words(3);

    // integer errors must come back as the words themselves
    if (expected_delta[7] != $rtoi(e7) || expected_delta[8] != $rtoi(e8) ||
        expected_delta[9] != $rtoi(e9) || expected_delta[10] != $rtoi(e10))
      fail(3, $sformatf("bench words %0d %0d %0d %0d differ from the errors", expected_delta[7],
                        expected_delta[8], expected_delta[9], expected_delta[10]));

    exercised = 0;
    foreach (targets[n]) begin
      differential = input_for(targets[n]);
      balance = balance_of(differential);
      check_code(3, differential, code);
      if (distance(code, balance) > 0.5)
        fail(3, $sformatf("data = %0d is %0.3f LSB from ideal", code, code - balance / 2.0));

      // the same bits without the words, and with the words subtracted
      raw_code = rounded_code(raw_seen);
      subtracted = rounded_code(raw_seen - word_error_seen);
      if (top_error_seen >= 2 || top_error_seen <= -2) begin
        exercised++;
        if (distance(raw_code, balance) <= 0.5)
          fail(3, $sformatf("uncorrected data = %0d not off at raw error %0d", raw_code, top_error_seen));
        if (distance(subtracted, balance) <= 0.5)
          fail(3, $sformatf("subtracted data = %0d not off at raw error %0d", subtracted, top_error_seen));
      end
    end
    if (exercised < 5)
      fail(3, $sformatf("only %0d codes exercise the words", exercised));
  endtask

  task automatic known_errors;
    current_case = 3;
    cases++;
    error_set(3.0, -5.0, 7.0, -4.0);
    error_set(-3.0, 5.0, -7.0, 4.0);
  endtask

  task automatic saturation;
    int code;
    current_case = 4;
    cases++;

    // eps_7 = 70 with the other bits exact to the array below
    use_errors(70.0, 70.0, 140.0, 280.0);
    calibrate(4);
    check_words(4);
    if (expected_delta[10] != 255 || !expected_fault)
      fail(4, $sformatf("bench delta10 = %0d, cal_fault %b, expected a saturated word", expected_delta[10], expected_fault));
    repeat (3)
      convert(4, 0.3, code);
    if (cal_fault !== 1'b1)
      fail(4, $sformatf("cal_fault = %b after conversions, expected it held", cal_fault));

    // eps_7 = -70 saturates at the negative end
    use_errors(-70.0, -70.0, -140.0, -280.0);
    calibrate(4);
    check_words(4);
    if (expected_delta[10] != -256 || !expected_fault)
      fail(4, $sformatf("bench delta10 = %0d, cal_fault %b, expected a saturated word", expected_delta[10], expected_fault));

    // eps_10 = 130 puts both b10 measurements at the ends of their range
    use_errors(0.0, 0.0, 0.0, 130.0);
    calibrate(4);
    check_words(4);
    if (expected_plus[10] != 191 || expected_minus[10] != -64 || !expected_fault)
      fail(4, "bench does not reach the range ends for eps_10 = 130");
  endtask

  task automatic rounding;
    current_case = 5;
    cases++;

    use_errors(0.0, 0.0, 0.0, 0.0);
    use_offset(-0.1);
    analog.settle_tau = 5.0;
    calibrate(5);

    // the last DAC step lags by 0.12 codes, so the settled model does not apply
    for (int k = 7; k <= 10; k++) begin
      expected_plus[k] = 64;
      expected_minus[k] = 62;
      expected_delta[k] = 0;
    end
    expected_fault = 1'b0;
    check_words(5);
    analog.settle_tau = 0.0;
  endtask

  task automatic pump_rest;
    int code, edges_before;
    current_case = 6;
    cases++;

    use_errors(0.0, 0.0, 0.0, 0.0);
    calibrate(6);
    edges_before = pump_edges_converting;
    for (int j = 0; j < 150; j++)
      convert(6, VREF * (-0.97 + j * 0.013), code);
    if (pump_edges_converting - edges_before != 150 * 12)
      fail(6, $sformatf("%0d pump edges in 150 conversions, expected %0d", pump_edges_converting - edges_before, 150 * 12));
  endtask

  task automatic reset_checks;
    int code;
    current_case = 7;
    cases++;

    // in conversion clock 8
    use_errors(3.0, -5.0, 7.0, -4.0);
    calibrate(7);
    check_words(7);
    convert(7, 0.2, code);
    repeat (8) @(posedge clk);
    #20 rst_n = 1'b0;
    #1 check_reset_values(7, "1 ns into a reset in conversion");
    repeat (2) @(posedge clk);
    #1 check_reset_values(7, "after two clocks of reset in conversion");

    use_errors(-3.0, 5.0, -7.0, 4.0);
    release_and_calibrate(7);
    expect_words();
    check_words(7);
    check_code(7, input_for(420.3), code);
    check_code(7, input_for(1990.6), code);

    // while tracking, with the input switches on
    repeat (1) @(posedge clk);
    #45 if (sample_in !== 1'b1)
      fail(7, $sformatf("sample_in = %b before the reset in tracking", sample_in));
    rst_n = 1'b0;
    #1 check_reset_values(7, "1 ns into a reset in tracking");
    repeat (2) @(posedge clk);
    #1 check_reset_values(7, "after two clocks of reset in tracking");
    @(negedge clk);
    #11 rst_n = 1'b1;
    repeat (65) @(posedge clk);

    // in the b9 forward measurement
    #13 rst_n = 1'b0;
    #1 check_reset_values(7, "1 ns into a reset in calibration");
    repeat (2) @(posedge clk);
    #1 check_reset_values(7, "after two clocks of reset in calibration");

    use_errors(3.0, -5.0, 7.0, -4.0);
    release_and_calibrate(7);
    expect_words();
    check_words(7);
    check_code(7, input_for(777.3), code);
    check_code(7, input_for(1500.6), code);
  endtask

  // the expected words and codes are exact, so the model runs without its noise
  initial begin
    analog.noise_on = 1'b0;
    short_analog.noise_on = 1'b0;
    long_analog.noise_on = 1'b0;
    power_up();
    ideal();
    offset_tie();
    known_errors();
    saturation();
    rounding();
    pump_rest();
    reset_checks();

    if (analog.contention != 0)
      fail(current_case, $sformatf("%0d driver overlaps seen by the array", analog.contention));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", ones(unknown_mask) + ones(short_unknown_mask) + ones(long_unknown_mask));
    $finish(0);
  end

  // a hung sequence must not pass
  initial begin
    #5_000_000;
    $display("bench timed out");
    $fatal(1);
  end

endmodule
