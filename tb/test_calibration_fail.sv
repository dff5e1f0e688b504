`timescale 1ns/1ps

module test_calibration_fail;
  `include "harness.svh"

  logic [15:0] status;
  int          cycles;

  always @(posedge clk_ref) dco.follow_phase = $itor(dut.u_phase_accumulator.phase) / 1048576.0;

  initial begin
    reset_logic();
    dco.follow     = 1'b1;
    dco.step_ratio = 0.6;
    write_fcw(6.3);
    write_register(PRESET_SUPPLY, 16'd48);
    write_register(LMS_SHIFT, 16'd0);
    write_register(CONTROL, 16'h000F);
    cycles = 0;
    while (!dut.lms_fail && cycles < 10000) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    read_register(STATUS, status);
    $display("supply code %0d, failure flag after %0d cycles, status %h", dut.supply, cycles, status);
    check(dut.supply == 12'd0 && status[2], "calibration that cannot succeed rails the code and raises the failure flag");
    $finish;
  end
endmodule
