`timescale 1ns/1ps

module test_substep_dither;
  `include "harness.svh"

  localparam logic [3:0] WEIGHT = 4'hE;

  real         error_sum [4];
  int          error_count [4];
  real         difference;
  logic [15:0] readback;

  always @(posedge clk_ref) dco.follow_phase = $itor(dut.u_phase_accumulator.phase) / 1048576.0;

  always @(posedge clk_ref) begin
    #1;
    if (dut.track && dut.error_valid) begin
      error_sum[dut.error_dither]   += $itor(dut.error);
      error_count[dut.error_dither] += 1;
    end
  end

  task automatic start(input real share, input int shift);
    reset_logic();
    dco.follow       = 1'b1;
    dco.dither_share = share;
    write_fcw(6.309);
    write_register(LMS_SHIFT, 16'(shift << 4) | 16'd4);
    write_register(CONTROL, 16'h0013);
    repeat (20) @(posedge clk_ref);
    for (int d = 0; d < 4; d++) begin
      error_sum[d]   = 0.0;
      error_count[d] = 0;
    end
  endtask

  function automatic real weight();
    return $itor(dut.weight) / 256.0;
  endfunction

  task automatic weight_case(input real share);
    real mean;
    start(share, 8);
    repeat (2000) @(posedge clk_ref);
    mean = 0.0;
    repeat (2000) begin
      @(posedge clk_ref);
      #1 mean += weight() / 2000.0;
    end
    $display("dither delay %0.2f of a step: mean weight %0.2f, expected %0.2f", share, mean, share * 256.0);
    check(mean > share * 256.0 - 2.5 && mean < share * 256.0 + 2.5,
          $sformatf("dither weight converges to %0.1f", share * 256.0));
  endtask

  task automatic closed_loop_case(input real word, input bit learned);
    real mean;
    reset_logic();
    dco.dither_share = 0.30;
    dco.base_period  = 10.0 / word;
    write_fcw(word);
    write_register(START_OFFSET, 16'd8);
    write_register(LMS_SHIFT, 16'h0084);
    if (!learned) begin
      write_register(CONTROL, 16'h0080);
      write_register(WEIGHT, 16'h4CCD);
    end
    write_register(CONTROL, 16'h0013);
    repeat (3000) @(posedge clk_ref);
    mean = 0.0;
    repeat (2000) begin
      @(posedge clk_ref);
      #1 mean += weight() / 2000.0;
    end
    $display("closed loop at fcw %0.6f, dither delay 0.30 of a step: mean weight %0.2f, lock %0d", word, mean, lock);
    if (learned)
      check(lock && mean > 76.8 - 2.5 && mean < 76.8 + 2.5, $sformatf("weight learned in lock at fcw %0.6f", word));
    else
      check(lock && dut.weight == 16'h4CCD, $sformatf("preset weight held in lock at fcw %0.6f", word));
  endtask

  // the weight learns only away from the words where the edge parks
  task automatic learning_case(input real word, input bit learning);
    reset_logic();
    write_fcw(word);
    write_register(CONTROL, 16'h0013);
    repeat (20) @(posedge clk_ref);
    #1;
    $display("fcw %0.7f: track %0d, weight learning %0d", word, dut.track, dut.weight_learning);
    if (learning)
      check(dut.track && dut.weight_learning, $sformatf("weight learns at fcw %0.7f", word));
    else
      check(dut.track && !dut.weight_learning, $sformatf("weight held at fcw %0.7f", word));
  endtask

  initial begin
    // a known quarter-step delay with the weight held near its start value
    start(0.25, 15);
    repeat (2000) @(posedge clk_ref);
    difference = error_sum[3] / error_count[3] - error_sum[0] / error_count[0];
    $display("mean error at d = 3 less d = 0: %0.2f (1/4096 period), weight %0.3f, %0d and %0d samples",
             difference, weight(), error_count[3], error_count[0]);
    check(error_count[0] > 300 && error_count[3] > 300, "every dither code occurs");
    check(difference > -24.0 && difference < 24.0, "d times the weight is added back to the measured phase");

    // the weight learns the dither delay from below and from above
    weight_case(0.20);
    weight_case(0.30);

    write_register(CONTROL, 16'h0083);
    read_register(WEIGHT, readback);
    $display("weight read-back %h", readback);
    check(readback == dut.weight, "dither weight read back on page 1");

    // held on or within 2^-14 of a multiple of 1/64
    learning_case(6.25, 1'b0);
    learning_case(6.25 + 1.0 / 1048576.0, 1'b0);
    learning_case(6.25 + 64.0 / 1048576.0, 1'b0);
    learning_case(6.25 - 64.0 / 1048576.0, 1'b0);
    learning_case(6.25 + 1.0 / 64.0, 1'b0);
    learning_case(6.0 + 3.0 / 64.0, 1'b0);
    learning_case(6.25 + 65.0 / 1048576.0, 1'b1);
    learning_case(6.25 - 65.0 / 1048576.0, 1'b1);
    learning_case(6.25 + 1.0 / 64.0 + 1.0 / 1048576.0, 1'b0);
    learning_case(6.25 + 1.0 / 64.0 - 64.0 / 1048576.0, 1'b0);
    learning_case(6.25 + 1.0 / 64.0 + 65.0 / 1048576.0, 1'b1);
    learning_case(6.25 + 1.0 / 64.0 - 65.0 / 1048576.0, 1'b1);
    learning_case(6.25 + 1.0 / 4096.0, 1'b1);

    // in a closed loop the weight is learned at 6.309 and its preset held at 6.25 and just off it
    closed_loop_case(6.309, 1'b1);
    closed_loop_case(6.25, 1'b0);
    closed_loop_case(6.25 + 1.0 / 1048576.0, 1'b0);

    // dither off leaves the code at zero and the weight untouched
    reset_logic();
    write_register(CONTROL, 16'h0003);
    repeat (200) @(posedge clk_ref);
    #1;
    check(dither == 2'd0 && dut.weight == 16'h4000, "dither off holds d at zero and the weight at 64");
    $finish;
  end
endmodule
