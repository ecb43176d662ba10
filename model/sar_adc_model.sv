// Real-number model of the SAR converter around its RTL sequencer.
`timescale 1ns / 1ps

module sar_adc_analog (
  input  real        vinp,
  input  real        vinn,
  input  real        vinp_slope,
  input  real        vinn_slope,
  input  logic       clk,
  input  logic       sample,
  input  logic       reset,
  input  logic       strobe,
  input  logic [4:0] trim,
  input  logic       trim_half,
  input  logic [7:0] pos_even_tap,
  input  logic [8:0] pos_even_seg,
  input  logic [7:0] pos_odd_tap,
  input  logic [8:0] pos_odd_seg,
  input  logic [7:0] neg_even_tap,
  input  logic [8:0] neg_even_seg,
  input  logic [7:0] neg_odd_tap,
  input  logic [8:0] neg_odd_seg,
  input  logic [3:0] pos_group_even,
  input  logic [3:0] pos_group_odd,
  input  logic [3:0] neg_group_even,
  input  logic [3:0] neg_group_odd,
  output logic       comp
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real PI = 3.14159265358979;
  localparam int  FIRST_NODE = 63;
  localparam int  LAST_NODE = 193;
  localparam int  LEAK_POINTS = 9;
  localparam int  NAMES = 22;

  // PARAMETERS
  // Side index 0 is the positive side, 1 the negative side.
  real temperature;
  real ladder [2][FIRST_NODE:LAST_NODE];
  real reset_level [2];
  real group_cap [2][4];
  real top_cap [2];
  real trip_base;
  real trip_bit [5];
  real trip_half;
  real trip_cubic;                // V per unit cubed, the trip point's bow over the trim range
  real noise_comparator;
  real noise_dac;
  real decision_time;
  real regeneration_tau;
  real tracking_tau [2][3];
  real leak_difference [LEAK_POINTS];
  real leak [2][LEAK_POINTS];

  // DERIVED
  real    total_cap [2];     // groups and top, F
  real    group_total [2];   // groups only, F
  real    sampled_noise [2]; // kT/C on the top plate, V rms
  real    trip;              // comparator trip point at the trim it sees, V
  bit     leaking;           // any leak entry not zero

  // STATE
  real    charge [2];        // top-plate charge, frozen when the reset opens
  real    plate_sum [2];     // sum of group capacitance times bottom-plate voltage
  real    held [2];          // bottom-plate voltage of the groups on no bus
  real    mask_cap [2][16];  // capacitance of each set of groups
  real    bus_level [2][2];  // [side][0 even, 1 odd]
  bit     stale;             // switch lines changed since the last plate sum
  bit     bus_clean [2][2];  // one segment and one tap line set
  int     line_position [512]; // position of the one line set, -1 for none or several
  real    last_update;       // time of the last droop step, ns
  real    leak_rate [2];     // leak current at the last plate difference, A
  real    last_rise;         // time of the last rising clock edge, ns
  logic [63:0] state;        // noise generator
  int     decisions;
  int     metastable;
  int     decode_faults;

  // PARAMETER FILE
  // Each entry is flagged as read, so that a missing one stops the run.

  function automatic string entry_name(input int number);
    case (number)
      0:  return "temperature";
      1:  return "ladder_pos";
      2:  return "ladder_neg";
      3:  return "reset_pos";
      4:  return "reset_neg";
      5:  return "group_pos";
      6:  return "group_neg";
      7:  return "top_pos";
      8:  return "top_neg";
      9:  return "trip_base";
      10: return "trip_bit";
      11: return "trip_half";
      12: return "noise_comparator";
      13: return "noise_dac";
      14: return "decision_time";
      15: return "regeneration_tau";
      16: return "tracking_tau_pos";
      17: return "tracking_tau_neg";
      18: return "leak_difference";
      19: return "leak_pos";
      20: return "leak_neg";
      21: return "trip_cubic";
      default: return "";
    endcase
  endfunction

  function automatic int name_number(input string name);
    for (int number = 0; number < NAMES; number++)
      if (name == entry_name(number)) return number;
    return -1;
  endfunction

  function automatic int first_index(input int number);
    return (number == 1 || number == 2) ? FIRST_NODE : 0;
  endfunction

  function automatic int last_index(input int number);
    case (number)
      1, 2:       return LAST_NODE;
      5, 6:       return 3;
      10:         return 4;
      16, 17:     return 2;
      18, 19, 20: return LEAK_POINTS - 1;
      default:    return 0;
    endcase
  endfunction

  bit seen [NAMES][0:LAST_NODE];

  task automatic store(input int number, input int index, input real value);
    case (number)
      0:  temperature = value;
      1:  ladder[0][index] = value;
      2:  ladder[1][index] = value;
      3:  reset_level[0] = value;
      4:  reset_level[1] = value;
      5:  group_cap[0][index] = value;
      6:  group_cap[1][index] = value;
      7:  top_cap[0] = value;
      8:  top_cap[1] = value;
      9:  trip_base = value;
      10: trip_bit[index] = value;
      11: trip_half = value;
      12: noise_comparator = value;
      13: noise_dac = value;
      14: decision_time = value;
      15: regeneration_tau = value;
      16: tracking_tau[0][index] = value;
      17: tracking_tau[1][index] = value;
      18: leak_difference[index] = value;
      19: leak[0][index] = value;
      20: leak[1][index] = value;
      21: trip_cubic = value;
      default: ;
    endcase
  endtask

  task automatic read_parameters(input string path);
    int    handle, count, number, index, line_number;
    string line, name;
    real   value;

    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, handle) > 0) begin
      line_number++;
      count = $sscanf(line, "%s %d %f", name, index, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 3) $fatal(1, "%s line %0d: expected 'name index value'", path, line_number);
      number = name_number(name);
      if (number < 0) $fatal(1, "%s line %0d: unknown entry %s", path, line_number, name);
      if (index < first_index(number) || index > last_index(number))
        $fatal(1, "%s line %0d: index %0d of %s out of range", path, line_number, index, name);
      if (seen[number][index]) $fatal(1, "%s line %0d: %s %0d given twice", path, line_number, name, index);
      store(number, index, value);
      seen[number][index] = 1;
    end
    $fclose(handle);

    for (number = 0; number < NAMES; number++)
      for (index = first_index(number); index <= last_index(number); index++)
        if (!seen[number][index]) $fatal(1, "%s: entry %s %0d is missing", path, entry_name(number), index);
    for (index = 1; index < LEAK_POINTS; index++)
      if (leak_difference[index] <= leak_difference[index - 1])
        $fatal(1, "%s: leak_difference must ascend", path);
    for (index = 0; index < 2; index++)
      if (temperature <= 0 || top_cap[index] < 0 || sampled_cap(index) <= 0)
        $fatal(1, "%s: temperature and capacitances must be positive", path);
  endtask

  // NOISE GENERATOR
  // xorshift64* gives two 32-bit uniforms a step, and Box-Muller turns them
  // into a pair of normal numbers, the second kept for the next call.

  real spare;
  bit  spare_ready;

  function automatic real uniform();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    logic [63:0] word;
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    word = state * 64'h2545F4914F6CDD1D;
    radius = $sqrt(-2.0 * $ln((real'(word[63:32]) + 0.5) / 4294967296.0));
    angle = 2.0 * PI * real'(word[31:0]) / 4294967296.0;
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // TRANSFER
  // Icarus spends about a microsecond on each function call, so the paths
  // taken at every decision are written out inline rather than in small
  // functions.

  function automatic real sampled_cap(input int side);
    return group_cap[side][0] + group_cap[side][1] + group_cap[side][2] + group_cap[side][3] + top_cap[side];
  endfunction

  // Sampled level behind the tracking lag. The time constant is given at
  // 0.3, 0.6 and 0.9 V and held beyond.
  function automatic real input_level(input int side);
    real level, slope, position, tau;
    level = side == 0 ? vinp : vinn;
    slope = side == 0 ? vinp_slope : vinn_slope;
    position = (level - 0.3) / 0.3;
    if (position <= 0.0) tau = tracking_tau[side][0];
    else if (position >= 2.0) tau = tracking_tau[side][2];
    else if (position < 1.0) tau = tracking_tau[side][0] + position * (tracking_tau[side][1] - tracking_tau[side][0]);
    else tau = tracking_tau[side][1] + (position - 1.0) * (tracking_tau[side][2] - tracking_tau[side][1]);
    return level - tau * slope;
  endfunction

  function automatic real leak_current(input int side, input real difference);
    int i;
    if (difference <= leak_difference[0]) return leak[side][0];
    for (i = 1; i < LEAK_POINTS; i++)
      if (difference <= leak_difference[i])
        return leak[side][i - 1] + (difference - leak_difference[i - 1]) *
               (leak[side][i] - leak[side][i - 1]) / (leak_difference[i] - leak_difference[i - 1]);
    return leak[side][LEAK_POINTS - 1];
  endfunction

  // Each trim bit moves the trip point by its own weight from code 0. Bits
  // switched in together move it by less, because the trip point bows with the
  // imbalance of trim units between the latch nodes, x = 2 U - 31 for U units
  // switched (2^b a bit, half a unit for trim_half). A cubic bow c x^3 gives
  // c (8 (U^3 - sum u^3) - 372 (U^2 - sum u^2)) beyond the sum of the weights.
  function automatic real trip_point(input logic [4:0] code, input logic half);
    real level, units, cubes, squares, unit;
    level = trip_base;
    units = 0.0;
    cubes = 0.0;
    squares = 0.0;
    for (int b = 0; b < 6; b++) begin
      if (b < 5 ? code[b] : half) begin
        unit = b < 5 ? real'(1 << b) : 0.5;
        level += b < 5 ? trip_bit[b] : trip_half;
        units += unit;
        cubes += unit * unit * unit;
        squares += unit * unit;
      end
    end
    return level + trip_cubic * (8.0 * (units * units * units - cubes) - 372.0 * (units * units - squares));
  endfunction

  // Ladder node on a bus. Tap position j is tap index 2j on the even set and
  // 2j + 1 on the odd set. A bus with several lines set reads the mean of the
  // nodes it touches, and one with none keeps its last level.
  function automatic real bus_voltage(input int side, input int odd, input logic [8:0] segment,
                                      input logic [7:0] tap, input real previous);
    int  s, t, count, node;
    real sum;
    s = line_position[segment];
    t = line_position[{1'b0, tap}];
    bus_clean[side][odd] = s >= 0 && t >= 0;
    if (s >= 0 && t >= 0)
      return ladder[side][side == 0 ? 64 + 2 * (8 * s + t) + odd : 192 - 2 * (8 * s + t) - odd];
    count = 0;
    sum = 0.0;
    for (s = 0; s < 9; s++)
      for (t = 0; t < 8; t++)
        if (segment[s] && tap[t]) begin
          node = side == 0 ? 64 + 2 * (8 * s + t) + odd : 192 - 2 * (8 * s + t) - odd;
          if (node < FIRST_NODE || node > LAST_NODE) continue;
          sum += ladder[side][node];
          count++;
        end
    return count == 0 ? previous : sum / count;
  endfunction

  // Every group on exactly one bus, and every bus in use on one node, the
  // switch lines settled
  function automatic bit decode_clean();
    return (pos_group_even == 0 || bus_clean[0][0]) && (pos_group_odd == 0 || bus_clean[0][1]) &&
           (neg_group_even == 0 || bus_clean[1][0]) && (neg_group_odd == 0 || bus_clean[1][1]) &&
           (pos_group_even ^ pos_group_odd) == 4'hf && (neg_group_even ^ neg_group_odd) == 4'hf;
  endfunction

  // Bus levels and the plate sums, after any change of the switch lines. A
  // group on neither bus keeps its held level, one on both reads their mean.
  task automatic settle();
    logic [3:0] even, odd;
    if (!stale) return;
    bus_level[0][0] = bus_voltage(0, 0, pos_even_seg, pos_even_tap, bus_level[0][0]);
    bus_level[0][1] = bus_voltage(0, 1, pos_odd_seg, pos_odd_tap, bus_level[0][1]);
    bus_level[1][0] = bus_voltage(1, 0, neg_even_seg, neg_even_tap, bus_level[1][0]);
    bus_level[1][1] = bus_voltage(1, 1, neg_odd_seg, neg_odd_tap, bus_level[1][1]);
    even = pos_group_even;
    odd = pos_group_odd;
    plate_sum[0] = mask_cap[0][even & ~odd] * bus_level[0][0] + mask_cap[0][odd & ~even] * bus_level[0][1] +
                   mask_cap[0][even & odd] * (bus_level[0][0] + bus_level[0][1]) / 2.0 +
                   mask_cap[0][~(even | odd)] * held[0];
    even = neg_group_even;
    odd = neg_group_odd;
    plate_sum[1] = mask_cap[1][even & ~odd] * bus_level[1][0] + mask_cap[1][odd & ~even] * bus_level[1][1] +
                   mask_cap[1][even & odd] * (bus_level[1][0] + bus_level[1][1]) / 2.0 +
                   mask_cap[1][~(even | odd)] * held[1];
    stale = 0;
  endtask

  // Top-plate difference, the switch lines settled
  function automatic real plate_difference();
    if (reset) return reset_level[0] - reset_level[1];
    if (sample)
      return (charge[0] + group_total[0] * input_level(0)) / total_cap[0] -
             (charge[1] + group_total[1] * input_level(1)) / total_cap[1];
    return (charge[0] + plate_sum[0]) / total_cap[0] - (charge[1] + plate_sum[1]) / total_cap[1];
  endfunction

  // SAR search on the transfer equations, straight from the trial code, at
  // the trim in use. It has no noise, droop or tracking lag.
  function automatic int expected_code(input real vinp, input real vinn);
    int  code, trial, bit_index, low [2];
    real plate [2], difference, level [2], high_level [2];
    logic [3:0] to_high [2];

    code = 0;
    for (bit_index = 9; bit_index >= 0; bit_index--) begin
      trial = code | (1 << bit_index);
      low[0] = (trial >> 3) + ((trial >> 2) & 1);
      low[1] = trial >> 3;
      to_high[0] = {2'b00, trial[0], 1'b0};
      to_high[1] = {3'b000, trial[1]};
      level[0] = ladder[0][64 + low[0]];
      high_level[0] = ladder[0][65 + low[0]];
      level[1] = ladder[1][192 - low[1]];
      high_level[1] = ladder[1][191 - low[1]];
      for (int side = 0; side < 2; side++) begin
        plate[side] = reset_level[side] * total_cap[side];
        for (int g = 0; g < 4; g++)
          plate[side] += group_cap[side][g] * ((to_high[side][g] ? high_level[side] : level[side]) -
                                               (side == 0 ? vinp : vinn));
        plate[side] /= total_cap[side];
      end
      difference = plate[0] - plate[1] - trip_point(trim, trim_half);
      if (!(difference > 0.0)) code = trial;
    end
    return code;
  endfunction

  // START
  initial begin
    string path;
    int    seed;
    int    quiet;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=PATH given");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("quiet=%d", quiet)) quiet = 0;
    read_parameters(path);
    // QUIET RUN
    // No comparator, DAC or kT/C noise, for the model's noise-free codes. The
    // draws are still taken, so the generator stays in step with a noisy run.
    if (quiet) begin
      noise_comparator = 0.0;
      noise_dac = 0.0;
    end
    leaking = 0;
    for (int side = 0; side < 2; side++) begin
      group_total[side] = group_cap[side][0] + group_cap[side][1] + group_cap[side][2] + group_cap[side][3];
      total_cap[side] = sampled_cap(side);
      sampled_noise[side] = quiet ? 0.0 : $sqrt(BOLTZMANN * temperature / total_cap[side]);
      for (int i = 0; i < LEAK_POINTS; i++) if (leak[side][i] != 0.0) leaking = 1;
      charge[side] = 0.0;
      bus_level[side][0] = ladder[side][128];
      bus_level[side][1] = ladder[side][128];
      held[side] = ladder[side][128];
      for (int mask = 0; mask < 16; mask++) begin
        mask_cap[side][mask] = 0.0;
        for (int g = 0; g < 4; g++) if (mask[g]) mask_cap[side][mask] += group_cap[side][g];
      end
    end

    state = 64'h9E3779B97F4A7C15 ^ (64'(seed) * 64'hBF58476D1CE4E5B9);
    if (state == 0) state = 64'h9E3779B97F4A7C15;
    spare_ready = 0;
    repeat (8) void'(uniform());

    last_update = 0.0;
    last_rise = 0.0;
    decisions = 0;
    metastable = 0;
    decode_faults = 0;
    comp = 1'b0;
    trip = trip_point(trim, trim_half);
    stale = 1;
    // a table rather than $onehot, whose every call is a VPI round trip
    for (int lines = 0; lines < 512; lines++) line_position[lines] = -1;
    for (int k = 0; k < 9; k++) line_position[1 << k] = k;
  end

  always @(trim or trim_half) trip = trip_point(trim, trim_half);

  // SWITCH LINES
  always @(pos_even_seg or pos_even_tap or pos_odd_seg or pos_odd_tap or
           neg_even_seg or neg_even_tap or neg_odd_seg or neg_odd_tap or
           pos_group_even or pos_group_odd or neg_group_even or neg_group_odd)
    stale = 1;

  // HELD BOTTOM PLATES
  // Groups float from the sample switches opening until they meet the buses.
  // The top plate is only read once every group is driven again, so the held
  // level needs no coupling from the top plate.
  always @(negedge sample) begin
    held[0] = input_level(0);
    held[1] = input_level(1);
    stale = 1;
  end

  // SAMPLING
  // The top plate holds its charge from the moment its reset opens, which is
  // the sampling instant of the input as well. kT/C is one draw per plate.
  always @(negedge reset) begin
    settle();
    for (int side = 0; side < 2; side++)
      charge[side] = total_cap[side] * (reset_level[side] + sampled_noise[side] * normal()) -
                     (sample ? group_total[side] * input_level(side) : plate_sum[side]);
    last_update = $realtime;
    if (leaking) begin
      leak_rate[0] = leak_current(0, plate_difference());
      leak_rate[1] = leak_current(1, plate_difference());
    end
  end

  // DROOP
  // Leak current follows the plate difference, which moves only when the DAC
  // does at a rising edge. Each strobe integrates the time since the last one
  // in two parts: the old difference up to that edge, the present one after it.
  task automatic droop();
    real now, difference;
    now = $realtime;
    if (last_rise > last_update) begin
      charge[0] -= leak_rate[0] * (last_rise - last_update) * 1e-9;
      charge[1] -= leak_rate[1] * (last_rise - last_update) * 1e-9;
      last_update = last_rise;
    end
    difference = plate_difference();
    leak_rate[0] = leak_current(0, difference);
    leak_rate[1] = leak_current(1, difference);
    charge[0] -= leak_rate[0] * (now - last_update) * 1e-9;
    charge[1] -= leak_rate[1] * (now - last_update) * 1e-9;
    last_update = now;
  endtask

  always @(posedge clk) last_rise = $realtime;

  // COMPARATOR
  // A decision slower than the strobe's half cycle is metastable, and the
  // capturing edge then sees a random level.
  always @(posedge strobe) begin
    real difference, half_period, time_to_decide;
    logic decision;
    settle();
    if (leaking && !reset) droop();
    difference = plate_difference() - trip + noise_comparator * normal() + noise_dac * normal();
    decisions++;
    if (!decode_clean()) decode_faults++;
    decision = difference > 0.0;
    half_period = ($realtime - last_rise) * 1e-9;
    if (difference == 0.0) time_to_decide = 1.0;
    else time_to_decide = decision_time + regeneration_tau * $ln(1e-3 / (difference < 0 ? -difference : difference));
    if (time_to_decide < 0.0) time_to_decide = 0.0;
    if (half_period <= 0.0 || time_to_decide >= half_period) begin
      metastable++;
      decision = uniform() >= 0.5;
      time_to_decide = half_period / 2.0;
    end
    comp <= #(time_to_decide * 1e9) decision;
  end

endmodule

module sar_adc_model (
  input  real        vinp,
  input  real        vinn,
  input  real        vinp_slope,
  input  real        vinn_slope,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  output logic [9:0] code,
  output logic       done,
  output logic       cal_done
);

  logic       comp;
  logic       sample;
  logic       reset;
  logic       strobe;
  logic [4:0] trim;
  logic       trim_half;
  logic [7:0] pos_even_tap;
  logic [8:0] pos_even_seg;
  logic [7:0] pos_odd_tap;
  logic [8:0] pos_odd_seg;
  logic [7:0] neg_even_tap;
  logic [8:0] neg_even_seg;
  logic [7:0] neg_odd_tap;
  logic [8:0] neg_odd_seg;
  logic [3:0] pos_group_even;
  logic [3:0] pos_group_odd;
  logic [3:0] neg_group_even;
  logic [3:0] neg_group_odd;

  sar_sequencer sequencer (.*);

  sar_adc_analog analog (.*);

endmodule
