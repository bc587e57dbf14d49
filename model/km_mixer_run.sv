// Sine stimulus for km_mixer from plusargs, writing time vrf vif in the ngspice wrdata layout

module km_mixer_run;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979323846;

  real rfp, rfn, lop, lon;
  wire real ifp, ifn;

  logic [6:0] trim_load = 7'd0, trim_phase = 7'd0;

  km_mixer mixer (.rfp(rfp), .rfn(rfn), .lop(lop), .lon(lon), .trim_load(trim_load), .trim_phase(trim_phase),
                  .ifp(ifp), .ifn(ifn));

  real rf_amp, rf_f1, rf_f2, lo_amp, lo_f, start_ns, stop_ns, write_ps;
  bit two_tones;
  string out_path;
  int out;
  longint start_ps, stop_ps, every_ps;
  real v_rf;

  task automatic require(string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "km_mixer_run: give +%s", name);
  endtask

  // a signed code from -63 to 63 as the DAC's sign and magnitude
  function automatic logic [6:0] sign_magnitude(int value);
    return value < 0 ? {1'b1, 6'(-value)} : {1'b0, 6'(value)};
  endfunction

  task automatic code(string name, output logic [6:0] bits);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) value = 0;
    if (value < -63 || value > 63)
      $fatal(1, "km_mixer_run: %s must lie in -63 .. 63, got %0d", name, value);
    bits = sign_magnitude(value);
  endtask

  task automatic drive(longint now_ps);
    real time_s = now_ps * 1e-12;

    v_rf = rf_amp * $sin(2.0 * PI * rf_f1 * time_s);
    if (two_tones) v_rf = v_rf + rf_amp * $sin(2.0 * PI * rf_f2 * time_s);
    rfp = v_rf / 2.0;
    rfn = -v_rf / 2.0;
    lop = lo_amp * $sin(2.0 * PI * lo_f * time_s) / 2.0;
    lon = -lop;
  endtask

  initial begin
    // plusargs
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "km_mixer_run: give +out=FILE");
    require("rf_amp", rf_amp);
    require("rf_f1", rf_f1);
    two_tones = $value$plusargs("rf_f2=%f", rf_f2);
    require("lo_amp", lo_amp);
    require("lo_f", lo_f);
    require("stop_ns", stop_ns);
    require("write_ps", write_ps);
    if (!$value$plusargs("start_ns=%f", start_ns)) start_ns = 0.0;
    code("trim_load", trim_load);
    code("trim_phase", trim_phase);

    if (!(rf_amp >= 0.0 && rf_f1 > 0.0 && lo_amp > 0.0 && lo_f > 0.0))
      $fatal(1, "km_mixer_run: amplitudes and frequencies must be positive");
    if (two_tones && !(rf_f2 > 0.0))
      $fatal(1, "km_mixer_run: rf_f2 must be positive");
    if (!(write_ps >= 1.0 && write_ps == $rtoi(write_ps)))
      $fatal(1, "km_mixer_run: write_ps must be a whole number of picoseconds, got %g", write_ps);
    start_ps = $rtoi(start_ns * 1000.0 + 0.5);
    stop_ps = $rtoi(stop_ns * 1000.0 + 0.5);
    every_ps = $rtoi(write_ps);
    if (!(start_ns >= 0.0 && stop_ps > start_ps))
      $fatal(1, "km_mixer_run: need 0 <= start_ns < stop_ns, got %g and %g", start_ns, stop_ns);

    out = $fopen(out_path, "w");
    if (out == 0)
      $fatal(1, "km_mixer_run: cannot write %s", out_path);
    $fdisplay(out, "# written by model/km_mixer_run.sv");
    $fdisplay(out, " time vrf vif");

    // The inputs for each picosecond are set half a step early, so the model's step at
    // n ps sees them without a race, and the row for n ps is written half a step after.
    drive(0);
    #0.5;
    for (longint now_ps = 0; now_ps <= stop_ps; now_ps++) begin
      if (now_ps >= start_ps && (now_ps - start_ps) % every_ps == 0)
        $fdisplay(out, " %.9e %.9e %.9e", now_ps * 1e-12, v_rf, ifp - ifn);
      drive(now_ps + 1);
      #1;
    end

    $fclose(out);
    $finish;
  end
endmodule
