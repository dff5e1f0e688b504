`timescale 1ns/1ps

module test_fcw;
  `include "harness.svh"

  logic [15:0] status;
  logic [15:0] high;
  logic [15:0] low;

  task automatic try_fcw(input real value, input bit accepted);
    write_fcw(value);
    read_register(STATUS, status);
    read_register(FCW_HIGH, high);
    read_register(FCW_LOW, low);
    $display("fcw %f: refused %0d, active %0d", value, status[1], {high[7:0], low});
    if (accepted)
      check(!status[1] && {high[7:0], low} == 24'($rtoi(value * 1048576.0 + 0.5)),
            $sformatf("fcw word %0d accepted", 24'($rtoi(value * 1048576.0 + 0.5))));
    else
      check(status[1] && {high[7:0], low} != 24'($rtoi(value * 1048576.0 + 0.5)),
            $sformatf("fcw word %0d refused", 24'($rtoi(value * 1048576.0 + 0.5))));
  endtask

  initial begin
    reset_logic();
    try_fcw(5.5, 1'b0);
    try_fcw(6.3, 1'b1);
    try_fcw(7.3, 1'b0);
    try_fcw(5.6, 1'b1);
    try_fcw(7.2, 1'b1);
    try_fcw(7.2 + 1.0 / 1048576.0, 1'b0);
    try_fcw(5.6 - 1.0 / 1048576.0, 1'b0);
    try_fcw(4.0, 1'b0);
    $finish;
  end
endmodule
