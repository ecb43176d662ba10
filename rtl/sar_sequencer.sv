// Calibration and conversion sequencer of the SAR converter.
module sar_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       comp,
  output logic       sample,
  output logic       reset,
  output logic       strobe,
  output logic [4:0] trim,
  output logic       trim_half,
  output logic [7:0] pos_even_tap,
  output logic [8:0] pos_even_seg,
  output logic [7:0] pos_odd_tap,
  output logic [8:0] pos_odd_seg,
  output logic [7:0] neg_even_tap,
  output logic [8:0] neg_even_seg,
  output logic [7:0] neg_odd_tap,
  output logic [8:0] neg_odd_seg,
  output logic [3:0] pos_group_even,
  output logic [3:0] pos_group_odd,
  output logic [3:0] neg_group_even,
  output logic [3:0] neg_group_odd,
  output logic [9:0] code,
  output logic       done,
  output logic       cal_done
);

  localparam logic [9:0] FIRST_TRIAL = 10'd512;
  localparam logic [4:0] LAST_PHASE  = 5'd19;
  localparam logic [4:0] OPEN_PHASE  = 5'd9;
  localparam logic [7:0] FIRST_INDEX = 8'd64;  // both sides at code 512

  // DECODE FUNCTIONS

  // The even tap of lo and hi sits at j = (lo + 1) / 2, the odd one at j = lo / 2
  function automatic logic [6:0] even_position(input logic [7:0] index);
    return 7'((index + 8'd1) >> 1);
  endfunction

  function automatic logic [6:0] odd_position(input logic [7:0] index);
    return 7'(index >> 1);
  endfunction

  // Segment and tap lines of position j
  function automatic logic [16:0] select_lines(input logic [6:0] j);
    return {9'd1 << j[6:3], 8'd1 << j[2:0]};
  endfunction

  // Groups on the even bus, given which groups go to hi
  function automatic logic [3:0] even_groups(input logic low_odd, input logic [3:0] to_high);
    return low_odd ? to_high : ~to_high;
  endfunction

  // RESET SYNCHRONISER

  logic [1:0] reset_sync;
  logic       core_rst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // ENABLE SYNCHRONISER

  logic [1:0] en_sync;

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) en_sync <= 2'b00;
    else             en_sync <= {en_sync[0], en};

  // STATE

  logic       calibrating;
  logic [2:0] cal_bit;          // trim bit under trial
  logic [1:0] cal_repeat;       // strobes done on that bit
  logic [1:0] cal_cycle;        // 0 reset, 1 open, 2 strobe
  logic [1:0] cal_votes;        // comp = 1 count of a majority bit
  logic [4:0] phase;            // frame cycle, 0 to 19
  logic [9:0] result;           // bits kept so far
  logic [9:0] trial_bit;

  logic       track;            // sample, half a cycle early
  logic       track_negedge;
  logic       strobe_armed;     // strobe in the low half of this cycle
  logic       strobe_posedge;
  logic       strobe_negedge;

  // NEXT STATE

  logic       next_calibrating;
  logic [2:0] next_cal_bit;
  logic [1:0] next_cal_repeat;
  logic [1:0] next_cal_cycle;
  logic [1:0] next_cal_votes;
  logic [4:0] next_trim;
  logic [4:0] next_phase;
  logic [9:0] next_result;
  logic [9:0] next_trial_bit;
  logic [9:0] next_code;
  logic       next_done;
  logic       next_cal_done;
  logic       next_track;
  logic       next_reset;
  logic       next_strobe_armed;
  logic       next_groups_on;
  logic [9:0] dac_code;

  logic       majority_bit;
  logic       keep;
  logic [4:0] trial_mask;

  always_comb begin
    next_calibrating  = calibrating;
    next_cal_bit      = cal_bit;
    next_cal_repeat   = cal_repeat;
    next_cal_cycle    = cal_cycle;
    next_cal_votes    = cal_votes;
    next_trim         = trim;
    next_phase        = phase;
    next_result       = result;
    next_trial_bit    = trial_bit;
    next_code         = code;
    next_done         = 1'b0;
    next_cal_done     = cal_done;
    next_track        = track;
    next_reset        = reset;
    next_strobe_armed = 1'b0;
    next_groups_on    = 1'b0;
    majority_bit      = cal_bit < 3'd2;
    trial_mask        = 5'd1 << cal_bit;
    keep              = 1'b0;

    if (calibrating) begin
      // CALIBRATION
      // Both arrays stay on code 512 with the sample switches open, so the
      // comparator sees its own offset only.
      next_groups_on = 1'b1;
      case (cal_cycle)
        2'd0: begin
          next_reset     = 1'b0;
          next_cal_cycle = 2'd1;
        end
        2'd1: begin
          next_strobe_armed = 1'b1;
          next_cal_cycle    = 2'd2;
        end
        default: begin
          next_cal_cycle = 2'd0;
          next_reset     = 1'b1;
          // comp = 1 puts the trip point below zero, so the trial bit stays.
          // The last two bits take the majority of three strobes, always
          // all three, so that the cycle count does not depend on noise.
          keep = majority_bit ? (cal_votes + {1'b0, comp}) >= 2'd2 : comp;

          if (!majority_bit || cal_repeat == 2'd2) begin
            // Bit settled
            next_trim       = keep ? trim : trim & ~trial_mask;
            next_cal_repeat = 2'd0;
            next_cal_votes  = 2'd0;
            if (cal_bit == 3'd0) begin
              next_calibrating = 1'b0;
              next_cal_done    = 1'b1;
              next_track       = 1'b1;
              next_groups_on   = 1'b0;
              next_phase       = 5'd0;
            end else begin
              next_cal_bit = cal_bit - 3'd1;
              next_trim    = next_trim | (trial_mask >> 1);
            end
          end else begin
            next_cal_repeat = cal_repeat + 2'd1;
            next_cal_votes  = cal_votes + {1'b0, comp};
          end
        end
      endcase
    end else if (phase == LAST_PHASE) begin
      // LAST DECISION AND TRACK
      next_code      = comp ? result : result | trial_bit;
      next_done      = 1'b1;
      next_phase     = 5'd0;
      next_result    = 10'd0;
      next_trial_bit = FIRST_TRIAL;
      next_track     = 1'b1;
      next_reset     = 1'b1;
    end else if (phase == 5'd0 && !en_sync[1]) begin
      // IDLE IN TRACK
      next_track = 1'b1;
      next_reset = 1'b1;
    end else if (phase < OPEN_PHASE - 5'd1) begin
      next_phase = phase + 5'd1;
    end else if (phase == OPEN_PHASE - 5'd1) begin
      // OPEN TOP PLATES
      next_phase = OPEN_PHASE;
      next_reset = 1'b0;
      next_track = 1'b0;
    end else if (phase == OPEN_PHASE) begin
      // MSB TRIAL
      next_phase        = phase + 5'd1;
      next_groups_on    = 1'b1;
      next_strobe_armed = 1'b1;
    end else begin
      // SUCCESSIVE APPROXIMATION
      next_phase        = phase + 5'd1;
      next_result       = comp ? result : result | trial_bit;
      next_trial_bit    = trial_bit >> 1;
      next_groups_on    = 1'b1;
      next_strobe_armed = 1'b1;
    end

    dac_code = next_result | next_trial_bit;
  end

  // POSITIVE-EDGE REGISTERS

  logic [7:0] next_positive;    // lo tap index, 0 to 128
  logic [7:0] next_negative;
  logic [3:0] positive_high;
  logic [3:0] negative_high;

  assign next_positive = {1'b0, dac_code[9:3]} + {7'd0, dac_code[2]};
  assign next_negative = {1'b0, dac_code[9:3]};
  assign positive_high = {2'b00, dac_code[0], 1'b0};
  assign negative_high = {3'b000, dac_code[1]};

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      calibrating    <= 1'b1;
      cal_bit        <= 3'd4;
      cal_repeat     <= 2'd0;
      cal_cycle      <= 2'd0;
      cal_votes      <= 2'd0;
      trim           <= 5'b10000;
      phase          <= 5'd0;
      result         <= 10'd0;
      trial_bit      <= FIRST_TRIAL;
      code           <= 10'd0;
      done           <= 1'b0;
      cal_done       <= 1'b0;
      track          <= 1'b0;
      reset          <= 1'b1;
      strobe_armed   <= 1'b0;
      {pos_even_seg, pos_even_tap} <= select_lines(even_position(FIRST_INDEX));
      {pos_odd_seg, pos_odd_tap}   <= select_lines(odd_position(FIRST_INDEX));
      {neg_even_seg, neg_even_tap} <= select_lines(even_position(FIRST_INDEX));
      {neg_odd_seg, neg_odd_tap}   <= select_lines(odd_position(FIRST_INDEX));
      pos_group_even <= 4'b1111;
      pos_group_odd  <= 4'b0000;
      neg_group_even <= 4'b1111;
      neg_group_odd  <= 4'b0000;
    end else begin
      calibrating    <= next_calibrating;
      cal_bit        <= next_cal_bit;
      cal_repeat     <= next_cal_repeat;
      cal_cycle      <= next_cal_cycle;
      cal_votes      <= next_cal_votes;
      trim           <= next_trim;
      phase          <= next_phase;
      result         <= next_result;
      trial_bit      <= next_trial_bit;
      code           <= next_code;
      done           <= next_done;
      cal_done       <= next_cal_done;
      track          <= next_track;
      reset          <= next_reset;
      strobe_armed   <= next_strobe_armed;
      {pos_even_seg, pos_even_tap} <= select_lines(even_position(next_positive));
      {pos_odd_seg, pos_odd_tap}   <= select_lines(odd_position(next_positive));
      {neg_even_seg, neg_even_tap} <= select_lines(even_position(next_negative));
      {neg_odd_seg, neg_odd_tap}   <= select_lines(odd_position(next_negative));
      pos_group_even <= next_groups_on ? even_groups(next_positive[0], positive_high) : 4'b0000;
      pos_group_odd  <= next_groups_on ? ~even_groups(next_positive[0], positive_high) : 4'b0000;
      neg_group_even <= next_groups_on ? even_groups(next_negative[0], negative_high) : 4'b0000;
      neg_group_odd  <= next_groups_on ? ~even_groups(next_negative[0], negative_high) : 4'b0000;
    end

  // HALF TRIM STEP
  // The search keeps a bit on comp = 1 and so ends just below zero. One more
  // trim unit from cal_done on moves the residual by half a step, onto zero.
  assign trim_half = cal_done;

  // DUAL-EDGE OUTPUTS
  // sample rises and falls at falling edges, half a cycle after track. The
  // groups leave the buses at the rising edge that starts tracking, so the
  // input never meets a ladder bus. strobe rises at a falling edge and falls
  // at a rising one, built from one flop per edge, and only one of the two
  // flops changes at any edge, so it cannot glitch.

  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) strobe_posedge <= 1'b0;
    else             strobe_posedge <= strobe_negedge;

  always_ff @(negedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      track_negedge  <= 1'b0;
      strobe_negedge <= 1'b0;
    end else begin
      track_negedge  <= track;
      strobe_negedge <= strobe_posedge ^ strobe_armed;
    end

  assign sample = track_negedge;
  assign strobe = strobe_posedge ^ strobe_negedge;

endmodule
