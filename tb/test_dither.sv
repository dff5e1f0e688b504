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
    $finish;
  end
endmodule
