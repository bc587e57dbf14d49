// IIP2 trim search of kokanee-quad. We measure the IM2 phasor at code zero and with each knob
// at half scale, which gives both knobs' leverage vectors, then decide both codes by an
// interleaved successive approximation on the signs of cross products with those vectors
// (dot products with its own vector for a knob whose partner is clamped at full scale).
// A jump in a reduced basis of the code lattice, a neighbour search on the squared magnitude
// and, from a full-scale edge, a walk inward on the predicted phasor finish the search, and
// the best code pair measured is kept.
module km_cal #(
  parameter int unsigned TIMEOUT = 2**20
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              start,
  output logic              meas_req,
  input  logic              meas_valid,
  input  logic signed [15:0] im2_i,
  input  logic signed [15:0] im2_q,
  output logic [6:0]        trim_load,
  output logic [6:0]        trim_phase,
  output logic              busy,
  output logic              done,
  output logic [1:0]        status
);

  localparam logic [1:0] STATUS_OK          = 2'd0;
  localparam logic [1:0] STATUS_RANGE       = 2'd1;
  localparam logic [1:0] STATUS_NO_LEVERAGE = 2'd2;
  localparam logic [1:0] STATUS_TIMEOUT     = 2'd3;

  localparam logic [4:0] MEASUREMENT_BUDGET = 5'd24;
  localparam logic [5:0] REDUCTION_STEPS    = 6'd32;

  // Normalised leverage vectors keep every component within +-255, so that the
  // no-leverage test fits the 20-bit multiplier.
  localparam logic signed [17:0] NORM_LIMIT = 18'sd255;

  function automatic int timer_bits(input longint unsigned count);
    int bits;
    bits = 1;
    for (int k = 1; k < 63; k++)
      if ((64'd1 << k) < count) bits = k + 1;
    return bits;
  endfunction

  localparam int TIMER_BITS = timer_bits(TIMEOUT);
  localparam logic [TIMER_BITS-1:0] TIMER_LAST = TIMER_BITS'(TIMEOUT - 1);

  function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
    logic signed [6:0] negated;
    negated = -value;
    return value[6] ? {1'b1, negated[5:0]} : {1'b0, value[5:0]};
  endfunction

  function automatic logic signed [6:0] signed_code(input logic negative, input logic [5:0] magnitude);
    logic signed [6:0] positive;
    positive = {1'b0, magnitude};
    return negative ? -positive : positive;
  endfunction

  // Reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Product engine: one 20 x 20 multiplier, each operation a0 * b0 +- a1 * b1
  typedef enum logic [4:0] {
    OP_MAG, OP_C1, OP_C2, OP_D1, OP_D2, OP_DET, OP_P, OP_Q,
    OP_V11, OP_V22, OP_V12, OP_VDET, OP_TEST, OP_N1, OP_N2, OP_JX, OP_JY, OP_WALK
  } op_t;

  typedef enum logic [2:0] {
    JOB_READ, JOB_LEVER, JOB_NORM, JOB_REDUCE, JOB_BABAI, JOB_JUMP, JOB_WALK
  } job_t;

  job_t        job;
  logic        job_start;
  job_t        job_next;
  logic        job_active;
  logic        job_done;
  logic [2:0]  job_index;
  logic [1:0]  term;
  op_t         op;
  logic [2:0]  job_last;

  logic signed [19:0] mul_a, mul_b;
  logic               subtract;
  logic signed [39:0] product;
  logic signed [41:0] accumulator;
  logic signed [41:0] res0, res1, res2, res3, res4;
  logic signed [41:0] op_result;

  // Datapath registers of the search
  logic signed [15:0] rd_i, rd_q, r0_i, r0_q, best_i, best_q;
  logic signed [16:0] l1_i, l1_q, l2_i, l2_q;
  logic signed [17:0] v1_i, v1_q, v2_i, v2_q;
  logic signed [9:0]  b1_1, b1_2, b2_1, b2_2;
  logic signed [6:0]  k1, k2;
  logic signed [25:0] trial_i, trial_q;
  logic signed [19:0] trial_low_i, trial_low_q;
  assign trial_low_i = trial_i[19:0];
  assign trial_low_q = trial_q[19:0];

  always_comb begin
    case (job)
      JOB_READ:   job_last = 3'd4;
      JOB_LEVER:  job_last = 3'd2;
      JOB_NORM:   job_last = 3'd3;
      JOB_REDUCE: job_last = 3'd2;
      JOB_BABAI:  job_last = 3'd2;
      JOB_WALK:   job_last = 3'd0;
      default:    job_last = 3'd1;
    endcase

    op = OP_MAG;
    case (job)
      JOB_READ:   case (job_index)
                    3'd0: op = OP_MAG;
                    3'd1: op = OP_C1;
                    3'd2: op = OP_C2;
                    3'd3: op = OP_D1;
                    default: op = OP_D2;
                  endcase
      JOB_LEVER:  case (job_index)
                    3'd0: op = OP_DET;
                    3'd1: op = OP_P;
                    default: op = OP_Q;
                  endcase
      JOB_NORM:   case (job_index)
                    3'd0: op = OP_VDET;
                    3'd1: op = OP_V11;
                    3'd2: op = OP_V22;
                    default: op = OP_TEST;
                  endcase
      JOB_REDUCE: case (job_index)
                    3'd0: op = OP_V11;
                    3'd1: op = OP_V22;
                    default: op = OP_V12;
                  endcase
      JOB_BABAI:  case (job_index)
                    3'd0: op = OP_N1;
                    3'd1: op = OP_N2;
                    default: op = OP_VDET;
                  endcase
      JOB_WALK:   op = OP_WALK;
      default:    if (job_index == 3'd0) op = OP_JX;
                  else op = OP_JY;
    endcase
  end

  // The no-leverage test reads the normalised det and norms back from the job's results.
  logic signed [19:0] test_det, test_norm1, test_norm2;
  assign test_det   = {res0[17:0], 2'b00};
  assign test_norm1 = res1[19:0];
  assign test_norm2 = res2[19:0];

  // Operands: term 0 gives a0 * b0, the later terms a1 * b1
  always_comb begin
    logic second;
    second = (term != 2'd0);
    mul_a = '0;
    mul_b = '0;
    subtract = 1'b0;
    case (op)
      OP_MAG:  begin mul_a = second ? rd_q : rd_i;  mul_b = second ? rd_q : rd_i; end
      OP_C1:   begin mul_a = second ? rd_q : rd_i;  mul_b = second ? l2_i : l2_q; subtract = 1'b1; end
      OP_C2:   begin mul_a = second ? l1_q : l1_i;  mul_b = second ? rd_i : rd_q; subtract = 1'b1; end
      OP_D1:   begin mul_a = second ? rd_q : rd_i;  mul_b = second ? l1_q : l1_i; end
      OP_D2:   begin mul_a = second ? rd_q : rd_i;  mul_b = second ? l2_q : l2_i; end
      OP_DET:  begin mul_a = second ? l1_q : l1_i;  mul_b = second ? l2_i : l2_q; subtract = 1'b1; end
      OP_P:    begin mul_a = second ? l1_q : l1_i;  mul_b = second ? l1_q : l1_i; end
      OP_Q:    begin mul_a = second ? l2_q : l2_i;  mul_b = second ? l2_q : l2_i; end
      OP_V11:  begin mul_a = second ? v1_q : v1_i;  mul_b = second ? v1_q : v1_i; end
      OP_V22:  begin mul_a = second ? v2_q : v2_i;  mul_b = second ? v2_q : v2_i; end
      OP_V12:  begin mul_a = second ? v1_q : v1_i;  mul_b = second ? v2_q : v2_i; end
      OP_VDET: begin mul_a = second ? v1_q : v1_i;  mul_b = second ? v2_i : v2_q; subtract = 1'b1; end
      // 16 det^2 - |v1|^2 |v2|^2
      OP_TEST: begin
        mul_a = second ? test_norm1 : test_det;
        mul_b = second ? test_norm2 : test_det;
        subtract = 1'b1;
      end
      OP_N1:   begin mul_a = second ? best_i : best_q; mul_b = second ? v2_q : v2_i; subtract = 1'b1; end
      OP_N2:   begin mul_a = second ? v1_i : v1_q;     mul_b = second ? best_q : best_i; subtract = 1'b1; end
      OP_JX:   begin mul_a = second ? k2 : k1;         mul_b = second ? b2_1 : b1_1; end
      OP_WALK: begin mul_a = second ? trial_low_q : trial_low_i; mul_b = mul_a; end
      default: begin mul_a = second ? k2 : k1;         mul_b = second ? b2_2 : b1_2; end
    endcase
  end

  assign op_result = subtract ? accumulator - product : accumulator + product;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      job <= JOB_READ;
      job_active <= 1'b0;
      job_done <= 1'b0;
      job_index <= '0;
      term <= '0;
      product <= '0;
      accumulator <= '0;
      res0 <= '0;
      res1 <= '0;
      res2 <= '0;
      res3 <= '0;
      res4 <= '0;
    end else begin
      job_done <= 1'b0;
      product <= mul_a * mul_b;
      if (job_start) begin
        job <= job_next;
        job_active <= 1'b1;
        job_index <= '0;
        term <= '0;
      end else if (job_active) begin
        case (term)
          2'd0: term <= 2'd1;
          2'd1: begin
            term <= 2'd2;
            accumulator <= product;
          end
          default: begin
            case (job_index)
              3'd0: res0 <= op_result;
              3'd1: res1 <= op_result;
              3'd2: res2 <= op_result;
              3'd3: res3 <= op_result;
              default: res4 <= op_result;
            endcase
            term <= 2'd0;
            if (job_index == job_last) begin
              job_active <= 1'b0;
              job_done <= 1'b1;
            end else begin
              job_index <= job_index + 3'd1;
            end
          end
        endcase
      end
    end

  // Search sequencer
  typedef enum logic [4:0] {
    S_IDLE, S_LAUNCH, S_WAIT, S_READ, S_STEP, S_LEVER, S_SHIFT, S_NORM, S_SIGNS,
    S_REDUCE, S_BABAI, S_ROUND, S_JUMP, S_LOCAL, S_WALK, S_WALK_EVAL, S_MEASURE_WALK, S_FINISH
  } state_t;

  // What the reading in flight is for
  typedef enum logic [3:0] {
    PH_ZERO, PH_LEVER1, PH_LEVER2, PH_CORNER, PH_SAR2, PH_SAR1, PH_RESULT, PH_JUMP, PH_LOCAL, PH_WALK
  } phase_t;

  state_t state;
  phase_t phase;

  logic                  start_seen;
  logic [TIMER_BITS-1:0] timer;
  logic [4:0]            count;
  logic signed [6:0]     code1, code2;
  logic [6:0]            saved_load, saved_phase;
  logic                  timed_out;

  logic                  det_negative, p_not_less, one_knob;
  logic                  negative1, negative2;
  logic [5:0]            magnitude1, magnitude2;
  logic [2:0]            bit_index;
  logic                  free2, free_negative, sign_pending;

  logic [31:0]           best_mag;
  logic signed [6:0]     best1, best2;
  logic [3:0]            best_j;

  logic [5:0]            reduce_count;
  logic                  reduce_last, hex_negative;

  logic [43:0]           round_num, round_den, round_sum;
  logic [5:0]            round_k;
  logic                  round_negative, round_second;

  logic signed [6:0]     centre1, centre2;
  logic [9:0]            skip;
  logic [3:0]            hex_j;

  logic                  walked, walk_knob2, walk_second, walk_moved;
  logic [1:0]            walk_step;
  logic [6:0]            walk_k;
  logic signed [7:0]     walk_j, trial_j;
  logic signed [25:0]    point_i, point_q;
  logic [41:0]           line_mag, walk_mag;
  logic signed [6:0]     walk1, walk2;

  // Reading decisions
  logic [31:0] read_mag;
  logic c1_zero, c2_zero, c1_negative, c2_negative;
  logic up1, down1, up2, down2;
  logic d1_negative, d1_positive, d2_negative, d2_positive;
  logic keep1, keep2;

  assign read_mag    = res0[31:0];
  assign c1_zero     = (res1 == '0);
  assign c2_zero     = (res2 == '0);
  assign c1_negative = res1[41];
  assign c2_negative = res2[41];
  assign up1         = !c1_zero && (c1_negative != det_negative);
  assign down1       = !c1_zero && (c1_negative == det_negative);
  assign up2         = !c2_zero && (c2_negative != det_negative);
  assign down2       = !c2_zero && (c2_negative == det_negative);
  assign d1_negative = res3[41];
  assign d1_positive = !res3[41] && (res3 != '0);
  assign d2_negative = res4[41];
  assign d2_positive = !res4[41] && (res4 != '0);
  assign keep1       = negative1 ? down1 : up1;
  assign keep2       = negative2 ? down2 : up2;

  logic free_down, free_up, keep_free;
  assign free_down = free2 ? d2_positive : d1_positive;
  assign free_up   = free2 ? d2_negative : d1_negative;
  assign keep_free = free_negative ? free_down : free_up;

  // Successive approximation trials and results
  logic [5:0]        bit_mask, next_mask;
  logic [5:0]        kept1, kept2, kept_free;
  logic signed [6:0] trial_free, result_free;
  assign bit_mask  = 6'd1 << bit_index;
  assign next_mask = 6'd1 << (bit_index - 3'd1);
  assign kept1     = keep1 ? (magnitude1 | bit_mask) : magnitude1;
  assign kept2     = keep2 ? (magnitude2 | bit_mask) : magnitude2;
  assign kept_free = keep_free ? (magnitude1 | bit_mask) : magnitude1;
  assign trial_free  = signed_code(free_negative, kept_free | next_mask);
  assign result_free = signed_code(free_negative, kept_free);

  // Reduced-basis neighbours, in order round the hexagon
  logic signed [10:0] sum_1, sum_2, step_1, step_2;
  assign sum_1 = hex_negative ? (b1_1 + b2_1) : (b2_1 - b1_1);
  assign sum_2 = hex_negative ? (b1_2 + b2_2) : (b2_2 - b1_2);

  // Neighbours 6 to 9 are unit steps of each knob. They are tried only at a full-scale
  // code, where the hexagon's steps that leave the range may include no step along the edge.
  always_comb
    case (hex_j)
      4'd0:    begin step_1 = b1_1; step_2 = b1_2; end
      4'd1:    begin step_1 = hex_negative ? sum_1 : b2_1;  step_2 = hex_negative ? sum_2 : b2_2; end
      4'd2:    begin step_1 = hex_negative ? b2_1 : sum_1;  step_2 = hex_negative ? b2_2 : sum_2; end
      4'd3:    begin step_1 = -b1_1; step_2 = -b1_2; end
      4'd4:    begin step_1 = hex_negative ? -sum_1 : -b2_1; step_2 = hex_negative ? -sum_2 : -b2_2; end
      4'd5:    begin step_1 = hex_negative ? -b2_1 : -sum_1; step_2 = hex_negative ? -b2_2 : -sum_2; end
      4'd6:    begin step_1 = 11'sd1;  step_2 = 11'sd0; end
      4'd7:    begin step_1 = -11'sd1; step_2 = 11'sd0; end
      4'd8:    begin step_1 = 11'sd0;  step_2 = 11'sd1; end
      default: begin step_1 = 11'sd0;  step_2 = -11'sd1; end
    endcase

  // A unit step that is one of the hexagon's was measured in the same round.
  function automatic logic same_step(input logic signed [10:0] x1, input logic signed [10:0] x2,
                                     input logic signed [10:0] y1, input logic signed [10:0] y2);
    return (x1 == y1 && x2 == y2) || (x1 == -y1 && x2 == -y2);
  endfunction

  logic on_edge, unit_step_new;
  assign on_edge = (centre1 == 7'sd63) || (centre1 == -7'sd63) || (centre2 == 7'sd63) || (centre2 == -7'sd63);
  assign unit_step_new = !same_step(step_1, step_2, 11'(b1_1), 11'(b1_2)) &&
                         !same_step(step_1, step_2, 11'(b2_1), 11'(b2_2)) &&
                         !same_step(step_1, step_2, sum_1, sum_2);

  logic signed [11:0] candidate1, candidate2;
  logic               candidate_ok;
  logic [9:0]         hex_valid;
  assign candidate1   = centre1 + step_1;
  assign candidate2   = centre2 + step_2;
  assign candidate_ok = (candidate1 >= -12'sd63) && (candidate1 <= 12'sd63) &&
                        (candidate2 >= -12'sd63) && (candidate2 <= 12'sd63);
  assign hex_valid    = one_knob ? 10'b0000001001 : {{4{on_edge && unit_step_new}}, 6'b111111};

  // After a move along neighbour m the neighbours m+2 to m+4 were measured in the last round.
  function automatic logic [9:0] measured_after(input logic [3:0] m);
    case (m)
      4'd0:    return 10'b0000011100;
      4'd1:    return 10'b0000111000;
      4'd2:    return 10'b0000110001;
      4'd3:    return 10'b0000100011;
      4'd4:    return 10'b0000000111;
      4'd5:    return 10'b0000001110;
      default: return 10'b0000000000;
    endcase
  endfunction

  // Basis reduction step
  logic               reduce_swap, reduce_step;
  logic signed [41:0] small_norm, dot12;
  logic signed [42:0] twice_dot;
  logic signed [17:0] keep_v1_i, keep_v1_q, keep_v2_i, keep_v2_q;
  logic signed [9:0]  keep_b1_1, keep_b1_2, keep_b2_1, keep_b2_2;
  logic signed [18:0] new_v2_i, new_v2_q;
  logic signed [10:0] new_b2_1, new_b2_2;
  logic               coefficients_fit;

  assign reduce_swap = (res1 < res0);
  assign small_norm  = reduce_swap ? res1 : res0;
  assign dot12       = res2;
  assign twice_dot   = dot12[41] ? -(dot12 <<< 1) : (dot12 <<< 1);
  assign keep_v1_i = reduce_swap ? v2_i : v1_i;
  assign keep_v1_q = reduce_swap ? v2_q : v1_q;
  assign keep_v2_i = reduce_swap ? v1_i : v2_i;
  assign keep_v2_q = reduce_swap ? v1_q : v2_q;
  assign keep_b1_1 = reduce_swap ? b2_1 : b1_1;
  assign keep_b1_2 = reduce_swap ? b2_2 : b1_2;
  assign keep_b2_1 = reduce_swap ? b1_1 : b2_1;
  assign keep_b2_2 = reduce_swap ? b1_2 : b2_2;
  assign new_v2_i  = dot12[41] ? keep_v2_i + keep_v1_i : keep_v2_i - keep_v1_i;
  assign new_v2_q  = dot12[41] ? keep_v2_q + keep_v1_q : keep_v2_q - keep_v1_q;
  assign new_b2_1  = dot12[41] ? keep_b2_1 + keep_b1_1 : keep_b2_1 - keep_b1_1;
  assign new_b2_2  = dot12[41] ? keep_b2_2 + keep_b1_2 : keep_b2_2 - keep_b1_2;
  assign coefficients_fit = (new_b2_1 >= -11'sd255) && (new_b2_1 <= 11'sd255) &&
                            (new_b2_2 >= -11'sd255) && (new_b2_2 <= 11'sd255);
  assign reduce_step = (twice_dot > {small_norm[41], small_norm}) && coefficients_fit && !reduce_last;

  // Rounding of a reduced-basis coordinate, 32 N / det
  logic [43:0] round_trial;
  logic [44:0] round_twice, round_limit;
  logic        round_keep;
  assign round_trial = round_sum + (round_den << bit_index);
  assign round_twice = {round_trial, 1'b0};
  assign round_limit = {1'b0, round_num} + {1'b0, round_den};
  assign round_keep  = (round_twice <= round_limit);

  function automatic logic [43:0] magnitude_of(input logic signed [41:0] value);
    logic signed [41:0] negated;
    negated = -value;
    return value[41] ? {2'b00, negated} : {2'b00, value};
  endfunction

  logic signed [11:0] jump_step1, jump_step2, jump1, jump2;
  logic               jump_ok;
  assign jump_step1 = res0[11:0];
  assign jump_step2 = res1[11:0];
  assign jump1   = best1 + jump_step1;
  assign jump2   = best2 + jump_step2;
  assign jump_ok = (res0 >= -42'sd126) && (res0 <= 42'sd126) && (res1 >= -42'sd126) && (res1 <= 42'sd126) &&
                   (jump1 >= -12'sd63) && (jump1 <= 12'sd63) && (jump2 >= -12'sd63) && (jump2 <= 12'sd63) &&
                   ((res0 != '0) || (res1 != '0));

  // Edge walk. With a code at full scale the clamped optimum can lie several codes inside
  // the edge, off every neighbour of the edge point, when the knobs are nearly parallel.
  // The clamped knob then steps inward line by line, the free knob's best step on each line
  // is found on the leverage vectors' prediction (in 1/32 LSB), and the best predicted
  // point is measured.
  localparam logic [1:0] WALK_CENTRE = 2'd0;
  localparam logic [1:0] WALK_UP     = 2'd1;
  localparam logic [1:0] WALK_DOWN   = 2'd2;
  localparam logic signed [25:0] WALK_LIMIT = 26'sd524287;

  logic signed [17:0] clamp_i, clamp_q, free_i, free_q;
  logic signed [6:0]  walk_clamped, walk_free;
  logic signed [7:0]  walk_trial_free, walk_inward;
  logic               trial_ok, trial_better, walk_last_line, walk_worth;
  logic [41:0]        walk_value, scaled_best;

  assign walk_clamped = walk_knob2 ? best2 : best1;
  assign walk_free    = walk_knob2 ? best1 : best2;
  assign clamp_i = walk_knob2 ? (best2[6] ? 18'(l2_i) : -18'(l2_i)) : (best1[6] ? 18'(l1_i) : -18'(l1_i));
  assign clamp_q = walk_knob2 ? (best2[6] ? 18'(l2_q) : -18'(l2_q)) : (best1[6] ? 18'(l1_q) : -18'(l1_q));
  assign free_i  = walk_knob2 ? 18'(l1_i) : 18'(l2_i);
  assign free_q  = walk_knob2 ? 18'(l1_q) : 18'(l2_q);
  assign walk_trial_free = 8'(walk_free) + trial_j;
  assign walk_inward = walk_clamped[6] ? 8'(walk_clamped) + 8'(walk_k) : 8'(walk_clamped) - 8'(walk_k);
  assign trial_ok = (walk_trial_free >= -8'sd63) && (walk_trial_free <= 8'sd63) &&
                    (trial_i <= WALK_LIMIT) && (trial_i >= -WALK_LIMIT) &&
                    (trial_q <= WALK_LIMIT) && (trial_q >= -WALK_LIMIT);
  assign walk_value     = res0;
  assign trial_better   = trial_ok && (walk_value < line_mag);
  assign walk_last_line = (walk_k == 7'd126);
  assign scaled_best    = {best_mag, 10'd0} + {1'b0, best_mag, 9'd0};
  assign walk_worth     = (walk_mag < scaled_best) && (walk1 != best1 || walk2 != best2);

  // Start on a rising edge only
  logic start_edge;
  assign start_edge = start && !start_seen;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= S_IDLE;
      phase <= PH_ZERO;
      start_seen <= 1'b1;
      meas_req <= 1'b0;
      trim_load <= '0;
      trim_phase <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      status <= STATUS_OK;
      timer <= '0;
      count <= '0;
      code1 <= '0;
      code2 <= '0;
      saved_load <= '0;
      saved_phase <= '0;
      timed_out <= 1'b0;
      job_start <= 1'b0;
      job_next <= JOB_READ;
      rd_i <= '0;
      rd_q <= '0;
      r0_i <= '0;
      r0_q <= '0;
      l1_i <= '0;
      l1_q <= '0;
      l2_i <= '0;
      l2_q <= '0;
      v1_i <= '0;
      v1_q <= '0;
      v2_i <= '0;
      v2_q <= '0;
      b1_1 <= '0;
      b1_2 <= '0;
      b2_1 <= '0;
      b2_2 <= '0;
      k1 <= '0;
      k2 <= '0;
      det_negative <= 1'b0;
      p_not_less <= 1'b0;
      one_knob <= 1'b0;
      negative1 <= 1'b0;
      negative2 <= 1'b0;
      magnitude1 <= '0;
      magnitude2 <= '0;
      bit_index <= '0;
      free2 <= 1'b0;
      free_negative <= 1'b0;
      sign_pending <= 1'b0;
      best_mag <= '0;
      best1 <= '0;
      best2 <= '0;
      best_i <= '0;
      best_q <= '0;
      best_j <= '0;
      reduce_count <= '0;
      reduce_last <= 1'b0;
      hex_negative <= 1'b0;
      round_num <= '0;
      round_den <= '0;
      round_sum <= '0;
      round_k <= '0;
      round_negative <= 1'b0;
      round_second <= 1'b0;
      centre1 <= '0;
      centre2 <= '0;
      skip <= '0;
      hex_j <= '0;
      walked <= 1'b0;
      walk_knob2 <= 1'b0;
      walk_second <= 1'b0;
      walk_moved <= 1'b0;
      walk_step <= WALK_CENTRE;
      walk_k <= '0;
      walk_j <= '0;
      trial_j <= '0;
      trial_i <= '0;
      trial_q <= '0;
      point_i <= '0;
      point_q <= '0;
      line_mag <= '0;
      walk_mag <= '0;
      walk1 <= '0;
      walk2 <= '0;
    end else begin
      start_seen <= start;
      job_start <= 1'b0;

      case (state)
        S_IDLE:
          if (start_edge) begin
            busy <= 1'b1;
            done <= 1'b0;
            saved_load <= trim_load;
            saved_phase <= trim_phase;
            timed_out <= 1'b0;
            walked <= 1'b0;
            count <= '0;
            code1 <= '0;
            code2 <= '0;
            phase <= PH_ZERO;
            state <= S_LAUNCH;
          end

        // Apply the codes and ask for a reading
        S_LAUNCH: begin
          trim_load <= sign_magnitude(code1);
          trim_phase <= sign_magnitude(code2);
          meas_req <= 1'b1;
          timer <= '0;
          state <= S_WAIT;
        end

        S_WAIT:
          if (meas_valid) begin
            meas_req <= 1'b0;
            rd_i <= im2_i;
            rd_q <= im2_q;
            count <= count + 5'd1;
            job_next <= JOB_READ;
            job_start <= 1'b1;
            state <= S_READ;
          end else if (timer == TIMER_LAST) begin
            meas_req <= 1'b0;
            timed_out <= 1'b1;
            state <= S_FINISH;
          end else begin
            timer <= timer + 1'b1;
          end

        // Keep the best reading; the half-scale leverage readings do not count
        S_READ:
          if (job_done) begin
            if (phase == PH_ZERO ||
                (phase != PH_LEVER1 && phase != PH_LEVER2 && read_mag < best_mag)) begin
              best_mag <= read_mag;
              best1 <= code1;
              best2 <= code2;
              best_i <= rd_i;
              best_q <= rd_q;
              best_j <= hex_j;
            end
            state <= S_STEP;
          end

        S_STEP:
          case (phase)
            PH_ZERO: begin
              r0_i <= rd_i;
              r0_q <= rd_q;
              code1 <= 7'sd32;
              code2 <= '0;
              phase <= PH_LEVER1;
              state <= S_LAUNCH;
            end

            PH_LEVER1: begin
              l1_i <= rd_i - r0_i;
              l1_q <= rd_q - r0_q;
              code1 <= '0;
              code2 <= 7'sd32;
              phase <= PH_LEVER2;
              state <= S_LAUNCH;
            end

            PH_LEVER2: begin
              l2_i <= rd_i - r0_i;
              l2_q <= rd_q - r0_q;
              job_next <= JOB_LEVER;
              job_start <= 1'b1;
              state <= S_LEVER;
            end

            // Both targets inside the range, one beyond, or both beyond
            PH_CORNER: begin
              if (!keep1 && !keep2) begin
                magnitude1 <= '0;
                magnitude2 <= '0;
                bit_index <= 3'd5;
                code1 <= signed_code(negative1, 6'd32);
                code2 <= signed_code(negative2, 6'd32);
                phase <= PH_SAR2;
                state <= S_LAUNCH;
              end else if (keep1 && (!keep2 || (negative2 ? d2_negative : d2_positive))) begin
                free2 <= 1'b1;
                code1 <= signed_code(negative1, 6'd63);
                code2 <= '0;
                sign_pending <= 1'b1;
                phase <= PH_SAR1;
                state <= S_LAUNCH;
              end else if (keep2 && (!keep1 || (negative1 ? d1_negative : d1_positive))) begin
                free2 <= 1'b0;
                code1 <= '0;
                code2 <= signed_code(negative2, 6'd63);
                sign_pending <= 1'b1;
                phase <= PH_SAR1;
                state <= S_LAUNCH;
              end else begin
                phase <= PH_RESULT;
                state <= S_STEP;
              end
            end

            // Interleaved approximation of both codes
            PH_SAR2: begin
              magnitude1 <= kept1;
              magnitude2 <= kept2;
              if (bit_index != 3'd0) begin
                bit_index <= bit_index - 3'd1;
                code1 <= signed_code(negative1, kept1 | next_mask);
                code2 <= signed_code(negative2, kept2 | next_mask);
                state <= S_LAUNCH;
              end else if (signed_code(negative1, kept1) == code1 && signed_code(negative2, kept2) == code2) begin
                state <= S_STEP;
                phase <= PH_RESULT;
              end else begin
                code1 <= signed_code(negative1, kept1);
                code2 <= signed_code(negative2, kept2);
                phase <= PH_RESULT;
                state <= S_LAUNCH;
              end
            end

            // One free knob against a fixed one, on the dot product with its own vector
            PH_SAR1:
              if (sign_pending) begin
                sign_pending <= 1'b0;
                free_negative <= !free_up;
                magnitude1 <= '0;
                bit_index <= 3'd5;
                if (free2) code2 <= signed_code(!free_up, 6'd32);
                else       code1 <= signed_code(!free_up, 6'd32);
                state <= S_LAUNCH;
              end else begin
                magnitude1 <= kept_free;
                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 3'd1;
                  if (free2) code2 <= trial_free;
                  else       code1 <= trial_free;
                  state <= S_LAUNCH;
                end else if ((free2 ? code2 : code1) == result_free) begin
                  state <= S_STEP;
                  phase <= PH_RESULT;
                end else begin
                  if (free2) code2 <= result_free;
                  else       code1 <= result_free;
                  phase <= PH_RESULT;
                  state <= S_LAUNCH;
                end
              end

            // Local search: one knob steps by one, two knobs take the reduced basis
            PH_RESULT:
              if (one_knob) begin
                b1_1 <= free2 ? 10'sd0 : 10'sd1;
                b1_2 <= free2 ? 10'sd1 : 10'sd0;
                b2_1 <= '0;
                b2_2 <= '0;
                centre1 <= best1;
                centre2 <= best2;
                skip <= '0;
                hex_j <= '0;
                phase <= PH_LOCAL;
                state <= S_LOCAL;
              end else begin
                reduce_last <= 1'b0;
                reduce_count <= '0;
                v1_i <= l1_i;
                v1_q <= l1_q;
                v2_i <= l2_i;
                v2_q <= l2_q;
                b1_1 <= 10'sd1;
                b1_2 <= '0;
                b2_1 <= '0;
                b2_2 <= 10'sd1;
                job_next <= JOB_REDUCE;
                job_start <= 1'b1;
                state <= S_REDUCE;
              end

            PH_JUMP: begin
              centre1 <= best1;
              centre2 <= best2;
              skip <= '0;
              hex_j <= '0;
              phase <= PH_LOCAL;
              state <= S_LOCAL;
            end

            // The walk's point was better: search its neighbours, else end
            PH_WALK:
              if (best1 != centre1 || best2 != centre2) begin
                centre1 <= best1;
                centre2 <= best2;
                skip <= '0;
                hex_j <= '0;
                phase <= PH_LOCAL;
                state <= S_LOCAL;
              end else begin
                state <= S_FINISH;
              end

            default: begin
              hex_j <= hex_j + 4'd1;
              state <= S_LOCAL;
            end
          endcase

        // Sign of det, and which vector is the stronger
        S_LEVER:
          if (job_done) begin
            det_negative <= res0[41];
            p_not_less <= (res1 >= res2);
            v1_i <= l1_i;
            v1_q <= l1_q;
            v2_i <= l2_i;
            v2_q <= l2_q;
            state <= S_SHIFT;
          end

        S_SHIFT:
          if ((v1_i > NORM_LIMIT) || (v1_i < -NORM_LIMIT) || (v1_q > NORM_LIMIT) || (v1_q < -NORM_LIMIT) ||
              (v2_i > NORM_LIMIT) || (v2_i < -NORM_LIMIT) || (v2_q > NORM_LIMIT) || (v2_q < -NORM_LIMIT)) begin
            if ((v1_i > NORM_LIMIT) || (v1_i < -NORM_LIMIT) || (v1_q > NORM_LIMIT) || (v1_q < -NORM_LIMIT)) begin
              v1_i <= v1_i >>> 1;
              v1_q <= v1_q >>> 1;
            end
            if ((v2_i > NORM_LIMIT) || (v2_i < -NORM_LIMIT) || (v2_q > NORM_LIMIT) || (v2_q < -NORM_LIMIT)) begin
              v2_i <= v2_i >>> 1;
              v2_q <= v2_q >>> 1;
            end
          end else begin
            job_next <= JOB_NORM;
            job_start <= 1'b1;
            state <= S_NORM;
          end

        // No leverage when sin(theta) <= 1/4 between the vectors
        S_NORM:
          if (job_done) begin
            one_knob <= !res3[41] ? (res3 == '0) : 1'b1;
            rd_i <= r0_i;
            rd_q <= r0_q;
            job_next <= JOB_READ;
            job_start <= 1'b1;
            state <= S_SIGNS;
          end

        // Signs of the targets from the reading at code zero
        S_SIGNS:
          if (job_done) begin
            if (one_knob) begin
              free2 <= !p_not_less;
              sign_pending <= 1'b0;
              free_negative <= p_not_less ? !d1_negative : !d2_negative;
              magnitude1 <= '0;
              bit_index <= 3'd5;
              code1 <= p_not_less ? signed_code(!d1_negative, 6'd32) : 7'sd0;
              code2 <= p_not_less ? 7'sd0 : signed_code(!d2_negative, 6'd32);
              phase <= PH_SAR1;
              state <= S_LAUNCH;
            end else begin
              negative1 <= !up1;
              negative2 <= !up2;
              code1 <= signed_code(!up1, 6'd63);
              code2 <= signed_code(!up2, 6'd63);
              phase <= PH_CORNER;
              state <= S_LAUNCH;
            end
          end

        // Gauss reduction with unit steps, so that the six neighbours are the lattice's Voronoi vectors
        S_REDUCE:
          if (job_done) begin
            v1_i <= keep_v1_i;
            v1_q <= keep_v1_q;
            b1_1 <= keep_b1_1;
            b1_2 <= keep_b1_2;
            if (reduce_step) begin
              v2_i <= new_v2_i[17:0];
              v2_q <= new_v2_q[17:0];
              b2_1 <= new_b2_1[9:0];
              b2_2 <= new_b2_2[9:0];
              reduce_count <= reduce_count + 6'd1;
              if (reduce_count == REDUCTION_STEPS - 6'd1) reduce_last <= 1'b1;
              job_next <= JOB_REDUCE;
              job_start <= 1'b1;
            end else begin
              v2_i <= keep_v2_i;
              v2_q <= keep_v2_q;
              b2_1 <= keep_b2_1;
              b2_2 <= keep_b2_2;
              hex_negative <= dot12[41];
              job_next <= JOB_BABAI;
              job_start <= 1'b1;
              state <= S_BABAI;
            end
          end

        // Coordinates of the best residual in the reduced basis
        S_BABAI:
          if (job_done) begin
            if (res2 == '0) begin
              centre1 <= best1;
              centre2 <= best2;
              skip <= '0;
              hex_j <= '0;
              phase <= PH_LOCAL;
              state <= S_LOCAL;
            end else begin
              round_num <= magnitude_of(res0) << 6;
              round_den <= magnitude_of(res2);
              round_negative <= res0[41] != res2[41];
              round_sum <= '0;
              round_k <= '0;
              round_second <= 1'b0;
              bit_index <= 3'd5;
              state <= S_ROUND;
            end
          end

        S_ROUND: begin
          if (round_keep) begin
            round_sum <= round_trial;
          end
          if (bit_index != 3'd0) begin
            if (round_keep) round_k <= round_k | bit_mask;
            bit_index <= bit_index - 3'd1;
          end else if (!round_second) begin
            k1 <= signed_code(round_negative, round_keep ? (round_k | bit_mask) : round_k);
            round_num <= magnitude_of(res1) << 6;
            round_negative <= res1[41] != res2[41];
            round_sum <= '0;
            round_k <= '0;
            round_second <= 1'b1;
            bit_index <= 3'd5;
          end else begin
            k2 <= signed_code(round_negative, round_keep ? (round_k | bit_mask) : round_k);
            job_next <= JOB_JUMP;
            job_start <= 1'b1;
            state <= S_JUMP;
          end
        end

        S_JUMP:
          if (job_done) begin
            if (jump_ok && count != MEASUREMENT_BUDGET) begin
              code1 <= jump1[6:0];
              code2 <= jump2[6:0];
              phase <= PH_JUMP;
              state <= S_LAUNCH;
            end else begin
              centre1 <= best1;
              centre2 <= best2;
              skip <= '0;
              hex_j <= '0;
              phase <= PH_LOCAL;
              state <= S_LOCAL;
            end
          end

        // One round of neighbours; move to the best one and go again while it improves
        S_LOCAL:
          if (hex_j == 4'd10) begin
            if (best1 != centre1 || best2 != centre2) begin
              skip <= measured_after(best_j);
              centre1 <= best1;
              centre2 <= best2;
              hex_j <= '0;
            end else if (!walked && !one_knob && on_edge) begin
              walked <= 1'b1;
              walk_mag <= '1;
              walk_knob2 <= (centre2 == 7'sd63) || (centre2 == -7'sd63);
              walk_second <= ((centre2 == 7'sd63) || (centre2 == -7'sd63)) &&
                             ((centre1 == 7'sd63) || (centre1 == -7'sd63));
              state <= S_WALK;
            end else begin
              state <= S_FINISH;
            end
          end else if (hex_valid[hex_j] && !skip[hex_j] && candidate_ok) begin
            if (count == MEASUREMENT_BUDGET) begin
              state <= S_FINISH;
            end else begin
              code1 <= candidate1[6:0];
              code2 <= candidate2[6:0];
              state <= S_LAUNCH;
            end
          end else begin
            hex_j <= hex_j + 4'd1;
          end

        // First line of a walk, one code inside the edge, at the free knob's code
        S_WALK: begin
          walk_k <= 7'd1;
          walk_j <= '0;
          trial_j <= '0;
          trial_i <= {{5{best_i[15]}}, best_i, 5'd0} + 26'(clamp_i);
          trial_q <= {{5{best_q[15]}}, best_q, 5'd0} + 26'(clamp_q);
          walk_step <= WALK_CENTRE;
          walk_moved <= 1'b0;
          job_next <= JOB_WALK;
          job_start <= 1'b1;
          state <= S_WALK_EVAL;
        end

        // On each line the free knob walks up while it improves, else down; a line's best is
        // kept when it beats every earlier line's.
        S_WALK_EVAL:
          if (job_done) begin
            job_next <= JOB_WALK;
            case (walk_step)
              WALK_CENTRE: begin
                line_mag <= trial_ok ? walk_value : '1;
                point_i <= trial_i;
                point_q <= trial_q;
                trial_i <= trial_i + 26'(free_i);
                trial_q <= trial_q + 26'(free_q);
                trial_j <= walk_j + 8'sd1;
                walk_step <= WALK_UP;
                job_start <= 1'b1;
              end

              WALK_UP:
                if (trial_better) begin
                  line_mag <= walk_value;
                  walk_j <= trial_j;
                  walk_moved <= 1'b1;
                  point_i <= trial_i;
                  point_q <= trial_q;
                  trial_i <= trial_i + 26'(free_i);
                  trial_q <= trial_q + 26'(free_q);
                  trial_j <= trial_j + 8'sd1;
                  job_start <= 1'b1;
                end else if (!walk_moved) begin
                  trial_i <= point_i - 26'(free_i);
                  trial_q <= point_q - 26'(free_q);
                  trial_j <= walk_j - 8'sd1;
                  walk_step <= WALK_DOWN;
                  job_start <= 1'b1;
                end else begin
                  walk_step <= 2'd3;
                end

              WALK_DOWN:
                if (trial_better) begin
                  line_mag <= walk_value;
                  walk_j <= trial_j;
                  point_i <= trial_i;
                  point_q <= trial_q;
                  trial_i <= trial_i - 26'(free_i);
                  trial_q <= trial_q - 26'(free_q);
                  trial_j <= trial_j - 8'sd1;
                  job_start <= 1'b1;
                end else begin
                  walk_step <= 2'd3;
                end

              default: ;
            endcase
          end else if (walk_step == 2'd3 && !job_active && !job_start) begin
            if (line_mag < walk_mag) begin
              walk_mag <= line_mag;
              if (walk_knob2) begin
                walk1 <= (walk_free + walk_j[6:0]);
                walk2 <= walk_inward[6:0];
              end else begin
                walk1 <= walk_inward[6:0];
                walk2 <= (walk_free + walk_j[6:0]);
              end
            end
            if (!walk_last_line) begin
              walk_k <= walk_k + 7'd1;
              trial_i <= point_i + 26'(clamp_i);
              trial_q <= point_q + 26'(clamp_q);
              trial_j <= walk_j;
              walk_step <= WALK_CENTRE;
              walk_moved <= 1'b0;
              job_next <= JOB_WALK;
              job_start <= 1'b1;
            end else if (walk_second) begin
              walk_second <= 1'b0;
              walk_knob2 <= 1'b0;
              state <= S_WALK;
            end else begin
              state <= S_MEASURE_WALK;
            end
          end

        S_MEASURE_WALK:
          if (walk_worth && count != MEASUREMENT_BUDGET) begin
            code1 <= walk1;
            code2 <= walk2;
            phase <= PH_WALK;
            state <= S_LAUNCH;
          end else begin
            state <= S_FINISH;
          end

        S_FINISH: begin
          busy <= 1'b0;
          done <= 1'b1;
          if (timed_out) begin
            trim_load <= saved_load;
            trim_phase <= saved_phase;
            status <= STATUS_TIMEOUT;
          end else begin
            trim_load <= sign_magnitude(best1);
            trim_phase <= sign_magnitude(best2);
            if (one_knob)
              status <= STATUS_NO_LEVERAGE;
            else if (best1 == 7'sd63 || best1 == -7'sd63 || best2 == 7'sd63 || best2 == -7'sd63)
              status <= STATUS_RANGE;
            else
              status <= STATUS_OK;
          end
          state <= S_IDLE;
        end

        default: state <= S_IDLE;
      endcase
    end

endmodule
