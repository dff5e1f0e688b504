`timescale 1ns/1ps

module test_decode;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  tdc_q = 8'd0;
  logic [3:0]  code;

  always #5 clk = ~clk;

  phase_detector dut (
    .clk, .rst_n, .tdc_q, .count_a(5'd0), .count_b(5'd0), .phase(24'd0), .index(3'd0), .predicting(1'b0),
    .code, .error_base_next(), .error_base(), .error_base_valid(), .error(), .error_valid(), .expected_code(),
    .saturated(), .distance(), .slip()
  );

  // thermometer of an edge that passed t cells, inverted once the falling edge follows half a period later
  function automatic logic [7:0] thermometer(input int t);
    logic [7:0] bits;
    for (int i = 0; i < 8; i++)
      bits[i] = t < 8 ? i < t : i >= t - 8;
    return bits;
  endfunction

  function automatic int wrapped(input int difference);
    return difference > 8 ? difference - 16 : difference < -8 ? difference + 16 : difference;
  endfunction

  task automatic decode(input logic [7:0] pattern, output logic [3:0] result);
    @(posedge clk);
    tdc_q = pattern;
    @(negedge clk);
    #1 result = code;
  endtask

  `include "check.svh"

  initial begin
    logic [3:0] result;
    int worst;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // every clean code of the period
    worst = 0;
    for (int t = 0; t < 16; t++) begin
      decode(thermometer(t), result);
      if (result != 4'(t)) worst++;
    end
    check(worst == 0, "clean codes 0 to 15 decode to their distance");

    // a wrong first cell costs at most one step where tracking puts the edge
    worst = 0;
    for (int t = 1; t <= 5; t++) begin
      decode(thermometer(t) ^ 8'b0000_0001, result);
      if (wrapped(int'(result) - t) > worst || -wrapped(int'(result) - t) > worst)
        worst = wrapped(int'(result) - t) < 0 ? -wrapped(int'(result) - t) : wrapped(int'(result) - t);
    end
    $display("worst error with a wrong first cell: %0d steps", worst);
    check(worst <= 1, "a wrong first cell moves the code by one step at most");
    $finish;
  end
endmodule
