// Reset test of km_cal: counts outputs that are unknown after a reset at power-up and in mid-search
`timescale 1ns / 1ps

module km_cal_reset_tb;

  localparam int SETTLE_CLOCKS = 20;

  logic               clk = 1'b0;
  logic               rst_n = 1'bx;
  logic               start = 1'bx;
  logic               meas_valid = 1'bx;
  logic signed [15:0] im2_i = 'x;
  logic signed [15:0] im2_q = 'x;
  wire                meas_req, busy, done;
  wire  [6:0]         trim_load, trim_phase;
  wire  [1:0]         status;

  km_cal dut (
    .clk, .rst_n, .start, .meas_req, .meas_valid, .im2_i, .im2_q,
    .trim_load, .trim_phase, .busy, .done, .status
  );

  always #10 clk = ~clk;

  // Detector: a fixed reading a few clocks after each request
  integer requests = 0;
  integer wait_clocks = 0;
  logic   answering = 1'b0;

  always @(posedge clk)
    if (answering) begin
      meas_valid <= 1'b0;
      if (meas_req && wait_clocks == 0 && !meas_valid) begin
        wait_clocks <= 4;
        requests <= requests + 1;
      end else if (wait_clocks == 1) begin
        im2_i <= 16'sd900 - 16'sd37 * requests[15:0];
        im2_q <= -16'sd400 + 16'sd53 * requests[15:0];
        meas_valid <= 1'b1;
        wait_clocks <= 0;
      end else if (wait_clocks > 1) begin
        wait_clocks <= wait_clocks - 1;
      end
    end

  // Unknown outputs: each output counts once for each reset in which it is ever X or Z
  integer unknown_outputs = 0;
  logic [5:0] seen;

  task automatic sample();
    seen[0] |= $isunknown(meas_req);
    seen[1] |= $isunknown(trim_load);
    seen[2] |= $isunknown(trim_phase);
    seen[3] |= $isunknown(busy);
    seen[4] |= $isunknown(done);
    seen[5] |= $isunknown(status);
  endtask

  task automatic report(input string when);
    string names [0:5];
    names = '{"meas_req", "trim_load", "trim_phase", "busy", "done", "status"};
    for (int k = 0; k < 6; k++)
      if (seen[k]) begin
        $display("unknown after reset %0s: %0s", when, names[k]);
        unknown_outputs = unknown_outputs + 1;
      end
  endtask

  // Outputs from 1 ns after the reset's assertion to SETTLE_CLOCKS after its release
  task automatic watch_reset(input string when, input int held_clocks);
    seen = '0;
    #1 sample();
    for (int k = 0; k < held_clocks; k++) begin
      @(negedge clk) sample();
    end
    start = 1'b0;
    meas_valid = 1'b0;
    im2_i = '0;
    im2_q = '0;
    @(negedge clk) sample();
    rst_n = 1'b1;
    for (int k = 0; k < SETTLE_CLOCKS; k++) begin
      @(negedge clk) sample();
    end
    report(when);
  endtask

  initial begin
    // power-up with every input unknown, the reset asserted before the first clock edge
    #2 rst_n = 1'b0;
    watch_reset("at power-up", 4);

    // a search under way, then a reset between clock edges
    answering = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (requests == 6);
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b0;
    answering = 1'b0;
    start = 1'bx;
    meas_valid = 1'bx;
    im2_i = 'x;
    im2_q = 'x;
    watch_reset("in mid-search", 3);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // A search that never asks for six readings would hang the test, so it ends with no count.
  initial begin
    #2_000_000;
    $display("FAIL the search asked for %0d readings before the time limit", requests);
    $finish(0);
  end

endmodule
