`timescale 1ns/1ps

module test_dither;
  `include "harness.svh"

  localparam int CYCLES = 4000;

  real   mean_gradient;
  real   gradient_sum;
  int    updates;
  int    dithered;
  int    supply_start;

  // the ideal dco sits exactly on the logic's own prediction
  always @(posedge clk_ref) dco.follow_phase = $itor(dut.u_phase_accumulator.phase) / 1048576.0;

  task automatic run_case(input real fcw, input real step_ratio, output real mean);
    reset_logic();
    dco.follow     = 1'b1;
    dco.step_ratio = step_ratio;
    write_fcw(fcw);
    write_register(CONTROL, 16'h000F);
    repeat (200) @(posedge clk_ref);

    gradient_sum = 0.0;
    updates      = 0;
    dithered     = 0;
    supply_start = dut.supply;
    repeat (CYCLES) begin
      @(posedge clk_ref);
      #1;
      if (dut.u_lms_calibration.enable && dut.error_valid) begin
        gradient_sum += $itor(dut.u_lms_calibration.gradient) / 1048576.0;
        updates++;
      end
      if (dut.index != 3'((dut.u_phase_accumulator.phase[19:0] - 20'h1_C000) >> 17)) dithered++;
    end
    mean = gradient_sum / updates;
    $display("fcw %0.3f, tdc step ratio %0.2f: %0d updates, %0d dithered selections, mean update %0.6f, supply %0d -> %0d",
             fcw, step_ratio, updates, dithered, mean, supply_start, dut.supply);
    check(updates > CYCLES - 10 && dithered > CYCLES * 3 / 10 && dithered < CYCLES * 7 / 10,
          $sformatf("dither active with calibration at fcw %0.3f", fcw));
  endtask

  // in lock with the sub-step dither on, where the fraction no longer sweeps the cell at 6.25
  task automatic locked_case(input real step_ratio, output real mean);
    reset_logic();
    dco.follow      = 1'b0;
    dco.base_period = 1.6;
    dco.step_ratio  = step_ratio;
    write_fcw(6.25);
    write_register(START_OFFSET, 16'd8);
    write_register(CONTROL, 16'h001F);
    repeat (1000) @(posedge clk_ref);

    gradient_sum = 0.0;
    updates      = 0;
    repeat (CYCLES) begin
      @(posedge clk_ref);
      #1;
      if (dut.u_lms_calibration.enable && dut.error_valid) begin
        gradient_sum += $itor(dut.u_lms_calibration.gradient) / 1048576.0;
        updates++;
      end
    end
    mean = gradient_sum / updates;
    $display("in lock at fcw 6.25 with sub-step dither, tdc step ratio %0.2f: mean update %0.6f, lock %0d",
             step_ratio, mean, lock);
  endtask

  initial begin
    run_case(6.3, 1.0, mean_gradient);
    check(mean_gradient > -1.0 / 1024.0 && mean_gradient < 1.0 / 1024.0,
          "mean lms update zero with dither and an exact step at fcw 6.3");
    run_case(6.25, 1.0, mean_gradient);
    check(mean_gradient > -1.0 / 1024.0 && mean_gradient < 1.0 / 1024.0,
          "mean lms update zero with dither and an exact step at fcw 6.25");
    run_case(6.3, 0.9, mean_gradient);
    check(mean_gradient < -4.0 / 1024.0, "short tdc step drives the supply code down at fcw 6.3");
    run_case(6.3, 1.1, mean_gradient);
    check(mean_gradient > 4.0 / 1024.0, "long tdc step drives the supply code up at fcw 6.3");
    locked_case(1.0, mean_gradient);
    check(lock && mean_gradient > -1.0 / 1024.0 && mean_gradient < 1.0 / 1024.0,
          "mean lms update zero in lock with sub-step dither and an exact step");
    locked_case(0.9, mean_gradient);
    check(lock && mean_gradient < -4.0 / 1024.0, "short tdc step drives the supply code down in lock with sub-step dither");
    locked_case(1.1, mean_gradient);
    check(lock && mean_gradient > 4.0 / 1024.0, "long tdc step drives the supply code up in lock with sub-step dither");
    $finish;
  end
endmodule
