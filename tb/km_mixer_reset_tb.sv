// Start-up testbench of the km_mixer model: no unknown or NaN output from time 0, run with a matched parameter file

module km_mixer_reset_tb;
  timeunit 1ps;
  timeprecision 1fs;

  `include "km_mixer_sample.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real LO_F = 2.44e9;
  localparam real RF_F = 2.445e9;
  localparam real LO_START_PS = 2000.0;
  localparam real RF_START_PS = 3000.0;
  localparam real STOP_PS = 10000.0;

  real rfp = 0.0, rfn = 0.0, lop = 0.0, lon = 0.0;
  wire real ifp, ifn;

  km_mixer mixer (.rfp(rfp), .rfn(rfn), .lop(lop), .lon(lon), .trim_load(7'd0), .trim_phase(7'd0), .ifp(ifp), .ifn(ifn));

  function automatic bit broken(real value);
    return $isunknown($realtobits(value)) || value != value || value - value != 0.0;
  endfunction

  task automatic check_defined();
    if (broken(ifp) || broken(ifn))
      $fatal(1, "FAIL km_mixer output undefined at %.1f ps: ifp %g, ifn %g", $realtime, ifp, ifn);
  endtask

  always @(ifp or ifn) check_defined();

  initial begin
    real time_s;

    check_defined();

    // With the inputs at 0 and no mismatch the IF must sit exactly at vcm_if_v from the
    // model's first update on.
    #0.5;
    while ($realtime < LO_START_PS) begin
      check_defined();
      if (ifp != vcm_if_v || ifn != vcm_if_v)
        $fatal(1, "FAIL km_mixer IF at %.1f ps is %g and %g with the inputs at 0, expected %g",
               $realtime, ifp, ifn, vcm_if_v);
      #0.5;
    end
    $display("PASS IF at vcm_if_v (%g V) from 0.5 ps to %0.0f ps with the inputs at 0", vcm_if_v, LO_START_PS);

    // LO, then a 10 mV RF tone
    while ($realtime < STOP_PS) begin
      time_s = $realtime * 1e-12;
      lop = 0.4 * $sin(2.0 * PI * LO_F * (time_s - LO_START_PS * 1e-12));
      lon = -lop;
      if ($realtime >= RF_START_PS) begin
        rfp = 5e-3 * $sin(2.0 * PI * RF_F * (time_s - RF_START_PS * 1e-12));
        rfn = -rfp;
      end
      check_defined();
      #0.5;
    end
    $display("PASS no unknown or NaN output from 0 to %0.0f ps", STOP_PS);
    $finish;
  end
endmodule
