`timescale 1ns/1ps

module test_skip_density;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [11:0] code = 12'd0;
  logic [3:0]  skip_en;

  always #5 clk = ~clk;

  skip_modulator dut (.clk, .rst_n, .code, .skip_en);

  `include "check.svh"

  // 1024 reference periods hold 4096 events, so the count equals the code
  task automatic density(input logic [11:0] value, input int expected);
    int enables;
    int longest_gap;
    int gap;
    rst_n = 1'b0;
    code  = value;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    enables     = 0;
    longest_gap = 0;
    gap         = 0;
    repeat (1024) begin
      @(negedge clk);
      for (int k = 0; k < 4; k++) begin
        enables += skip_en[k];
        gap = skip_en[k] ? 0 : gap + 1;
        if (gap > longest_gap) longest_gap = gap;
      end
    end
    $display("code %0d: %0d enables in 4096 events, longest gap %0d", value, enables, longest_gap);
    check(enables == expected && (value == 12'd0 || longest_gap <= 4096 / int'(value)),
          $sformatf("density of code %0d is %0d/4096, evenly spread", value, expected));
  endtask

  initial begin
    density(12'd597, 597);
    density(12'd592, 592);
    density(12'd1, 1);
    density(12'd2048, 2048);
    density(12'd4094, 4094);
    density(12'd4095, 4096);
    density(12'd0, 0);
    $finish;
  end
endmodule
