`timescale 1ns/1ps

module test_probe_settling;
  `include "harness.svh"

  localparam logic [3:0] PRESET_BAND_STEP = 4'hC;

  int  reads;
  bit  read_seen;
  real step_worst;
  real worst_ps;
  real sum_square;
  real true_error;
  real error_ps;
  int  samples;
  int  clamped;

  function automatic real wrapped(input real x);
    return x - $floor(x + 0.5);
  endfunction

  function automatic real step_codes();
    return $itor(dut.band_step) / 256.0;
  endfunction

  // preset start with the integral resting at start_fine and a band step of exactly step fine codes
  task automatic start_at(input int start_fine, input int step);
    reset_logic();
    dco.band_center = 32.0;
    dco.center_fine = start_fine;
    dco.base_period = 1.6;
    dco.band_step   = 0.000256 * step / 1.6;
    dco.drift_ns    = 0.0;
    dco.carry_band  = 64;
    dco.carry_ns    = 0.0;
    preset_start(start_fine, step);
  endtask

  // one reference cycle, counting the reads of the pair and the step's distance from the exact one
  task automatic follow(input int step);
    @(posedge clk_ref);
    #0.5;
    if (dut.u_sequencer.probe_age == 3'd4 && !read_seen) reads++;
    read_seen = dut.u_sequencer.probe_age == 3'd4;
    if ($abs(step_codes() - step) > step_worst) step_worst = $abs(step_codes() - step);
    true_error = wrapped($itor(dut.phase) / 1048576.0 - $itor(dut.fcw) / 1048576.0 - dco.phase);
    error_ps   = true_error * dco.period_ns * 1000.0;
    if ($abs(error_ps) > worst_ps) worst_ps = $abs(error_ps);
    sum_square += error_ps * error_ps;
    samples++;
    if (dut.probing && (dut.fine == 8'd0 || dut.fine == 8'd255)) clamped++;
  endtask

  task automatic exact_step(input int start_fine);
    start_at(start_fine, 75);
    reads      = 0;
    read_seen  = 1'b0;
    step_worst = 0.0;
    worst_ps   = 0.0;
    sum_square = 0.0;
    samples    = 0;
    while (reads < 48) follow(75);
    $display("fine %0d: step within %0.2f codes of 75 over 48 reads, worst phase error %0.1f ps, %0.2f ps rms",
             start_fine, step_worst, worst_ps, $sqrt(sum_square / samples));
    check(step_worst <= 5.0, $sformatf("exact step held within 5 codes over 48 reads from fine %0d", start_fine));
    check(worst_ps < 30.0, $sformatf("phase error under 30 ps while probing from fine %0d", start_fine));
    check(dut.hops == 0, "no hop with the integral short of the outer eighth");

    while (dut.u_sequencer.probe_count != 9'h1FF && samples < 40000) follow(75);
    $display("fine %0d: band step %0.3f after 511 reads (%0d cycles), %0.2f ps rms",
             start_fine, step_codes(), samples, $sqrt(sum_square / samples));
    check(dut.u_sequencer.probe_count == 9'h1FF, "511 reads of the pair");
    check($abs(step_codes() - 75.0) <= 1.0, $sformatf("exact step within a code after 511 reads from fine %0d",
          start_fine));
  endtask

  initial begin
    // both sides of the fine range
    exact_step(40);
    exact_step(215);

    // a long step near the low end, where a probe with the largest offset would leave the fine range
    start_at(63, 170);
    clamped = 0;
    reads   = 0;
    samples = 0;
    repeat (3000) follow(170);
    $display("step 170 at fine 63: %0d reads, %0d clamped probe cycles", reads, clamped);
    check(clamped == 0, "no probe clamps at an end of the fine range");
    check($abs(step_codes() - 170.0) <= 2.0, "step of 170 codes kept");
    $finish;
  end
endmodule
