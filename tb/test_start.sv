`timescale 1ns/1ps

module test_start;
  `include "harness.svh"

  int cycles;

  task automatic run_case(input real band, input real centre);
    reset_logic();
    dco.band_center = band;
    dco.center_fine = centre;
    dco.blur        = 0.05;
    write_register(CONTROL, 16'h0001);
    cycles = 0;
    while (!lock && cycles < 3000) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    $display("dco at 625 MHz with band %0.1f fine %0.0f: band %0d, fine %0d, gain %0d, lock after %0d cycles",
             band, centre, coarse, fine, dut.active_gain, cycles);
    check(cycles < 1500, $sformatf("lock from reset with band search, band %0.1f fine %0.0f", band, centre));
    check(dut.active_gain > 14400 && dut.active_gain < 17600,
          $sformatf("measured gain within 10%%, band %0.1f fine %0.0f", band, centre));
  endtask

  initial begin
    run_case(37.0, 90.0);
    run_case(20.5, 200.0);
    run_case(50.0, 30.0);
    $finish;
  end
endmodule
