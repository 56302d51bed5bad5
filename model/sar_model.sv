`timescale 1ns/1ps

// real-number model of sar_core: charge balance of both arrays, bottom-plate sampling,
// comparator with offset and seeded noise, single-pole settling and top-plate leakage
module sar_model (
  input  real         vdd,
  input  real         vss,
  input  real         vref,
  input  real         ibias,
  input  real         vip,
  input  real         vin,
  input  logic        clk,
  input  logic        sample_in,
  input  logic        sample_top,
  input  logic        pump,
  input  logic [12:0] hi,
  input  logic [12:0] lo,
  output logic        comp
);

  localparam int DUMMY = 13;
  localparam int P = 0;
  localparam int N = 1;
  localparam int LEAK_POINTS = 8;
  localparam int TRACK_POINTS = 5;
  localparam real BOLTZMANN = 1.380649e-23;
  // nominal unit, a power of two near the kit's 2.65 fF, so that the nominal arrays balance
  // exactly as whole units do and a tie resolves the same way in every run
  localparam real UNIT = 2.0 ** -48;

  // slots of the parameters in the file
  localparam int CAP_P = 0;
  localparam int CAP_N = CAP_P + DUMMY + 1;
  localparam int LEAK_V = CAP_N + DUMMY + 1;
  localparam int LEAK_I = LEAK_V + LEAK_POINTS;
  localparam int TRACK_V = LEAK_I + LEAK_POINTS;
  localparam int TRACK_P = TRACK_V + TRACK_POINTS;
  localparam int TRACK_N = TRACK_P + TRACK_POINTS;
  localparam int SCALARS = TRACK_N + TRACK_POINTS;
  localparam int PARAMETERS = SCALARS + 9;

  // parameters, ideal until loaded
  real cap [0:1][0:DUMMY];
  real parasitic [0:1];
  real vcm = 0.6;
  real offset_v = 0.0;
  real noise_v = 0.0;
  real settle_tau = 0.0;
  real temp_c = 27.0;
  real leak_v [0:LEAK_POINTS-1];
  real leak_i [0:LEAK_POINTS-1];
  real track_v [0:TRACK_POINTS-1];
  real track_tau [0:1][0:TRACK_POINTS-1];
  bit  noise_on = 1'b1;

  // state
  real bottom [0:1][0:DUMMY];
  real held [0:1][0:DUMMY];
  real charge [0:1];
  real top [0:1];
  real input_value [0:1];
  real input_slope [0:1];
  real input_time [0:1];
  real input_interval [0:1];
  real settle_error = 0.0;
  real settle_time = 0.0;
  real last_time = 0.0;
  real track_time = 0.0;
  real side_slope [0:1];
  real side_lag [0:1];
  real side_decay [0:1];
  real target = 0.0;
  logic top_held = 1'b1;
  logic decision = 1'b0;
  int  contention = 0;
  int  decisions = 0;
  longint unsigned random_state = 64'h9e3779b97f4a7c15;

  initial begin
    comp = 1'b0;
    nominal();
    load_parameters();
    for (int side = 0; side < 2; side++) begin
      for (int i = 0; i <= DUMMY; i++) begin
        bottom[side][i] = 0.0;
        held[side][i] = 0.0;
      end
      charge[side] = 0.0;
      top[side] = vcm;
      input_value[side] = 0.0;
      input_slope[side] = 0.0;
      input_time[side] = 0.0;
      input_interval[side] = 0.0;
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
    for (int side = 0; side < 2; side++) begin
      for (int i = 0; i <= DUMMY; i++)
        cap[side][i] = weight_of(i) * UNIT;
      parasitic[side] = 233.0 * UNIT;
      for (int k = 0; k < TRACK_POINTS; k++)
        track_tau[side][k] = 0.0;
    end
    for (int k = 0; k < LEAK_POINTS; k++) begin
      leak_v[k] = -0.2 + 0.2 * k;
      leak_i[k] = 0.0;
    end
    for (int k = 0; k < TRACK_POINTS; k++)
      track_v[k] = 0.375 * k;
    offset_v = 0.0;
    noise_v = 0.0;
    settle_tau = 0.0;
  endtask

  // absolute error of b7 to b10 in units, equal on both sides
  task automatic set_errors(input real e7, input real e8, input real e9, input real e10);
    nominal();
    for (int side = 0; side < 2; side++) begin
      cap[side][7] = (128.0 + e7) * UNIT;
      cap[side][8] = (256.0 + e8) * UNIT;
      cap[side][9] = (512.0 + e9) * UNIT;
      cap[side][10] = (1024.0 + e10) * UNIT;
    end
  endtask

  // parameter file of `name value` lines, as the model bench writes it. A file that is short,
  // garbled or repeats a name stops the run, because a parameter left at its ideal value
  // would give figures that look plausible.
  task automatic load_parameters;
    string path, name, text, line, rest, missing;
    real value;
    int handle, index, slot, number, absent;
    bit loaded [0:PARAMETERS-1];
    if ($test$plusargs("model_quiet"))
      noise_on = 1'b0;
    if (!$value$plusargs("model_parameters=%s", path))
      return;
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "sar_model: %s: cannot be opened", path);

    foreach (loaded[k])
      loaded[k] = 1'b0;
    number = 0;
    while ($fgets(line, handle) != 0) begin
      number++;
      name = "";
      rest = "";
      text = "";
      void'($sscanf(line, "%s %s %s", name, text, rest));
      if (name == "")
        continue;
      if (text == "" || rest != "" || !is_number(text) || $sscanf(text, "%f", value) != 1)
        $fatal(1, "sar_model: %s: line %0d is not a name and a number: %s", path, number, without_newline(line));
      slot = assign_parameter(name, value);
      if (slot < 0)
        $fatal(1, "sar_model: %s: line %0d names an unknown parameter %s", path, number, name);
      if (loaded[slot])
        $fatal(1, "sar_model: %s: line %0d repeats %s", path, number, name);
      loaded[slot] = 1'b1;
    end
    $fclose(handle);

    absent = 0;
    for (int k = PARAMETERS - 1; k >= 0; k--)
      if (!loaded[k]) begin
        absent++;
        missing = slot_name(k);
      end
    if (absent > 0)
      $fatal(1, "sar_model: %s: %0d of %0d parameters missing after line %0d, %s the first", path, absent,
             PARAMETERS, number, missing);

    if ($value$plusargs("model_seed=%d", index))
      seed(index);
  endtask

  function automatic bit is_number(input string text);
    bit digits;
    digits = 1'b0;
    for (int i = 0; i < text.len(); i++)
      if (text[i] >= "0" && text[i] <= "9")
        digits = 1'b1;
      else if (text[i] != "." && text[i] != "e" && text[i] != "E" && text[i] != "+" && text[i] != "-")
        return 1'b0;
    return digits;
  endfunction

  function automatic string without_newline(input string line);
    int last;
    last = line.len() - 1;
    while (last >= 0 && (line[last] == "\n" || line[last] == "\r"))
      last--;
    return line.substr(0, last);
  endfunction

  function automatic string scalar_name(input int index);
    case (index)
      0: return "parasitic_p";
      1: return "parasitic_n";
      2: return "vcm_v";
      3: return "offset_v";
      4: return "noise_v";
      5: return "settle_tau_ns";
      6: return "temp_c";
      7: return "vref_v";
      default: return "vdd_v";
    endcase
  endfunction

  function automatic string slot_name(input int slot);
    if (slot < CAP_N) return $sformatf("cap_p%0d", slot - CAP_P);
    if (slot < LEAK_V) return $sformatf("cap_n%0d", slot - CAP_N);
    if (slot < LEAK_I) return $sformatf("leak_v%0d", slot - LEAK_V);
    if (slot < TRACK_V) return $sformatf("leak_i%0d", slot - LEAK_I);
    if (slot < TRACK_P) return $sformatf("track_v%0d", slot - TRACK_V);
    if (slot < TRACK_N) return $sformatf("track_tau_p%0d", slot - TRACK_P);
    if (slot < SCALARS) return $sformatf("track_tau_n%0d", slot - TRACK_N);
    return scalar_name(slot - SCALARS);
  endfunction

  // the parameter's slot, or -1 for an unknown name
  function automatic int assign_parameter(input string name, input real value);
    int index;
    if ($sscanf(name, "cap_p%d", index) == 1 && index >= 0 && index <= DUMMY && name == $sformatf("cap_p%0d", index)) begin
      cap[P][index] = value;
      return CAP_P + index;
    end
    if ($sscanf(name, "cap_n%d", index) == 1 && index >= 0 && index <= DUMMY && name == $sformatf("cap_n%0d", index)) begin
      cap[N][index] = value;
      return CAP_N + index;
    end
    if ($sscanf(name, "leak_v%d", index) == 1 && index >= 0 && index < LEAK_POINTS && name == $sformatf("leak_v%0d", index)) begin
      leak_v[index] = value;
      return LEAK_V + index;
    end
    if ($sscanf(name, "leak_i%d", index) == 1 && index >= 0 && index < LEAK_POINTS && name == $sformatf("leak_i%0d", index)) begin
      leak_i[index] = value;
      return LEAK_I + index;
    end
    if ($sscanf(name, "track_v%d", index) == 1 && index >= 0 && index < TRACK_POINTS && name == $sformatf("track_v%0d", index)) begin
      track_v[index] = value;
      return TRACK_V + index;
    end
    if ($sscanf(name, "track_tau_p%d", index) == 1 && index >= 0 && index < TRACK_POINTS && name == $sformatf("track_tau_p%0d", index)) begin
      track_tau[P][index] = value * 1e9;
      return TRACK_P + index;
    end
    if ($sscanf(name, "track_tau_n%d", index) == 1 && index >= 0 && index < TRACK_POINTS && name == $sformatf("track_tau_n%0d", index)) begin
      track_tau[N][index] = value * 1e9;
      return TRACK_N + index;
    end
    if (name == "parasitic_p") parasitic[P] = value;
    else if (name == "parasitic_n") parasitic[N] = value;
    else if (name == "vcm_v") vcm = value;
    else if (name == "offset_v") offset_v = value;
    else if (name == "noise_v") noise_v = value;
    else if (name == "settle_tau_ns") settle_tau = value;
    else if (name == "temp_c") temp_c = value;
    else if (name != "vref_v" && name != "vdd_v") return -1;
    for (int k = 0; k < 9; k++)
      if (name == scalar_name(k))
        return SCALARS + k;
    return -1;
  endfunction

  // random numbers, xorshift64* and Box-Muller
  task automatic seed(input int value);
    random_state = 64'h9e3779b97f4a7c15 ^ (64'(value) * 64'hbf58476d1ce4e5b9);
    if (random_state == 0)
      random_state = 1;
  endtask

  function automatic real uniform();
    random_state ^= random_state >> 12;
    random_state ^= random_state << 25;
    random_state ^= random_state >> 27;
    return (real'((random_state * 64'h2545f4914f6cdd1d) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    return radius * $cos(angle);
  endfunction

  function automatic real total(input int side);
    real sum;
    sum = parasitic[side];
    for (int i = 0; i <= DUMMY; i++)
      sum += cap[side][i];
    return sum;
  endfunction

  // comparator input for one raw code, the unit of the lower array on both sides
  function automatic real code_step();
    real lower;
    lower = cap[P][DUMMY];
    for (int i = 0; i <= 6; i++)
      lower += cap[P][i];
    return 2.0 * vref * (lower / 128.0) / total(P);
  endfunction

  // tables are linear between their points and extended from their end segments
  function automatic real track_lag(input int side, input real v);
    int k;
    k = 1;
    while (k < TRACK_POINTS - 1 && v > track_v[k])
      k++;
    return track_tau[side][k-1] + (track_tau[side][k] - track_tau[side][k-1]) * (v - track_v[k-1]) / (track_v[k] - track_v[k-1]);
  endfunction

  function automatic real leakage(input real v);
    int k;
    k = 1;
    while (k < LEAK_POINTS - 1 && v > leak_v[k])
      k++;
    return leak_i[k-1] + (leak_i[k] - leak_i[k-1]) * (v - leak_v[k-1]) / (leak_v[k] - leak_v[k-1]);
  endfunction

  // bottom plate of a tracking weight after the time since the last event: a first-order
  // approach through the switch toward the input less its lag behind the input's slope. The
  // input is held between updates, and its slope counts only within one update interval of
  // the last change, so that a held input has none.
  function automatic real tracked(input int side, input real plate);
    real slope, lag;
    slope = side_slope[side];
    lag = side_lag[side];
    if (lag <= 0.0)
      return input_value[side];
    return input_value[side] - lag * slope + (plate - input_value[side] + lag * slope) * side_decay[side];
  endfunction

  // slope, lag and decay of each side, the same for all of its weights
  task automatic side_terms(input real now);
    for (int side = 0; side < 2; side++) begin
      side_slope[side] = now - input_time[side] <= input_interval[side] ? input_slope[side] : 0.0;
      side_lag[side] = track_lag(side, input_value[side]);
      if (side_lag[side] > 0.0)
        side_decay[side] = $exp(-(now - track_time) / side_lag[side]);
    end
  endtask

  function automatic real settled(input real now);
    if (settle_tau <= 0.0)
      return target;
    return target + settle_error * $exp(-(now - settle_time) / settle_tau);
  endfunction

  // leakage charge since the last event, at the top-plate voltage of that event
  task automatic advance(input real now);
    if (now > last_time && sample_top === 1'b0)
      for (int side = 0; side < 2; side++)
        charge[side] += leakage(top[side]) * (now - last_time) * 1e-9;
    last_time = now;
  endtask

  // top plates against VCM: the charge moved by the bottom plates since the sampling
  // instant, plus the noise and leakage charge
  task automatic balance;
    real moved [0:1];
    for (int side = 0; side < 2; side++) begin
      moved[side] = 0.0;
      if (sample_top === 1'b0) begin
        moved[side] = charge[side];
        for (int i = 0; i <= DUMMY; i++)
          moved[side] += cap[side][i] * (bottom[side][i] - held[side][i]);
        moved[side] = moved[side] / total(side);
      end
      top[side] = vcm + moved[side];
    end
    target = moved[P] - moved[N];
  endtask

  task automatic refresh();
    real now, previous;
    logic was_tracking;
    now = $realtime;
    previous = settled(now);
    was_tracking = top_held;

    // bottom plates, the N drivers wired the other way round
    if (sample_in === 1'b1)
      side_terms(now);
    for (int i = 0; i < DUMMY; i++) begin
      if (hi[i] === 1'b1 && lo[i] === 1'b1)
        contention++;
      if (hi[i] === 1'b1) begin
        bottom[P][i] = vref;
        bottom[N][i] = 0.0;
      end else if (lo[i] === 1'b1) begin
        bottom[P][i] = 0.0;
        bottom[N][i] = vref;
      end else if (i <= 10 && sample_in === 1'b1) begin
        bottom[P][i] = tracked(P, bottom[P][i]);
        bottom[N][i] = tracked(N, bottom[N][i]);
      end
    end
    bottom[P][DUMMY] = sample_in === 1'b1 ? tracked(P, bottom[P][DUMMY]) : 0.0;
    bottom[N][DUMMY] = sample_in === 1'b1 ? tracked(N, bottom[N][DUMMY]) : 0.0;
    advance(now);

    // sampling instant: the top-plate charge is frozen, with its kT/C noise
    if (sample_top !== 1'b0 || was_tracking)
      for (int side = 0; side < 2; side++) begin
        for (int i = 0; i <= DUMMY; i++)
          held[side][i] = bottom[side][i];
        charge[side] = 0.0;
        if (noise_on && sample_top === 1'b0)
          charge[side] = gaussian() * $sqrt(BOLTZMANN * (temp_c + 273.15) * total(side));
      end
    top_held = sample_top !== 1'b0;

    balance();

    // several changes in one time step count as one DAC step
    settle_error = top_held ? 0.0 : previous - target;
    settle_time = now;
    track_time = now;
  endtask

  always @(hi, lo, sample_in, sample_top)
    refresh();

  // input updates, after the plates have tracked the value held before
  always @(vip) begin
    if (sample_in === 1'b1) refresh();
    input_interval[P] = $realtime - input_time[P];
    input_slope[P] = input_interval[P] > 0.0 ? (vip - input_value[P]) / input_interval[P] : 0.0;
    input_value[P] = vip;
    input_time[P] = $realtime;
  end

  always @(vin) begin
    if (sample_in === 1'b1) refresh();
    input_interval[N] = $realtime - input_time[N];
    input_slope[N] = input_interval[N] > 0.0 ? (vin - input_value[N]) / input_interval[N] : 0.0;
    input_value[N] = vin;
    input_time[N] = $realtime;
  end

  always @(negedge clk) begin
    real difference;
    advance($realtime);
    balance();
    difference = settled($realtime) - offset_v;
    if (noise_on)
      difference += gaussian() * noise_v;
    decisions++;
    decision = difference > 0.0;
  end

  // latch output, 1 ns after the falling edge that changed the decision
  always @(decision)
    #1 comp <= decision;

endmodule
