`timescale 1ns/1ps

module test_hop_gear_restart;
  `include "harness.svh"

  int cycles;
  int geared;
  int tracked;

  initial begin
    reset_logic();
    write_register(GEAR_CYCLES, 16'd0);
    dco.band_center = 32.0;
    dco.center_fine = 50;
    dco.base_period = 1.6;
    dco.drift_ns    = 0.0;
    preset_start(50, 69);
    dco.drift_ns = 0.005 * 0.000256;

    cycles = 0;
    while (dut.hops == 0 && cycles < 22000) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    check(dut.hops == 1, $sformatf("a tracking hop within %0d cycles", cycles));

    // tracking stopped and restarted well inside the 128 cycles of gear after the hop
    repeat (8) @(posedge clk_ref);
    write_register(PRESET_BAND, 16'(coarse));
    write_register(PRESET_FINE, 16'(fine));
    write_register(CONTROL, 16'h0080);
    write_register(CONTROL, 16'h0013);
    geared  = 0;
    tracked = 0;
    repeat (200) begin
      @(posedge clk_ref);
      #1;
      if (dut.track) tracked++;
      if (dut.track && dut.u_loop_filter.gear) geared++;
    end
    $display("%0d of %0d tracking cycles in gear after the restart with no acquisition gear", geared, tracked);
    check(tracked > 100 && geared == 0, "no gear left over from a hop before tracking stopped");
    $finish;
  end
endmodule
