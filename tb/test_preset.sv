`timescale 1ns/1ps

module test_preset;
  `include "harness.svh"

  int cycles;

  initial begin
    reset_logic();
    write_register(PRESET_BAND, 16'd45);
    write_register(PRESET_FINE, 16'd77);
    write_register(GAIN, 16'd12345);
    write_register(PRESET_SUPPLY, 16'd201);

    @(negedge clk_ref);
    reg_address    = CONTROL;
    reg_write_data = 16'h0003;
    reg_write      = 1'b1;
    @(posedge clk_ref);
    #1 reg_write = 1'b0;

    cycles = 0;
    while (dut.state != PLL && cycles < 10) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    $display("preset_cycles_to_pll = %0d", cycles);
    check(cycles <= 2, "preset start reaches the PLL state within 2 cycles");

    repeat (2 - cycles) @(posedge clk_ref);
    #1;
    check(coarse == 6'd45, "preset band loaded");
    check(fine == 8'd77, "preset fine code loaded");
    check(dut.active_gain == 16'd12345, "preset gain loaded");
    check(dut.supply == 8'd201, "preset supply code loaded");
    check(dco_start == 1'b1, "dco start released");
    $finish;
  end
endmodule
