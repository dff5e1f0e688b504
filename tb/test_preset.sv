`timescale 1ns/1ps

module test_preset;
  `include "harness.svh"

  localparam logic [3:0] PRESET_BAND_STEP = 4'hC;
  localparam logic [3:0] BAND_STEP        = 4'hD;
  localparam logic [3:0] WEIGHT           = 4'hE;
  localparam logic [3:0] SUPPLY           = 4'hE;

  int          cycles;
  logic [15:0] value;

  initial begin
    reset_logic();
    read_register(PRESET_SUPPLY, value);
    check(value == 16'd768, "preset supply code resets to 768");
    read_register(SUPPLY, value);
    check(value == 16'd768, "supply code in use follows the preset supply code before the first enable");
    write_register(PRESET_BAND, 16'd45);
    write_register(PRESET_FINE, 16'd77);
    write_register(GAIN, 16'd12345);
    write_register(PRESET_SUPPLY, 16'd3217);
    read_register(SUPPLY, value);
    check(value == 16'd3217, "supply code in use follows a preset supply write before enable");
    write_register(CONTROL, 16'h0080);
    write_register(PRESET_BAND_STEP, 16'h7A40);
    write_register(WEIGHT, 16'h4B80);
    read_register(PRESET_BAND_STEP, value);
    check(value == 16'h7A40, "preset band step read back on page 1");
    write_register(CONTROL, 16'h0000);
    read_register(STATUS, value);
    check(value[15:4] == 12'd0, "status on page 0 after a band step write");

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
    check(dut.supply == 12'd3217, "preset supply code loaded");
    check(dut.band_step == 16'h7A40, "preset band step loaded");
    check(dut.weight == 16'h4B80, "preset dither weight loaded");
    check(dco_start == 1'b1, "dco start released");

    write_register(CONTROL, 16'h0083);
    read_register(BAND_STEP, value);
    check(value == 16'h7A40, "active band step read back on page 1");
    read_register(WEIGHT, value);
    check(value == 16'h4B80, "dither weight in use read back on page 1");
    $finish;
  end
endmodule
