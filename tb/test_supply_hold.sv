`timescale 1ns/1ps

module test_supply_hold;
  `include "harness.svh"

  int moved;

  always @(posedge clk_ref) dco.follow_phase = $itor(dut.u_phase_accumulator.phase) / 1048576.0;

  task automatic run_case(input real word, output int change);
    reset_logic();
    dco.follow     = 1'b1;
    dco.step_ratio = 0.9;
    write_fcw(word);
    write_register(PRESET_SUPPLY, 16'd1000);
    write_register(CONTROL, 16'h001F);
    repeat (3000) @(posedge clk_ref);
    #1 change = int'(dut.supply) - 1000;
    $display("fcw %0.6f with a short tdc step: supply code 1000 -> %0d", word, dut.supply);
  endtask

  initial begin
    run_case(6.0, moved);
    check(moved == 0, "supply code held at the integer word 6.0");
    run_case(7.0, moved);
    check(moved == 0, "supply code held at the integer word 7.0");
    run_case(6.0 + 1.0 / 1024.0, moved);
    check(moved < -4, "supply code moves down at the fractional word 6 + 1/1024");
    $finish;
  end
endmodule
