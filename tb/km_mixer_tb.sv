// Self-checking testbench of the km_mixer model against its equations, worked out here on their own

module km_mixer_tb;
  timeunit 1ps;
  timeprecision 1fs;

  // the sample's values, independent of the file that the model reads
  `include "km_mixer_sample.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real LO_F = 2.44e9;
  localparam real LO_AMP = 0.8;
  localparam real RF_F = 2.445e9;
  localparam real IF_F = 5e6;
  localparam real TONE1_F = 2.460e9;
  localparam real TONE2_F = 2.465e9;
  localparam real SMALL_V = 10e-3;
  localparam real LARGE_V = 0.3;
  localparam real TONE_V = 20e-3;
  localparam longint START_PS = 30000;
  localparam longint STOP_PS = 230000;
  localparam longint SAMPLES = STOP_PS - START_PS;
  localparam int POINTS = 20000;

  localparam real GAIN_TOLERANCE_DB = 0.02;
  localparam real DC_TOLERANCE = 1e-3;
  localparam real IM2_TOLERANCE_DB = 0.05;
  localparam real COMPRESSION_TOLERANCE_DB = 0.1;

  // one model per stimulus, all on the same LO
  real lop, lon;
  real small_p, small_n, large_p, large_n, tones_p, tones_n;
  real zero = 0.0;
  wire real small_ifp, small_ifn, large_ifp, large_ifn, tones_ifp, tones_ifn, dc_ifp, dc_ifn;
  wire real trim_small_ifp, trim_small_ifn, trim_tones_ifp, trim_tones_ifn, trim_dc_ifp, trim_dc_ifn;
  wire real cap_tones_ifp, cap_tones_ifn;

  // Trimmed copies: 45 codes of load leg on ifn with 27 codes of capacitance on ifp, and the
  // capacitance alone on ifn, so that each sign of knob 2 is checked
  localparam logic [6:0] NONE = 7'd0;
  localparam logic [6:0] LOAD_CODE = {1'b1, 6'd45};
  localparam logic [6:0] PHASE_CODE = {1'b0, 6'd27};
  localparam logic [6:0] CAP_CODE = {1'b1, 6'd38};

  km_mixer small_mixer (.rfp(small_p), .rfn(small_n), .lop(lop), .lon(lon), .trim_load(NONE), .trim_phase(NONE),
                        .ifp(small_ifp), .ifn(small_ifn));
  km_mixer large_mixer (.rfp(large_p), .rfn(large_n), .lop(lop), .lon(lon), .trim_load(NONE), .trim_phase(NONE),
                        .ifp(large_ifp), .ifn(large_ifn));
  km_mixer tones_mixer (.rfp(tones_p), .rfn(tones_n), .lop(lop), .lon(lon), .trim_load(NONE), .trim_phase(NONE),
                        .ifp(tones_ifp), .ifn(tones_ifn));
  km_mixer dc_mixer (.rfp(zero), .rfn(zero), .lop(lop), .lon(lon), .trim_load(NONE), .trim_phase(NONE),
                     .ifp(dc_ifp), .ifn(dc_ifn));
  km_mixer trim_small_mixer (.rfp(small_p), .rfn(small_n), .lop(lop), .lon(lon), .trim_load(LOAD_CODE),
                             .trim_phase(PHASE_CODE), .ifp(trim_small_ifp), .ifn(trim_small_ifn));
  km_mixer trim_tones_mixer (.rfp(tones_p), .rfn(tones_n), .lop(lop), .lon(lon), .trim_load(LOAD_CODE),
                             .trim_phase(PHASE_CODE), .ifp(trim_tones_ifp), .ifn(trim_tones_ifn));
  km_mixer trim_dc_mixer (.rfp(zero), .rfn(zero), .lop(lop), .lon(lon), .trim_load(LOAD_CODE),
                          .trim_phase(PHASE_CODE), .ifp(trim_dc_ifp), .ifn(trim_dc_ifn));
  km_mixer cap_tones_mixer (.rfp(tones_p), .rfn(tones_n), .lop(lop), .lon(lon), .trim_load(NONE),
                            .trim_phase(CAP_CODE), .ifp(cap_tones_ifp), .ifn(cap_tones_ifn));

  int failures = 0;

  // equations

  function automatic real switching(real x);
    if (x >= 1.0) return 1.0;
    if (x <= -1.0) return -1.0;
    return x * $sqrt(2.0 - x * x);
  endfunction

  function automatic real gm_current(real v);
    real current = gm_s * v - gm_s * a3_per_v2 * v * v * v;
    real limit = 2.0 * i_sw_a;
    return current > limit ? limit : current < -limit ? -limit : current;
  endfunction

  function automatic real pole(real frequency);
    return 1.0 / $sqrt(1.0 + (frequency / f_if_hz) ** 2);
  endfunction

  // fundamentals by midpoint sums over one period of sin(theta)

  function automatic real lo_fundamental();
    real sum = 0.0;
    for (int k = 0; k < POINTS; k++) begin
      real theta = 2.0 * PI * (k + 0.5) / POINTS;
      sum += switching(lo_gain * LO_AMP * $sin(theta) / v_sw_v) * $sin(theta);
    end
    return 2.0 * sum / POINTS;
  endfunction

  function automatic real gm_fundamental(real amplitude);
    real sum = 0.0;
    for (int k = 0; k < POINTS; k++) begin
      real theta = 2.0 * PI * (k + 0.5) / POINTS;
      sum += gm_current(amplitude * $sin(theta)) * $sin(theta);
    end
    return 2.0 * sum / POINTS;
  endfunction

  // A hard-switched pair with an offset, relative to one without
  function automatic real pair_fundamental(real offset);
    real sum = 0.0;
    for (int k = 0; k < POINTS; k++) begin
      real theta = 2.0 * PI * (k + 0.5) / POINTS;
      real drive = v_lo_v * $sin(theta) + offset;
      sum += (drive > 0.0 ? 1.0 : -1.0) * $sin(theta);
    end
    return 2.0 * sum / POINTS / (4.0 / PI);
  endfunction

  // the sample's IM2 phasor with the load's dR/R and the LO pair's offset given
  task automatic im2_phasor(input real dr, input real vos_lo, output real c_re, output real c_im);
    c_re = c0_re + c_r_re * dr + c_vt_re * dvt_v + c_beta_re * dbeta_rel + c_gm_re * vos_gm_v
         + c_prod_re * vos_gm_v * (voff_a_v + voff_b_v)
         + c_lo_re * vos_lo + c_lor_re * dr_lo_rel
         + c_lo_gm_re * vos_lo * vos_gm_v + c_lor_gm_re * dr_lo_rel * vos_gm_v
         + dib_rel * (c_ib_re + c_ib_vt_re * dvt_v + c_ib_beta_re * dbeta_rel + c_ib_r_re * dr)
         + c_l_re * dl_rel;
    c_im = c0_im + c_r_im * dr + c_vt_im * dvt_v + c_beta_im * dbeta_rel + c_gm_im * vos_gm_v
         + c_prod_im * vos_gm_v * (voff_a_v + voff_b_v)
         + c_lo_im * vos_lo + c_lor_im * dr_lo_rel
         + c_lo_gm_im * vos_lo * vos_gm_v + c_lor_gm_im * dr_lo_rel * vos_gm_v
         + dib_rel * (c_ib_im + c_ib_vt_im * dvt_v + c_ib_beta_im * dbeta_rel + c_ib_r_im * dr)
         + c_l_im * dl_rel;
  endtask

  // a phasor turned by -90 degrees
  task automatic rotate(input real re, input real im, output real turned_re, output real turned_im);
    turned_re = im;
    turned_im = -re;
  endtask

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic bit near(real measured, real expected, real tolerance);
    return measured - expected <= tolerance && expected - measured <= tolerance;
  endfunction

  task automatic verdict(bit pass, string line);
    if (!pass) failures++;
    $display("%s %s", pass ? "PASS" : "FAIL", line);
  endtask

  // stimulus and single-bin DFTs

  real small_re = 0.0, small_im = 0.0, large_re = 0.0, large_im = 0.0;
  real tones_re = 0.0, tones_im = 0.0, dc_sum = 0.0;
  real trim_small_re = 0.0, trim_small_im = 0.0, trim_tones_re = 0.0, trim_tones_im = 0.0, trim_dc_sum = 0.0;
  real cap_tones_re = 0.0, cap_tones_im = 0.0;

  task automatic drive(longint now_ps);
    real time_s = now_ps * 1e-12;
    real small_rf = SMALL_V * $sin(2.0 * PI * RF_F * time_s);
    real large_rf = LARGE_V * $sin(2.0 * PI * RF_F * time_s);
    real tones_rf = TONE_V * ($sin(2.0 * PI * TONE1_F * time_s) + $sin(2.0 * PI * TONE2_F * time_s));

    lop = LO_AMP * $sin(2.0 * PI * LO_F * time_s) / 2.0;
    lon = -lop;
    small_p = small_rf / 2.0;
    small_n = -small_rf / 2.0;
    large_p = large_rf / 2.0;
    large_n = -large_rf / 2.0;
    tones_p = tones_rf / 2.0;
    tones_n = -tones_rf / 2.0;
  endtask

  task automatic accumulate(longint now_ps);
    real angle = 2.0 * PI * IF_F * now_ps * 1e-12;
    real c = $cos(angle);
    real s = $sin(angle);

    small_re += (small_ifp - small_ifn) * c;
    small_im -= (small_ifp - small_ifn) * s;
    large_re += (large_ifp - large_ifn) * c;
    large_im -= (large_ifp - large_ifn) * s;
    tones_re += (tones_ifp - tones_ifn) * c;
    tones_im -= (tones_ifp - tones_ifn) * s;
    dc_sum += dc_ifp - dc_ifn;
    trim_small_re += (trim_small_ifp - trim_small_ifn) * c;
    trim_small_im -= (trim_small_ifp - trim_small_ifn) * s;
    trim_tones_re += (trim_tones_ifp - trim_tones_ifn) * c;
    trim_tones_im -= (trim_tones_ifp - trim_tones_ifn) * s;
    trim_dc_sum += trim_dc_ifp - trim_dc_ifn;
    cap_tones_re += (cap_tones_ifp - cap_tones_ifn) * c;
    cap_tones_im -= (cap_tones_ifp - cap_tones_ifn) * s;
  endtask

  initial begin
    real b1, g_loss, i_ft, c_re, c_im, c_mag, scale;
    real small_gain, large_gain, small_expected, large_expected, drop, drop_expected;
    real dc, dc_expected, im2, im2_expected;
    real g, dr_trim, x, load_re, load_im, phase_re, phase_im, trim_re, trim_im, r_ratio;
    real trim_gain, trim_gain_expected, trim_dc, trim_dc_expected, trim_im2, trim_im2_expected;
    real cap_im2, cap_im2_expected;

    // Inputs for each picosecond are set half a step early, so every model's step at
    // n ps sees them without a race, and the outputs of that step are read half a step after.
    drive(0);
    #0.5;
    for (longint now_ps = 0; now_ps < STOP_PS; now_ps++) begin
      if (now_ps >= START_PS) accumulate(now_ps);
      drive(now_ps + 1);
      #1;
    end

    // expected
    b1 = lo_fundamental();
    g_loss = (pair_fundamental(voff_a_v) + pair_fundamental(voff_b_v)) / 2.0;
    scale = 0.5 * b1 * r_eff_ohm * pole(IF_F) * g_loss;
    small_expected = db(scale * gm_fundamental(SMALL_V) / SMALL_V);
    large_expected = db(scale * gm_fundamental(LARGE_V) / LARGE_V);
    drop_expected = small_expected - large_expected;

    // The feedthrough current is 2 / (T S) of I_source = 2 i_sw_a times Voff_A - Voff_B,
    // with T S = 2 pi v_lo_v for a sine LO of differential peak v_lo_v.
    i_ft = -k_src * 2.0 / (2.0 * PI * v_lo_v) * (2.0 * i_sw_a) * (voff_a_v - voff_b_v);
    dc_expected = -r_eff_ohm * i_ft;

    im2_phasor(dr_rel, vos_lo_v, c_re, c_im);
    c_mag = $sqrt(c_re * c_re + c_im * c_im);
    im2_expected = c_mag * TONE_V * TONE_V * pole(IF_F);

    // trimmed: the load leg on ifn and a capacitance of w R C = x on ifp, which is a load
    // mismatch of -j x, each change scaled by its own phasor
    g = 0.0;
    x = 0.0;
    for (int leg = 0; leg < 6; leg++) begin
      if (LOAD_CODE[leg]) g += 2.0 ** leg * load_leg0_rel;
      if (PHASE_CODE[leg]) x += 2.0 ** leg * phase_leg0;
    end
    dr_trim = g / (1.0 + g);
    im2_phasor(dr_rel + dr_trim, vos_lo_v, load_re, load_im);
    im2_phasor(dr_rel + x, vos_lo_v, phase_re, phase_im);
    load_re -= c_re;
    load_im -= c_im;
    rotate(phase_re - c_re, phase_im - c_im, phase_re, phase_im);
    trim_re = c_re + load_scale_re * load_re - load_scale_im * load_im + phase_scale_re * phase_re - phase_scale_im * phase_im;
    trim_im = c_im + load_scale_re * load_im + load_scale_im * load_re + phase_scale_re * phase_im + phase_scale_im * phase_re;
    trim_im2_expected = $sqrt(trim_re * trim_re + trim_im * trim_im) * TONE_V * TONE_V * pole(IF_F);

    // the capacitance alone, on ifn, so the step is -x
    x = 0.0;
    for (int leg = 0; leg < 6; leg++)
      if (CAP_CODE[leg]) x -= 2.0 ** leg * phase_leg0;
    im2_phasor(dr_rel + x, vos_lo_v, phase_re, phase_im);
    rotate(phase_re - c_re, phase_im - c_im, phase_re, phase_im);
    trim_re = c_re + phase_scale_re * phase_re - phase_scale_im * phase_im;
    trim_im = c_im + phase_scale_re * phase_im + phase_scale_im * phase_re;
    cap_im2_expected = $sqrt(trim_re * trim_re + trim_im * trim_im) * TONE_V * TONE_V * pole(IF_F);
    r_ratio = (1.0 + 1.0 / (1.0 + g)) / 2.0;
    trim_gain_expected = small_expected + db(r_ratio);
    trim_dc_expected = dc_expected * r_ratio - i_sw_a * r_eff_ohm * g / (1.0 + g);

    // measured
    trim_gain = db(2.0 * $sqrt(trim_small_re ** 2 + trim_small_im ** 2) / SAMPLES / SMALL_V);
    trim_im2 = 2.0 * $sqrt(trim_tones_re ** 2 + trim_tones_im ** 2) / SAMPLES;
    trim_dc = trim_dc_sum / SAMPLES;
    cap_im2 = 2.0 * $sqrt(cap_tones_re ** 2 + cap_tones_im ** 2) / SAMPLES;
    small_gain = db(2.0 * $sqrt(small_re ** 2 + small_im ** 2) / SAMPLES / SMALL_V);
    large_gain = db(2.0 * $sqrt(large_re ** 2 + large_im ** 2) / SAMPLES / LARGE_V);
    drop = small_gain - large_gain;
    im2 = 2.0 * $sqrt(tones_re ** 2 + tones_im ** 2) / SAMPLES;
    dc = dc_sum / SAMPLES;

    $display("b1 %.6f, gain loss from switch offset %.6f (%.4f dB)", b1, g_loss, db(g_loss));
    verdict(near(small_gain, small_expected, GAIN_TOLERANCE_DB),
            $sformatf("conversion gain at %.0f mV: %.4f dB, expected %.4f dB within %.2f dB",
                      SMALL_V * 1e3, small_gain, small_expected, GAIN_TOLERANCE_DB));
    verdict(near(dc, dc_expected, DC_TOLERANCE * (dc_expected < 0 ? -dc_expected : dc_expected)),
            $sformatf("IF DC offset from switch offsets %.0f and %.0f mV: %.4f mV, expected %.4f mV within %.1f %%",
                      voff_a_v * 1e3, voff_b_v * 1e3, dc * 1e3, dc_expected * 1e3, DC_TOLERANCE * 100));
    verdict(near(db(im2), db(im2_expected), IM2_TOLERANCE_DB),
            $sformatf("IM2 at %.0f MHz of two %.0f mV tones: %.4f uV, expected %.4f uV (|c| %.4g V/V^2) within %.2f dB",
                      IF_F / 1e6, TONE_V * 1e3, im2 * 1e6, im2_expected * 1e6, c_mag, IM2_TOLERANCE_DB));
    verdict(drop_expected > 1.0 && near(drop, drop_expected, COMPRESSION_TOLERANCE_DB),
            $sformatf("compression at %.0f mV (clip onset %.0f mV): gain falls %.3f dB, expected %.3f dB within %.1f dB",
                      LARGE_V * 1e3, 2.0 * i_sw_a / gm_s * 1e3, drop, drop_expected, COMPRESSION_TOLERANCE_DB));

    verdict(near(trim_gain, trim_gain_expected, GAIN_TOLERANCE_DB),
            $sformatf("conversion gain at load code %b: %.4f dB, expected %.4f dB within %.2f dB",
                      LOAD_CODE, trim_gain, trim_gain_expected, GAIN_TOLERANCE_DB));
    verdict(near(trim_dc, trim_dc_expected, DC_TOLERANCE * (trim_dc_expected < 0 ? -trim_dc_expected : trim_dc_expected)),
            $sformatf("IF DC offset at load code %b: %.4f mV, expected %.4f mV within %.1f %%",
                      LOAD_CODE, trim_dc * 1e3, trim_dc_expected * 1e3, DC_TOLERANCE * 100));
    verdict(near(db(trim_im2), db(trim_im2_expected), IM2_TOLERANCE_DB),
            $sformatf("IM2 at load code %b and phase code %b: %.4f uV, expected %.4f uV (untrimmed %.4f uV) within %.2f dB",
                      LOAD_CODE, PHASE_CODE, trim_im2 * 1e6, trim_im2_expected * 1e6, im2_expected * 1e6,
                      IM2_TOLERANCE_DB));
    verdict(near(db(cap_im2), db(cap_im2_expected), IM2_TOLERANCE_DB),
            $sformatf("IM2 at phase code %b alone: %.4f uV, expected %.4f uV (untrimmed %.4f uV) within %.2f dB",
                      CAP_CODE, cap_im2 * 1e6, cap_im2_expected * 1e6, im2_expected * 1e6, IM2_TOLERANCE_DB));

    if (failures > 0)
      $fatal(1, "km_mixer_tb: %0d of 8 checks failed", failures);
    $display("km_mixer_tb: all 8 checks passed");
    $finish;
  end
endmodule
