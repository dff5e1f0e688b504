`timescale 1ns/1ps

module test_lock;
  `include "harness.svh"

  int  cycles;
  int  lost;
  real sum_square;

  task automatic run_case(input real center, input real start_phase, input int gear);
    reset_logic();
    dco.center_fine = center;
    dco.phase       = start_phase;
    write_register(START_OFFSET, 16'd16);
    write_register(GEAR_CYCLES, 16'(gear));
    write_register(CONTROL, 16'h0003);

    cycles = 0;
    while (!lock && cycles < 400) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    $display("dco centre %0.1f, gear %0d cycles: lock after %0d cycles", center, gear, cycles);
    check(cycles <= 200, $sformatf("lock within 200 cycles from a quarter-period error, dco centre %0.0f, gear %0d",
                                   center, gear));

    lost       = 0;
    sum_square = 0.0;
    repeat (400) begin
      @(posedge clk_ref);
      #1;
      if (!lock) lost++;
      sum_square += error_cycles() ** 2;
    end
    $display("rms phase error after lock %0.4f cycle, fine %0d", $sqrt(sum_square / 400.0), fine);
    check(lost == 0 && $sqrt(sum_square / 400.0) < 1.0 / 16.0,
          $sformatf("lock held with small error, dco centre %0.0f, gear %0d", center, gear));
  endtask

  initial begin
    run_case(128.0, 0.37, 0);
    run_case(118.0, 0.81, 0);
    run_case(140.0, 0.10, 0);
    run_case(118.0, 0.81, 32);
    $finish;
  end
endmodule
