`timescale 1ns/1ps

module reset_test;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_read_data;
  logic [7:0]  tdc_q = 8'h0F;
  logic [4:0]  count_a = 5'd3;
  logic [4:0]  count_b = 5'd3;
  logic [7:0]  select;
  logic [5:0]  coarse;
  logic [7:0]  fine;
  logic [3:0]  skip_en;
  logic [1:0]  dither;
  logic        dco_start;
  logic        lock;
  logic [45:0] unknown = '0;
  int          count;

  always #5 clk_ref = ~clk_ref;

  obeclk_logic dut (.*);

  task automatic sample();
    logic [45:0] outputs;
    outputs = {reg_read_data, select, coarse, fine, skip_en, dither, dco_start, lock};
    for (int i = 0; i < 46; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #1 sample();
    repeat (3) @(negedge clk_ref) sample();
    rst_n = 1'b1;
    repeat (20) @(negedge clk_ref) sample();
    count = 0;
    for (int i = 0; i < 46; i++) count += unknown[i];
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
