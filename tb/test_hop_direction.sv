`timescale 1ns/1ps

module test_hop_direction;
  `include "harness.svh"

  localparam logic [3:0] PRESET_BAND_STEP = 4'hC;

  logic [5:0] band_before;

  // the integrator is held in the low eighth until a hop is due, then moved inside just before the edge
  // that would take it
  task automatic run_case(input bit leave_early);
    reset_logic();
    dco.band_center = 32.0;
    dco.center_fine = 128;
    dco.base_period = 1.6;
    dco.drift_ns    = 0.0;
    write_register(PRESET_BAND, 16'd32);
    write_register(PRESET_FINE, 16'd128);
    write_register(CONTROL, 16'h0080);
    write_register(PRESET_BAND_STEP, 16'(69 * 256));
    write_register(CONTROL, 16'h0003);
    wait (dut.u_sequencer.state == PLL);

    force dut.u_sequencer.integral_code = 16'(20 * 256);
    wait (dut.u_sequencer.hop_timer == 8'hFF && dut.u_sequencer.outer_count == 7'd64);
    @(negedge clk_ref);
    if (leave_early) force dut.u_sequencer.integral_code = 16'(128 * 256);
    band_before = coarse;
    @(posedge clk_ref);
    #1;
    if (leave_early)
      check(coarse == band_before, "no hop once the integrator has left the outer eighth");
    else
      check(coarse == band_before - 6'd1, "a hop toward the faster band from the low eighth");
    release dut.u_sequencer.integral_code;
  endtask

  initial begin
    run_case(1'b0);
    run_case(1'b1);
    $finish;
  end
endmodule
