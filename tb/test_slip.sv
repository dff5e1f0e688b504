`timescale 1ns/1ps

module test_slip;
  `include "harness.svh"

  int cycles;
  int slips;
  int drops;

  always @(posedge clk_ref) if (dut.slip) slips++;

  task automatic run_case(input real fcw);
    reset_logic();
    dco.blur         = 0.1;
    dco.count_offset = 0;
    dco.base_period  = 10.0 / fcw;
    dco.phase        = 0.76;
    write_fcw(fcw);
    write_register(START_OFFSET, 16'd16);
    write_register(CONTROL, 16'h0003);
    cycles = 0;
    while (!lock && cycles < 400) begin
      @(posedge clk_ref);
      #1 cycles++;
    end

    slips = 0;
    drops = 0;
    dco.ambiguous = 0;
    repeat (1000) begin
      @(posedge clk_ref);
      #1 if (!lock) drops++;
    end
    $display("fcw %0.2f: lock after %0d cycles, %0d slips and %0d unlocked cycles in 1000, %0d count samples near their edge",
             fcw, cycles, slips, drops, dco.ambiguous);
    check(cycles < 400 && slips == 0 && drops == 0 && dco.ambiguous >= 200,
          $sformatf("no false slip with counts resolving either way at fcw %0.2f", fcw));

    dco.count_offset = 1;
    repeat (10) @(posedge clk_ref);
    #1;
    $display("fcw %0.2f: %0d slips after a real count offset, lock %0d", fcw, slips, lock);
    check(slips >= 1 && !lock, $sformatf("real count offset declared a slip at fcw %0.2f", fcw));
  endtask

  initial begin
    run_case(6.0);
    run_case(6.25);
    $finish;
  end
endmodule
