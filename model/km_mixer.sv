// Real-number model of km_mixer for system and yield simulations.
// The Gm turns the RF voltage into a current with a third-order term and a clip, and a
// square-law switch pair commutates it at the LO rate, scaled by the gain loss from switch offset.
// The switches' DC feedthrough and the IM2 of the mismatch sample are added before a one-pole
// IF network, and the model steps every 1 ps from its present inputs. The two trim codes add
// their own mismatch to the sample, so the IM2, the gain and the IF offset follow them.

module km_mixer (
  input  real rfp,
  input  real rfn,
  input  real lop,
  input  real lon,
  input  logic [6:0] trim_load,
  input  logic [6:0] trim_phase,
  output real ifp,
  output real ifn
);
  timeunit 1ps;
  timeprecision 1fs;

  localparam real STEP_S = 1e-12;
  localparam real PI = 3.14159265358979323846;
  localparam int KEYS = 66;
  localparam int LEGS = 6;

  // parameter file keys
  string names [0:KEYS-1] = '{
    "gm_s", "a3_per_v2", "i_sw_a", "lo_gain", "v_lo_v", "v_sw_v", "r_eff_ohm", "f_if_hz",
    "k_src", "vcm_if_v",
    "c0_re", "c0_im", "c_r_re", "c_r_im", "c_vt_re", "c_vt_im", "c_beta_re", "c_beta_im",
    "c_gm_re", "c_gm_im", "c_prod_re", "c_prod_im", "c_lo_re", "c_lo_im", "c_lor_re", "c_lor_im",
    "c_lo_gm_re", "c_lo_gm_im", "c_lor_gm_re", "c_lor_gm_im", "c_ib_re", "c_ib_im",
    "c_ib_vt_re", "c_ib_vt_im", "c_ib_beta_re", "c_ib_beta_im", "c_ib_r_re", "c_ib_r_im",
    "c_l_re", "c_l_im",
    "dr_rel", "dvt_v", "dbeta_rel", "vos_gm_v", "voff_a_v", "voff_b_v", "vos_lo_v", "dr_lo_rel",
    "dib_rel", "dl_rel",
    "load_leg0_rel", "load_leg1_rel", "load_leg2_rel", "load_leg3_rel", "load_leg4_rel", "load_leg5_rel",
    "phase_leg0", "phase_leg1", "phase_leg2", "phase_leg3", "phase_leg4", "phase_leg5",
    "load_scale_re", "load_scale_im", "phase_scale_re", "phase_scale_im"
  };
  real values [0:KEYS-1];
  bit  seen [0:KEYS-1];

  real gm_s, a3_per_v2, i_sw_a, lo_gain, v_lo_v, v_sw_v, r_eff_ohm, f_if_hz, k_src, vcm_if_v;
  real dr_rel, dvt_v, dbeta_rel, vos_gm_v, voff_a_v, voff_b_v, vos_lo_v, dr_lo_rel, dib_rel, dl_rel;

  real load_leg [0:LEGS-1];
  real phase_leg [0:LEGS-1];
  real load_scale_re, load_scale_im, phase_scale_re, phase_scale_im;

  // derived at time 0
  real i_clip, g_loss, i_ft, alpha;

  // derived from the trim codes
  real c_mag, r_trim_ohm, v_trim_v;

  // IF state
  real v_if;

  // codes of the last trim derivation
  logic [6:0] load_seen, phase_seen;
  bit trim_derived;

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Icarus' %f takes "." as 0 and stops quietly at junk, so every value is
  // matched against [+-]digits[.digits][e[+-]digits] before it is converted.
  function automatic bit is_number(string text);
    int position = 0;
    int digits = 0;

    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;

    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic int key_index(string key);
    for (int index = 0; index < KEYS; index++)
      if (names[index] == key) return index;
    return -1;
  endfunction

  function automatic real value_of(string key);
    return values[key_index(key)];
  endfunction

  task automatic read_parameters();
    string path, line, key, text, rest;
    string missing;
    int file, count, number, index;
    real value;

    if (!$value$plusargs("km_mixer_params=%s", path))
      $fatal(1, "km_mixer: no parameter file, give +km_mixer_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "km_mixer: cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      count = $sscanf(line, "%s %s %s", key, text, rest);
      if (count <= 0 || key[0] == "#") continue;

      if (count != 2 || !is_number(text)) begin
        if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
        $fatal(1, "km_mixer: %s:%0d: expected 'name value', found '%s'", path, number, line);
      end
      index = key_index(key);
      if (index < 0)
        $fatal(1, "km_mixer: %s:%0d: unknown key '%s'", path, number, key);
      if (seen[index])
        $fatal(1, "km_mixer: %s:%0d: key '%s' given twice", path, number, key);
      void'($sscanf(text, "%f", value));
      if (!finite(value))
        $fatal(1, "km_mixer: %s:%0d: value of '%s' is out of range", path, number, key);
      values[index] = value;
      seen[index] = 1;
    end
    $fclose(file);

    missing = "";
    for (index = 0; index < KEYS; index++)
      if (!seen[index]) missing = {missing, " ", names[index]};
    if (missing != "")
      $fatal(1, "km_mixer: %s lacks keys:%s", path, missing);
  endtask

  task automatic check_positive(string key);
    if (!(value_of(key) > 0.0))
      $fatal(1, "km_mixer: %s must be positive, got %g", key, value_of(key));
  endtask

  function automatic real complex_magnitude(real re, real im);
    return $sqrt(re * re + im * im);
  endfunction

  task automatic check_finite(string name, real value);
    if (!finite(value))
      $fatal(1, "km_mixer: %s is %g at %0t", name, value, $realtime);
  endtask

  task automatic derive();
    real c_re, c_im;

    check_positive("gm_s");
    check_positive("i_sw_a");
    check_positive("lo_gain");
    check_positive("v_lo_v");
    check_positive("v_sw_v");
    check_positive("r_eff_ohm");
    check_positive("f_if_hz");

    gm_s = value_of("gm_s");
    a3_per_v2 = value_of("a3_per_v2");
    i_sw_a = value_of("i_sw_a");
    lo_gain = value_of("lo_gain");
    v_lo_v = value_of("v_lo_v");
    v_sw_v = value_of("v_sw_v");
    r_eff_ohm = value_of("r_eff_ohm");
    f_if_hz = value_of("f_if_hz");
    k_src = value_of("k_src");
    vcm_if_v = value_of("vcm_if_v");
    dr_rel = value_of("dr_rel");
    dvt_v = value_of("dvt_v");
    dbeta_rel = value_of("dbeta_rel");
    vos_gm_v = value_of("vos_gm_v");
    voff_a_v = value_of("voff_a_v");
    voff_b_v = value_of("voff_b_v");
    vos_lo_v = value_of("vos_lo_v");
    dr_lo_rel = value_of("dr_lo_rel");
    dib_rel = value_of("dib_rel");
    dl_rel = value_of("dl_rel");
    for (int leg = 0; leg < LEGS; leg++) begin
      load_leg[leg] = value_of($sformatf("load_leg%0d_rel", leg));
      phase_leg[leg] = value_of($sformatf("phase_leg%0d", leg));
      if (load_leg[leg] < 0.0)
        $fatal(1, "km_mixer: load_leg%0d_rel must not be negative, got %g", leg, load_leg[leg]);
    end
    load_scale_re = value_of("load_scale_re");
    load_scale_im = value_of("load_scale_im");
    phase_scale_re = value_of("phase_scale_re");
    phase_scale_im = value_of("phase_scale_im");

    // One side's switch current reaches zero when the differential Gm current is 2 i_sw_a.
    i_clip = 2.0 * i_sw_a;

    // Gain loss from switch offset (Wang and Wong, Effects of Mismatch on CMOS
    // Double-Balanced Mixers, Section III.B, Eq. 20). Each pair's fundamental scales by
    // cos(asin(Voff / V_LO)) with V_LO the differential gate peak, which the paper expands
    // to second order with its single-ended amplitude. The mixer takes the mean of both pairs.
    g_loss = ($cos($asin(voff_a_v / v_lo_v)) + $cos($asin(voff_b_v / v_lo_v))) / 2.0;
    check_finite("g_loss (is an offset beyond v_lo_v?)", g_loss);

    // DC feedthrough, Eq. 17 of the same section with I_source = 2 i_sw_a
    i_ft = -k_src * i_sw_a * (2.0 / PI) * (voff_a_v - voff_b_v) / v_lo_v;
    check_finite("i_ft", i_ft);

    alpha = 1.0 - $exp(-STEP_S * 2.0 * PI * f_if_hz);
  endtask


  // IM2 coefficient of the sample, summed as phasors, with the load's dR/R and the LO
  // pair's offset given, so that each knob can move its own term
  task automatic im2_sum(input real dr, input real vos_lo, output real c_re, output real c_im);
    c_re = value_of("c0_re") + value_of("c_r_re") * dr + value_of("c_vt_re") * dvt_v
         + value_of("c_beta_re") * dbeta_rel + value_of("c_gm_re") * vos_gm_v
         + value_of("c_prod_re") * vos_gm_v * (voff_a_v + voff_b_v)
         + value_of("c_lo_re") * vos_lo + value_of("c_lor_re") * dr_lo_rel
         + value_of("c_lo_gm_re") * vos_lo * vos_gm_v + value_of("c_lor_gm_re") * dr_lo_rel * vos_gm_v
         + dib_rel * (value_of("c_ib_re") + value_of("c_ib_vt_re") * dvt_v
                      + value_of("c_ib_beta_re") * dbeta_rel + value_of("c_ib_r_re") * dr)
         + value_of("c_l_re") * dl_rel;
    c_im = value_of("c0_im") + value_of("c_r_im") * dr + value_of("c_vt_im") * dvt_v
         + value_of("c_beta_im") * dbeta_rel + value_of("c_gm_im") * vos_gm_v
         + value_of("c_prod_im") * vos_gm_v * (voff_a_v + voff_b_v)
         + value_of("c_lo_im") * vos_lo + value_of("c_lor_im") * dr_lo_rel
         + value_of("c_lo_gm_im") * vos_lo * vos_gm_v + value_of("c_lor_gm_im") * dr_lo_rel * vos_gm_v
         + dib_rel * (value_of("c_ib_im") + value_of("c_ib_vt_im") * dvt_v
                      + value_of("c_ib_beta_im") * dbeta_rel + value_of("c_ib_r_im") * dr)
         + value_of("c_l_im") * dl_rel;
  endtask

  // magnitude bits of a sign-magnitude code, each leg's value summed
  function automatic real load_legs_on(logic [6:0] code);
    real sum = 0.0;
    for (int leg = 0; leg < LEGS; leg++)
      if (code[leg]) sum += load_leg[leg];
    return sum;
  endfunction

  function automatic real phase_legs_on(logic [6:0] code);
    real sum = 0.0;
    for (int leg = 0; leg < LEGS; leg++)
      if (code[leg]) sum += phase_leg[leg];
    return sum;
  endfunction

  // Knob 1 adds a leg of conductance g (over the load's) beside one load, so that side's
  // dR/R is -g / (1 + g). Knob 2 hangs a capacitance C beside one load, which at the IM2
  // frequency is an imaginary load mismatch of -j w R C on that side. Its legs hold w R C, so we
  // take the load sum's change for a real step of w R C and turn it by -90 degrees. Each knob's
  // change of the IM2 is scaled by the transistors' large-code leverage over the model's.
  task automatic derive_trim();
    real g, dr_trim, cap_trim, base_re, base_im, load_re, load_im, cap_re, cap_im, phase_re, phase_im;
    real c_re, c_im;
    bit side_n;

    if ($isunknown(trim_load) || $isunknown(trim_phase))
      $fatal(1, "km_mixer: trim code unknown at %0t (load %b, phase %b)", $realtime, trim_load, trim_phase);

    g = load_legs_on(trim_load);
    side_n = trim_load[6];
    dr_trim = side_n ? g / (1.0 + g) : -g / (1.0 + g);
    cap_trim = trim_phase[6] ? -phase_legs_on(trim_phase) : phase_legs_on(trim_phase);

    im2_sum(dr_rel, vos_lo_v, base_re, base_im);
    im2_sum(dr_rel + dr_trim, vos_lo_v, load_re, load_im);
    im2_sum(dr_rel + cap_trim, vos_lo_v, cap_re, cap_im);
    load_re -= base_re;
    load_im -= base_im;
    phase_re = cap_im - base_im;
    phase_im = base_re - cap_re;
    c_re = base_re + load_scale_re * load_re - load_scale_im * load_im
         + phase_scale_re * phase_re - phase_scale_im * phase_im;
    c_im = base_im + load_scale_re * load_im + load_scale_im * load_re
         + phase_scale_re * phase_im + phase_scale_im * phase_re;
    c_mag = complex_magnitude(c_re, c_im);
    check_finite("|c|", c_mag);

    // The leg lowers one side's resistance, so the mean IF resistance falls and that side's
    // DC level rises by its share of the load current (i_sw_a a side).
    r_trim_ohm = r_eff_ohm * (1.0 + 1.0 / (1.0 + g)) / 2.0;
    v_trim_v = (side_n ? -1.0 : 1.0) * i_sw_a * r_eff_ohm * g / (1.0 + g);
  endtask

  task automatic step();
    real v_rf, i_d, x, s, i_if, v_in;

    // Codes may change during a run, as the calibration logic drives them.
    if (!trim_derived || trim_load !== load_seen || trim_phase !== phase_seen) begin
      derive_trim();
      load_seen = trim_load;
      phase_seen = trim_phase;
      trim_derived = 1;
    end

    // Gm with its third-order term and clip. The cubic turns back past
    // v_rf = 1 / sqrt(3 a3_per_v2) and the clip hides that only until it falls under
    // 2 i_sw_a again (about 360 mV peak with the tt values), so larger RF peaks are outside the model.
    v_rf = rfp - rfn;
    i_d = gm_s * v_rf * (1.0 - a3_per_v2 * v_rf * v_rf);
    if (i_d > i_clip) i_d = i_clip;
    else if (i_d < -i_clip) i_d = -i_clip;

    // square-law commutation
    x = lo_gain * (lop - lon) / v_sw_v;
    if (x >= 1.0) s = 1.0;
    else if (x <= -1.0) s = -1.0;
    else s = x * $sqrt(2.0 - x * x);

    i_if = g_loss * i_d * s + i_ft;
    v_in = -r_trim_ohm * i_if + v_trim_v + c_mag * v_rf * v_rf;

    // one-pole IF network, exact for an input held over the step
    v_if = v_if + (v_in - v_if) * alpha;
    if (!finite(v_in) || !finite(v_if))
      $fatal(1, "km_mixer: IF voltage is not finite at %0t (drive %g, output %g)", $realtime, v_in, v_if);
    ifp = vcm_if_v + v_if / 2.0;
    ifn = vcm_if_v - v_if / 2.0;
  endtask

  initial begin
    read_parameters();
    derive();
    v_if = 0.0;
    ifp = vcm_if_v;
    ifn = vcm_if_v;
    forever begin
      #1;
      step();
    end
  end
endmodule
