// Self-checking testbench of km_cal around the trim model and a detector model
`timescale 1ns / 1ps

module km_cal_tb;

  localparam int TIMEOUT = 2**20;
  localparam int BUDGET = 24;
  localparam int SEARCH_CLOCKS = 20000;
  // km_cal tests sin(theta) <= 1/4 on vectors cut to 9 bits, so statuses within this band
  // of the threshold are taken either way.
  localparam real THRESHOLD = 0.25;
  localparam real BAND = 0.03;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic               meas_valid = 1'b0;
  logic signed [15:0] im2_i = '0;
  logic signed [15:0] im2_q = '0;
  wire                meas_req, busy, done;
  wire  [6:0]         trim_load, trim_phase;
  wire  [1:0]         status;

  km_cal dut (
    .clk, .rst_n, .start, .meas_req, .meas_valid, .im2_i, .im2_q,
    .trim_load, .trim_phase, .busy, .done, .status
  );

  always #10 clk = ~clk;

  // Current sample
  real    m0_re, m0_im, l1_re, l1_im, l2_re, l2_im;
  real    w1 [0:5];
  real    w2 [0:5];
  reg [8*32-1:0] name;
  integer kind, expected_status, expected_load, expected_phase;

  real    lsb, noise_sigma, sigma_now;
  integer seed, noise_seed, latency_seed, base_latency;
  integer failures = 0;
  integer trace_row = -1;
  logic   tracing = 1'b0;

  // Trim model

  function automatic real load_shift(input logic [6:0] code);
    real g;
    g = 0.0;
    for (int k = 0; k < 6; k++)
      if (code[k]) g = g + w1[k];
    return code[6] ? g / (1.0 + g) : -g / (1.0 + g);
  endfunction

  function automatic real phase_shift(input logic [6:0] code);
    real total;
    total = 0.0;
    for (int k = 0; k < 6; k++)
      if (code[k]) total = total + w2[k];
    return code[6] ? -total : total;
  endfunction

  function automatic logic [6:0] code_of(input integer value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  function automatic integer value_of(input logic [6:0] code);
    return code[6] ? -integer'(code[5:0]) : integer'(code[5:0]);
  endfunction

  // Rounds half away from zero, as an assignment of a real does
  function automatic integer quantise(input real volts);
    real scaled;
    integer count;
    scaled = volts / lsb;
    if (scaled > 32767.0) count = 32767;
    else if (scaled < -32768.0) count = -32768;
    else count = scaled;
    return count;
  endfunction

  function automatic real part_re(input logic [6:0] load, input logic [6:0] phase);
    return m0_re + l1_re * load_shift(load) + l2_re * phase_shift(phase);
  endfunction

  function automatic real part_im(input logic [6:0] load, input logic [6:0] phase);
    return m0_im + l1_im * load_shift(load) + l2_im * phase_shift(phase);
  endfunction

  function automatic longint reading_squared(input logic [6:0] load, input logic [6:0] phase);
    longint i, q;
    i = quantise(part_re(load, phase));
    q = quantise(part_im(load, phase));
    return i * i + q * q;
  endfunction

  function automatic real residual(input logic [6:0] load, input logic [6:0] phase);
    return $sqrt(part_re(load, phase) ** 2 + part_im(load, phase) ** 2);
  endfunction

  // Detector model
  integer meas_number = 0;
  integer drop_number = 0;
  integer det_state = 0;
  integer det_wait = 0;
  integer clock_count = 0;
  integer request_clock = 0;
  integer busy_rises = 0;
  integer lever_i [1:3];
  integer lever_q [1:3];

  always @(posedge clk) clock_count <= clock_count + 1;
  always @(posedge busy) busy_rises = busy_rises + 1;

  always @(posedge clk) begin
    real noise_re, noise_im;
    integer reading_i, reading_q;
    meas_valid <= 1'b0;
    case (det_state)
      0: if (meas_req) begin
        meas_number = meas_number + 1;
        request_clock = clock_count;
        det_wait <= base_latency + ({$random(latency_seed)} % 8);
        det_state <= (meas_number == drop_number) ? 3 : 1;
      end
      1: if (!meas_req) begin
        det_state <= 0;
      end else if (det_wait > 0) begin
        det_wait <= det_wait - 1;
      end else begin
        noise_re = sigma_now * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        noise_im = sigma_now * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        reading_i = quantise(part_re(trim_load, trim_phase) + noise_re);
        reading_q = quantise(part_im(trim_load, trim_phase) + noise_im);
        if (tracing)
          $display("trace %0d: load %0d phase %0d reading %0d %0d", meas_number, value_of(trim_load),
                   value_of(trim_phase), reading_i, reading_q);
        if (meas_number <= 3) begin
          lever_i[meas_number] = reading_i;
          lever_q[meas_number] = reading_q;
        end
        im2_i <= reading_i[15:0];
        im2_q <= reading_q[15:0];
        meas_valid <= 1'b1;
        det_state <= 2;
      end
      default: if (!meas_req) det_state <= 0;
    endcase
  end

  // Searches

  task automatic reset_all();
    @(negedge clk) rst_n = 1'b0;
    det_state = 0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
  endtask

  // style 0: a one-clock start; 2: start held high; 3: a second start pulse while busy
  task automatic search(input integer drop, input integer style, input integer limit, output integer finished);
    integer clocks;
    logic pulsed;
    meas_number = 0;
    drop_number = drop;
    pulsed = 1'b0;
    @(negedge clk) start = 1'b1;
    if (style != 2) @(negedge clk) start = 1'b0;
    clocks = 0;
    finished = 0;
    while (clocks < limit && !finished) begin
      @(negedge clk);
      clocks = clocks + 1;
      if (style == 3 && !pulsed && meas_number == 4) begin
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        pulsed = 1'b1;
      end
      if (done && !busy) finished = 1;
    end
  endtask

  // Optimum of the current sample

  longint best_2d, best_knob1, best_knob2;
  real    residual_2d, residual_knob1, residual_knob2, step_leverage;

  // The search starts from the found codes' own reading and looks for a strictly better one.
  // A row of one load code is skipped where the line it spans stays beyond the bound, and a
  // reading is quantised only where the exact phasor lies within 0.75 LSB of the best, since
  // rounding moves its magnitude by at most sqrt(2) / 2 LSB.
  task automatic exhaustive(input logic quantised, input logic [6:0] load, input logic [6:0] phase);
    real x1 [0:126];
    real x2 [0:126];
    real y_re [0:126];
    real y_im [0:126];
    real re_a, im_a, re_b, im_b, squared, best_real, bound, lever1, lever2, across;
    longint i, q, count;
    for (int v = -63; v <= 63; v++) begin
      x1[v + 63] = load_shift(code_of(v));
      x2[v + 63] = phase_shift(code_of(v));
    end

    lever1 = $sqrt(l1_re ** 2 + l1_im ** 2);
    lever2 = $sqrt(l2_re ** 2 + l2_im ** 2);
    step_leverage = 0.0;
    for (int v = 0; v < 126; v++) begin
      if (lever1 * (x1[v + 1] - x1[v]) > step_leverage) step_leverage = lever1 * (x1[v + 1] - x1[v]);
      if (lever1 * (x1[v] - x1[v + 1]) > step_leverage) step_leverage = lever1 * (x1[v] - x1[v + 1]);
      if (lever2 * (x2[v + 1] - x2[v]) > step_leverage) step_leverage = lever2 * (x2[v + 1] - x2[v]);
    end

    for (int b = 0; b < 127; b++) begin
      y_re[b] = l2_re * x2[b];
      y_im[b] = l2_im * x2[b];
    end

    best_2d = reading_squared(load, phase);
    best_real = residual(load, phase) ** 2;
    bound = quantised ? ($sqrt(1.0 * best_2d) + 0.75) ** 2 * lsb * lsb : best_real;
    for (int a = 0; a < 127; a++) begin
      re_a = m0_re + l1_re * x1[a];
      im_a = m0_im + l1_im * x1[a];
      across = re_a * l2_im - im_a * l2_re;
      if (lever2 == 0.0 || across * across < 1.000001 * bound * lever2 * lever2)
        for (int b = 0; b < 127; b++) begin
          re_b = re_a + y_re[b];
          im_b = im_a + y_im[b];
          squared = re_b * re_b + im_b * im_b;
          if (squared < bound) begin
            if (quantised) begin
              i = quantise(re_b);
              q = quantise(im_b);
              count = i * i + q * q;
              if (count < best_2d) begin
                best_2d = count;
                bound = ($sqrt(1.0 * count) + 0.75) ** 2 * lsb * lsb;
              end
            end else begin
              best_real = squared;
              bound = squared;
            end
          end
        end
    end
    residual_2d = $sqrt(best_real);

    // One knob alone, the other at code zero
    best_knob1 = 64'h7fffffffffffffff;
    best_knob2 = 64'h7fffffffffffffff;
    residual_knob1 = 1.0e30;
    residual_knob2 = 1.0e30;
    for (int v = 0; v < 127; v++) begin
      re_b = m0_re + l1_re * x1[v] + y_re[63];
      im_b = m0_im + l1_im * x1[v] + y_im[63];
      i = quantise(re_b);
      q = quantise(im_b);
      if (i * i + q * q < best_knob1) best_knob1 = i * i + q * q;
      if ($sqrt(re_b * re_b + im_b * im_b) < residual_knob1) residual_knob1 = $sqrt(re_b * re_b + im_b * im_b);
      re_b = m0_re + l1_re * x1[63] + y_re[v];
      im_b = m0_im + l1_im * x1[63] + y_im[v];
      i = quantise(re_b);
      q = quantise(im_b);
      if (i * i + q * q < best_knob2) best_knob2 = i * i + q * q;
      if ($sqrt(re_b * re_b + im_b * im_b) < residual_knob2) residual_knob2 = $sqrt(re_b * re_b + im_b * im_b);
    end
  endtask

  // Checks of a finished search

  function automatic string status_name(input logic [1:0] value);
    case (value)
      2'd0: return "ok";
      2'd1: return "range";
      2'd2: return "no-leverage";
      default: return "timeout";
    endcase
  endfunction

  integer sample_failures;

  task automatic fail(input string where, input string what);
    $display("FAIL %0s: %0s", where, what);
    failures = failures + 1;
    sample_failures = sample_failures + 1;
  endtask

  // What the three leverage readings that km_cal saw say about the status
  task automatic leverage_class(output logic must_one, output logic may_one, output logic knob2_stronger);
    real area, norm1, norm2, sine;
    integer d1i, d1q, d2i, d2q;
    d1i = lever_i[2] - lever_i[1];
    d1q = lever_q[2] - lever_q[1];
    d2i = lever_i[3] - lever_i[1];
    d2q = lever_q[3] - lever_q[1];
    area = 1.0 * d1i * d2q - 1.0 * d1q * d2i;
    norm1 = 1.0 * d1i * d1i + 1.0 * d1q * d1q;
    norm2 = 1.0 * d2i * d2i + 1.0 * d2q * d2q;
    knob2_stronger = norm2 > norm1;
    if (norm1 == 0.0 || norm2 == 0.0) begin
      must_one = 1'b1;
      may_one = 1'b1;
    end else begin
      sine = (area < 0.0 ? -area : area) / $sqrt(norm1 * norm2);
      must_one = sine < THRESHOLD - BAND;
      may_one = sine <= THRESHOLD + BAND;
    end
  endtask

  task automatic check_search(input string where, input logic noisy, input integer finished);
    logic must_one, may_one, knob2_stronger, full_scale;
    longint found;
    real tolerance, found_residual;
    if (!finished) begin
      fail(where, "no done within the search's time");
      return;
    end
    exhaustive(!noisy, trim_load, trim_phase);
    if (meas_number > BUDGET) fail(where, $sformatf("%0d measurements, budget %0d", meas_number, BUDGET));
    if (trim_load == 7'b1000000 || trim_phase == 7'b1000000) fail(where, "a code is minus zero");
    if (meas_req) fail(where, "meas_req still high after done");

    leverage_class(must_one, may_one, knob2_stronger);
    full_scale = (trim_load[5:0] == 6'd63) || (trim_phase[5:0] == 6'd63);
    found = reading_squared(trim_load, trim_phase);
    found_residual = residual(trim_load, trim_phase);
    tolerance = step_leverage + 3.0 * sigma_now;

    if (status == 2'd3) begin
      fail(where, "status timeout with every measurement answered");
    end else if (status == 2'd2) begin
      if (!may_one) fail(where, "status no-leverage with the knobs well apart");
      if ((knob2_stronger ? trim_load : trim_phase) != 7'd0)
        fail(where, $sformatf("no-leverage moved the weaker knob (load %0d phase %0d)",
                              value_of(trim_load), value_of(trim_phase)));
      if (!noisy && found != (knob2_stronger ? best_knob2 : best_knob1))
        fail(where, $sformatf("one-knob reading %0d against its optimum %0d", found,
                              knob2_stronger ? best_knob2 : best_knob1));
      if (noisy && found_residual > (knob2_stronger ? residual_knob2 : residual_knob1) + tolerance)
        fail(where, $sformatf("one-knob residual %.3g V against its optimum %.3g V", found_residual,
                              knob2_stronger ? residual_knob2 : residual_knob1));
      if (found_residual > residual(7'd0, 7'd0) + 3.0 * sigma_now)
        fail(where, "one-knob result worse than code zero");
    end else begin
      if (must_one) fail(where, $sformatf("status %0s with the knobs nearly parallel", status_name(status)));
      if ((status == 2'd1) != full_scale)
        fail(where, $sformatf("status %0s with codes %0d, %0d", status_name(status),
                              value_of(trim_load), value_of(trim_phase)));
      if (!noisy && found != best_2d)
        fail(where, $sformatf("reading %0d against the optimum %0d at load %0d phase %0d", found, best_2d,
                              value_of(trim_load), value_of(trim_phase)));
      if (noisy && found_residual > residual_2d + tolerance)
        fail(where, $sformatf("residual %.3g V against the optimum %.3g V plus %.3g V", found_residual,
                              residual_2d, tolerance));
    end
  endtask

  // Input files

  integer file, rows, remaining;

  function automatic logic open_input(input string path);
    reg [8*16-1:0] tag;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FAIL input: cannot open %0s", path);
      failures = failures + 1;
      return 1'b0;
    end
    if ($fscanf(file, "%s %d", tag, rows) != 2 || tag != "samples" || rows < 1) begin
      $display("FAIL input: %0s has no 'samples N' line", path);
      failures = failures + 1;
      $fclose(file);
      return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic logic read_row(input string path, input integer row);
    integer got;
    real value;
    got = $fscanf(file, "%s %d %d %d %d", name, kind, expected_status, expected_load, expected_phase);
    for (int k = 0; k < 18; k++) begin
      got = got + $fscanf(file, "%f", value);
      case (k)
        0: m0_re = value;
        1: m0_im = value;
        2: l1_re = value;
        3: l1_im = value;
        4: l2_re = value;
        5: l2_im = value;
        default: if (k < 12) w1[k - 6] = value; else w2[k - 12] = value;
      endcase
    end
    if (got != 23) begin
      $display("FAIL input: %0s row %0d is short or garbled", path, row);
      failures = failures + 1;
      return 1'b0;
    end
    return 1'b1;
  endfunction

  // Sections of samples checked against the optimum

  task automatic run_section(input string section, input string path, input real sigma);
    integer finished, failed, total_measurements, most, no_leverage, at_range, done_rows;
    if (!open_input(path)) return;
    sigma_now = sigma;
    failed = 0;
    total_measurements = 0;
    most = 0;
    no_leverage = 0;
    at_range = 0;
    done_rows = 0;
    for (int row = 0; row < rows; row++) begin
      if (!read_row(path, row)) break;
      sample_failures = 0;
      tracing = (row == trace_row);
      search(0, 0, SEARCH_CLOCKS, finished);
      tracing = 1'b0;
      check_search($sformatf("%0s sample %0d", section, row), sigma != 0.0, finished);

      // The optimum handed in with a noise-free sample must be the bench's own.
      if (finished && sigma == 0.0 && expected_load >= 0 && expected_phase >= 0 &&
          reading_squared(expected_load[6:0], expected_phase[6:0]) != best_2d)
        fail($sformatf("%0s sample %0d", section, row),
             $sformatf("the given optimum at load %0d phase %0d reads %0d, the bench's optimum %0d",
                       value_of(expected_load[6:0]), value_of(expected_phase[6:0]),
                       reading_squared(expected_load[6:0], expected_phase[6:0]), best_2d));
      if (sample_failures != 0) failed = failed + 1;
      total_measurements = total_measurements + meas_number;
      if (meas_number > most) most = meas_number;
      if (status == 2'd2) no_leverage = no_leverage + 1;
      if (status == 2'd1) at_range = at_range + 1;
      done_rows = done_rows + 1;
    end
    $fclose(file);
    $display("section %0s: %0d samples, %0d failed, %.2f mean and %0d most measurements, %0d no-leverage, %0d range",
             section, done_rows, failed, done_rows ? 1.0 * total_measurements / done_rows : 0.0, most,
             no_leverage, at_range);
  endtask

  // Named cases

  task automatic check_expected(input string where);
    if (expected_status >= 0 && status != expected_status[1:0])
      fail(where, $sformatf("status %0s, expected %0s", status_name(status), status_name(expected_status[1:0])));
    if (expected_load >= 0 && expected_phase >= 0 &&
        reading_squared(trim_load, trim_phase) != reading_squared(expected_load[6:0], expected_phase[6:0]))
      fail(where, $sformatf("load %0d phase %0d, expected %0d and %0d", value_of(trim_load),
                            value_of(trim_phase), value_of(expected_load[6:0]), value_of(expected_phase[6:0])));
  endtask

  task automatic run_case(input string where);
    integer finished, rises, plain_count, clocks;
    logic [6:0] before_load, before_phase;
    sigma_now = 0.0;
    case (kind)
      // measurement 5 is never answered: timeout, and the codes held before start come back
      1: begin
        search(0, 0, SEARCH_CLOCKS, finished);
        check_search(where, 1'b0, finished);
        before_load = trim_load;
        before_phase = trim_phase;
        search(5, 0, TIMEOUT + SEARCH_CLOCKS, finished);
        if (!finished) fail(where, "no done after the missing answer");
        else begin
          if (status != 2'd3) fail(where, $sformatf("status %0s, expected timeout", status_name(status)));
          if (trim_load != before_load || trim_phase != before_phase)
            fail(where, $sformatf("codes %0d, %0d after the timeout, held before start %0d, %0d",
                                  value_of(trim_load), value_of(trim_phase), value_of(before_load),
                                  value_of(before_phase)));
          if (meas_number != 5) fail(where, $sformatf("%0d measurements asked, expected 5", meas_number));
          clocks = clock_count - request_clock;
          if (clocks < TIMEOUT || clocks > TIMEOUT + 3)
            fail(where, $sformatf("gave up %0d clocks after the request, timeout %0d", clocks, TIMEOUT));
        end
      end

      // start held high for the search and as long again: one search
      2: begin
        rises = busy_rises;
        search(0, 2, SEARCH_CLOCKS, finished);
        repeat (4000) @(negedge clk);
        if (busy_rises - rises != 1) fail(where, $sformatf("%0d searches for one held start", busy_rises - rises));
        if (!done || busy) fail(where, "done did not hold with start high");
        start = 1'b0;
        check_search(where, 1'b0, finished);
        check_expected(where);
      end

      // a start while busy changes nothing: same codes and measurement count as a plain search
      3: begin
        search(0, 0, SEARCH_CLOCKS, finished);
        before_load = trim_load;
        before_phase = trim_phase;
        plain_count = meas_number;
        rises = busy_rises;
        search(0, 3, SEARCH_CLOCKS, finished);
        repeat (100) @(negedge clk);
        if (busy_rises - rises != 1) fail(where, $sformatf("%0d searches for starts while busy", busy_rises - rises));
        if (trim_load != before_load || trim_phase != before_phase || meas_number != plain_count)
          fail(where, $sformatf("codes %0d, %0d in %0d measurements, plain search %0d, %0d in %0d",
                                value_of(trim_load), value_of(trim_phase), meas_number, value_of(before_load),
                                value_of(before_phase), plain_count));
        check_search(where, 1'b0, finished);
        check_expected(where);
      end

      // reset while measurement 6 is pending: zero codes at once, and no search afterwards
      4: begin
        search(0, 0, SEARCH_CLOCKS, finished);
        meas_number = 0;
        drop_number = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        clocks = 0;
        while (meas_number < 6 && clocks < SEARCH_CLOCKS) begin
          @(negedge clk);
          clocks = clocks + 1;
        end
        #3 rst_n = 1'b0;
        #1;
        if (trim_load !== 7'd0 || trim_phase !== 7'd0 || busy !== 1'b0 || done !== 1'b0 ||
            meas_req !== 1'b0 || status !== 2'd0)
          fail(where, $sformatf("in reset: load %b phase %b busy %b done %b meas_req %b status %b",
                                trim_load, trim_phase, busy, done, meas_req, status));
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        meas_number = 0;
        repeat (300) @(negedge clk);
        if (meas_number != 0 || busy || done || trim_load != 7'd0 || trim_phase != 7'd0)
          fail(where, "the search went on after reset");
      end

      default: begin
        search(0, 0, SEARCH_CLOCKS, finished);
        check_search(where, 1'b0, finished);
        check_expected(where);
      end
    endcase
  endtask

  task automatic run_cases(input string path);
    integer failed, done_rows;
    if (!open_input(path)) return;
    failed = 0;
    done_rows = 0;
    for (int row = 0; row < rows; row++) begin
      if (!read_row(path, row)) break;
      sample_failures = 0;
      run_case($sformatf("case %0s", name));
      $display("case %0s: %0s, load %0d phase %0d, status %0s, %0d measurements", name,
               sample_failures ? "failed" : "pass", value_of(trim_load), value_of(trim_phase),
               status_name(status), meas_number);
      if (sample_failures != 0) failed = failed + 1;
      done_rows = done_rows + 1;
    end
    $fclose(file);
    $display("section cases: %0d samples, %0d failed", done_rows, failed);
  endtask

  // Record of every sample, without the optimum

  task automatic run_record(input string path, input string out_path);
    integer out, finished, failed, done_rows, total_measurements, most;
    if (!open_input(path)) return;
    out = $fopen(out_path, "w");
    if (out == 0) begin
      $display("FAIL record: cannot write %0s", out_path);
      failures = failures + 1;
      return;
    end
    sigma_now = noise_sigma;
    failed = 0;
    done_rows = 0;
    total_measurements = 0;
    most = 0;
    $fdisplay(out, "index load phase status count residual_re residual_im");
    for (int row = 0; row < rows; row++) begin
      if (!read_row(path, row)) break;
      sample_failures = 0;
      search(0, 0, SEARCH_CLOCKS, finished);
      if (!finished) fail($sformatf("record sample %0d", row), "no done within the search's time");
      else if (meas_number > BUDGET || status == 2'd3 || trim_load == 7'b1000000 || trim_phase == 7'b1000000)
        fail($sformatf("record sample %0d", row), $sformatf("%0d measurements, status %0s, codes %b %b",
             meas_number, status_name(status), trim_load, trim_phase));
      $fdisplay(out, "%0d %0d %0d %0d %0d %.9e %.9e", row, trim_load, trim_phase, status, meas_number,
                part_re(trim_load, trim_phase), part_im(trim_load, trim_phase));
      if (sample_failures != 0) failed = failed + 1;
      total_measurements = total_measurements + meas_number;
      if (meas_number > most) most = meas_number;
      done_rows = done_rows + 1;
    end
    $fclose(file);
    $fclose(out);
    $display("section record: %0d samples, %0d failed, %.2f mean and %0d most measurements",
             done_rows, failed, done_rows ? 1.0 * total_measurements / done_rows : 0.0, most);
  endtask

  initial begin
    string path, out_path;
    if (!$value$plusargs("lsb=%f", lsb)) lsb = 10.0e-9;
    if (!$value$plusargs("noise=%f", noise_sigma)) noise_sigma = 0.0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("latency=%d", base_latency)) base_latency = 3;
    if (!$value$plusargs("trace=%d", trace_row)) trace_row = -1;
    noise_seed = seed;
    latency_seed = seed + 7919;
    sigma_now = 0.0;

    reset_all();
    if ($value$plusargs("clean=%s", path)) run_section("clean", path, 0.0);
    if ($value$plusargs("noisy=%s", path)) begin
      reset_all();
      run_section("noisy", path, noise_sigma);
    end
    if ($value$plusargs("cases=%s", path)) begin
      reset_all();
      run_cases(path);
    end
    if ($value$plusargs("samples=%s", path)) begin
      if (!$value$plusargs("record=%s", out_path)) begin
        $display("FAIL record: samples given without +record");
        failures = failures + 1;
      end else begin
        reset_all();
        run_record(path, out_path);
      end
    end
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
