`timescale 1ns/1ps

module test_lock;
  `include "harness.svh"

  int  cycles;
  int  lost;
  real sum_square;

  task automatic run_case(input real center, input real start_phase, input int gear, input logic [15:0] control);
    reset_logic();
    dco.center_fine = center;
    dco.phase       = start_phase;
    write_register(START_OFFSET, 16'd16);
    write_register(GEAR_CYCLES, 16'(gear));
    write_register(CONTROL, control);

    cycles = 0;
    while (!lock && cycles < 400) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    $display("dco centre %0.1f, gear %0d cycles, control %h: lock after %0d cycles", center, gear, control, cycles);
    check(cycles <= 200, $sformatf("lock within 200 cycles from a quarter-period error, dco centre %0.0f, gear %0d, control %h",
                                   center, gear, control));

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
          $sformatf("lock held with small error, dco centre %0.0f, gear %0d, control %h", center, gear, control));
  endtask

  initial begin
    run_case(128.0, 0.37, 0, 16'h0003);
    run_case(118.0, 0.81, 0, 16'h0003);
    run_case(140.0, 0.10, 0, 16'h0003);
    run_case(118.0, 0.81, 32, 16'h0003);
    run_case(118.0, 0.81, 0, 16'h0013);
    run_case(140.0, 0.10, 0, 16'h0013);
    $finish;
  end
endmodule
