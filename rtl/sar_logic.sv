`timescale 1ns/1ps

module sar_logic #(parameter int WAIT_CLOCKS = 16) (
  input  logic        clk, rst_n, comp,
  output logic [12:0] hi, lo,
  output logic        sample_in, sample_top, pump,
  output logic [9:0]  data,
  output logic        valid, ready, cal_fault
);

  localparam int WAIT_BITS = WAIT_CLOCKS > 1 ? $clog2(WAIT_CLOCKS) : 1;
  localparam logic [WAIT_BITS-1:0] WAIT_LAST = WAIT_BITS'(WAIT_CLOCKS > 0 ? WAIT_CLOCKS - 1 : 0);

  // tracking state of the drivers
  localparam logic [12:0] TRACK_HI = 13'h0800;
  localparam logic [12:0] TRACK_LO = 13'h1000;

  typedef enum logic [1:0] {WAITING, CALIBRATING, CONVERTING} mode_t;

  localparam mode_t FIRST_MODE = WAIT_CLOCKS > 0 ? WAITING : CALIBRATING;

  localparam logic signed [8:0] WORD_MAX = 9'sd255;
  localparam logic signed [8:0] WORD_MIN = -9'sd255 - 9'sd1;

  // state A of a measurement, indexed 2 (k - 7) + reverse
  function automatic logic [12:0] state_a(input logic [2:0] index);
    logic [12:0] weight;
    weight = 13'd128 << index[2:1];
    return index[0] ? (weight - 13'd1) | 13'h1800 : weight;
  endfunction

  // fixed part of state B, with the pair A trial
  function automatic logic [12:0] state_b(input logic [2:0] index);
    logic [12:0] weight;
    weight = 13'd128 << index[2:1];
    return (index[0] ? weight : weight - 13'd128) | 13'h0800;
  endfunction

  // weight under trial, where measurement step m tries what conversion step m + 4 tries
  function automatic logic [3:0] trial_index(input logic converting, input logic [3:0] position);
    logic [3:0] s;
    s = converting ? position : position + 4'd4;
    if (s <= 4'd6)
      return 4'd13 - s;
    else if (s == 4'd7)
      return 4'd11;
    else if (s == 4'd8)
      return 4'd12;
    else
      return 4'd15 - s;
  endfunction

  logic [1:0] reset_sync;
  logic       run_n;

  mode_t                mode, mode_next;
  logic [3:0]           step, step_next;
  logic [2:0]           measure, measure_next;
  logic [WAIT_BITS-1:0] wait_count, wait_next;
  logic signed [12:0]   acc, acc_next;
  logic signed [8:0]    forward, forward_next;
  logic signed [8:0]    delta7, delta8, delta9, delta10;
  logic signed [8:0]    delta7_next, delta8_next, delta9_next, delta10_next;
  logic signed [11:0]   delta_sum, delta_sum_next;
  logic [12:0]          code_hi, code_lo, hi_next, lo_next;
  logic                 top_next, pump_next, valid_next, ready_next, fault_next;
  logic [9:0]           data_next;

  logic                 keep;
  logic [3:0]           trial, following;
  logic signed [12:0]   weight;
  logic signed [12:0]   result, rounded;
  logic signed [8:0]    measured;
  logic signed [9:0]    difference;
  logic signed [9:0]    eps;
  logic signed [11:0]   word_sum;
  logic signed [8:0]    word;
  logic                 word_saturated;
  logic                 reverse;
  logic [1:0]           measure_bit;
  logic [12:0]          state_a_current, state_a_following, state_b_current;
  logic                 at_range_end;
  logic [9:0]           clamped;
  logic                 pump_phase;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign run_n = reset_sync[1];

  // decision and weights
  assign keep      = ~comp;
  assign trial     = trial_index(mode == CONVERTING, step);
  assign following = trial_index(mode == CONVERTING, step + 4'd1);

  always_comb
    case (trial)
      4'd7:          weight = 13'sd128 + 13'(delta7);
      4'd8:          weight = 13'sd256 + 13'(delta8);
      4'd9:          weight = 13'sd512 + 13'(delta9);
      4'd10:         weight = 13'sd1024 + 13'(delta10);
      4'd11, 4'd12:  weight = 13'sd64;
      default:       weight = 13'sd1 <<< trial;
    endcase

  // result with b0 taken, and its output rounding
  assign result       = keep ? acc + 13'sd1 : acc;
  assign rounded      = (result + 13'sd1) >>> 1;
  assign clamped      = rounded < 0 ? 10'd0 : rounded > 13'sd1023 ? 10'd1023 : rounded[9:0];
  assign at_range_end = result == -13'sd64 || result == 13'sd191;

  // measurement states
  assign reverse           = measure[0];
  assign measure_bit       = measure[2:1];
  assign state_a_following = state_a(measure + 3'd1);
  assign state_a_current   = state_a(measure);
  assign state_b_current   = state_b(measure);

  // next conversion clock is 4, 6, ... or 14
  assign pump_phase = step[0] && step >= 4'd3 && step <= 4'd13;

  // error word of a reverse measurement
  // halves round toward zero, so a tie from offset and settling (v+ - v- = 2) adds no error
  assign measured       = result[8:0];
  assign difference     = 10'(forward) - 10'(measured) - 10'sd1;
  assign eps            = (difference + (difference < 0 ? 10'sd1 : 10'sd0)) >>> 1;
  assign word_sum       = 12'(eps) + delta_sum;
  assign word_saturated = word_sum > 12'(WORD_MAX) || word_sum < 12'(WORD_MIN);
  assign word           = word_sum > 12'(WORD_MAX) ? WORD_MAX :
                          word_sum < 12'(WORD_MIN) ? WORD_MIN : $signed(word_sum[8:0]);

  always_comb begin
    mode_next      = mode;
    step_next      = step + 4'd1;
    measure_next   = measure;
    wait_next      = wait_count;
    hi_next        = code_hi;
    lo_next        = code_lo;
    top_next       = sample_top;
    pump_next      = 1'b0;
    acc_next       = acc;
    forward_next   = forward;
    delta7_next    = delta7;
    delta8_next    = delta8;
    delta9_next    = delta9;
    delta10_next   = delta10;
    delta_sum_next = delta_sum;
    data_next      = data;
    valid_next     = 1'b0;
    ready_next     = ready;
    fault_next     = cal_fault;

    // take the bit under trial
    if (mode != WAITING && step >= 4'd3) begin
      hi_next[trial] = keep;
      lo_next[trial] = ~keep;
      if (keep)
        acc_next = acc + weight;
    end

    case (mode)
      WAITING: begin
        step_next = 4'd0;
        pump_next = ~pump;
        hi_next   = state_a_current;
        lo_next   = ~state_a_current;
        if (wait_count == WAIT_LAST)
          mode_next = CALIBRATING;
        else
          wait_next = wait_count + 1'b1;
      end

      CALIBRATING: begin
        pump_next = ~pump;

        // with no wait, the drivers leave their reset state here
        if (step <= 4'd1) begin
          hi_next = state_a_current;
          lo_next = ~state_a_current;
        end

        if (step == 4'd1)
          top_next = 1'b0;

        if (step == 4'd2) begin
          hi_next  = state_b_current;
          lo_next  = ~state_b_current;
          acc_next = -13'sd64;
        end

        if (step >= 4'd3 && step <= 4'd10) begin
          hi_next[following] = 1'b1;
          lo_next[following] = 1'b0;
        end

        // the last calibration clock leaves the pump at rest
        if (measure == 3'd7 && step == 4'd10)
          pump_next = 1'b0;

        if (step == 4'd11) begin
          step_next = 4'd0;
          top_next  = 1'b1;

          if (at_range_end)
            fault_next = 1'b1;

          if (!reverse) begin
            forward_next = measured;
          end else begin
            case (measure_bit)
              2'd0: delta7_next  = word;
              2'd1: delta8_next  = word;
              2'd2: delta9_next  = word;
              2'd3: delta10_next = word;
            endcase
            delta_sum_next = delta_sum + 12'(word);
            if (word_saturated)
              fault_next = 1'b1;
          end

          if (measure == 3'd7) begin
            mode_next  = CONVERTING;
            ready_next = 1'b1;
            pump_next  = 1'b0;
          end else begin
            measure_next = measure + 3'd1;
            hi_next      = state_a_following;
            lo_next      = ~state_a_following;
          end
        end
      end

      CONVERTING: begin
        if (step == 4'd0) begin
          hi_next = TRACK_HI;
          lo_next = TRACK_LO;
        end

        if (step == 4'd1)
          top_next = 1'b0;

        if (step == 4'd2) begin
          hi_next  = TRACK_HI | 13'h0400;
          lo_next  = TRACK_LO | 13'h03ff;
          acc_next = -13'sd64;
        end

        if (step >= 4'd3 && step <= 4'd14) begin
          hi_next[following] = 1'b1;
          lo_next[following] = 1'b0;
        end

        if (step == 4'd15) begin
          data_next  = clamped;
          valid_next = 1'b1;
          top_next   = 1'b1;
        end

        pump_next = pump_phase;
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      mode       <= FIRST_MODE;
      step       <= 4'd0;
      measure    <= 3'd0;
      wait_count <= '0;
      acc        <= '0;
      forward    <= '0;
      delta7     <= '0;
      delta8     <= '0;
      delta9     <= '0;
      delta10    <= '0;
      delta_sum  <= '0;
      code_hi    <= 13'h0000;
      code_lo    <= 13'h1fff;
      sample_top <= 1'b1;
      pump       <= 1'b0;
      data       <= 10'd0;
      valid      <= 1'b0;
      ready      <= 1'b0;
      cal_fault  <= 1'b0;
    end else begin
      mode       <= mode_next;
      step       <= step_next;
      measure    <= measure_next;
      wait_count <= wait_next;
      acc        <= acc_next;
      forward    <= forward_next;
      delta7     <= delta7_next;
      delta8     <= delta8_next;
      delta9     <= delta9_next;
      delta10    <= delta10_next;
      delta_sum  <= delta_sum_next;
      code_hi    <= hi_next;
      code_lo    <= lo_next;
      sample_top <= top_next;
      pump       <= pump_next;
      data       <= data_next;
      valid      <= valid_next;
      ready      <= ready_next;
      cal_fault  <= fault_next;
    end

  // input switches close on the falling edge of clock 0 and open on the falling edge of clock 2
  always_ff @(negedge clk or negedge run_n)
    if (!run_n)
      sample_in <= 1'b0;
    else
      sample_in <= mode == CONVERTING && step <= 4'd1;

  // The drivers hold the last code through clock 0, while the top plates already sit at VCM,
  // and sample_in itself releases them, so that the bottom plates float only for the
  // bootstrap's delay. The registers take the tracking state on the next rising edge, and
  // sample_in falls onto that same state, so neither edge glitches the outputs. hi and lo are
  // set in one process, so that a simulator never shows them half updated.
  always_comb begin
    hi = (code_hi & ~({13{sample_in}} & ~TRACK_HI)) | ({13{sample_in}} & TRACK_HI);
    lo = (code_lo & ~({13{sample_in}} & ~TRACK_LO)) | ({13{sample_in}} & TRACK_LO);
  end

endmodule
