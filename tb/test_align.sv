`timescale 1ns/1ps

module test_align;
  `include "harness.svh"

  real first_error;
  int  cycles;

  task automatic run_case(input real start_phase, input int offset);
    reset_logic();
    dco.phase = start_phase;
    write_register(START_OFFSET, 16'(offset));
    write_register(CONTROL, 16'h0003);
    cycles = 0;
    while (!dut.error_valid && cycles < 40) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    first_error = error_cycles();
    $display("start phase %0.3f, offset %0d/64: first error %0.5f cycle after %0d cycles",
             start_phase, offset, first_error, cycles);
    check(cycles < 40 && first_error > offset / 64.0 - 1.0 / 32.0 && first_error < offset / 64.0 + 1.0 / 32.0,
          $sformatf("first phase error at the start offset %0d/64 from phase %0.2f", offset, start_phase));
  endtask

  initial begin
    run_case(0.37, 16);
    run_case(0.81, 16);
    run_case(0.05, 16);
    run_case(0.52, -8);
    run_case(0.93, 0);
    $finish;
  end
endmodule
