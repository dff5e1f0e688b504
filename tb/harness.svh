  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_write_data = 16'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_read_data;
  logic [7:0]  tdc_q;
  logic [4:0]  count_a;
  logic [4:0]  count_b;
  logic [7:0]  select;
  logic [5:0]  coarse;
  logic [7:0]  fine;
  logic [3:0]  skip_en;
  logic [1:0]  dither;
  logic        dco_start;
  logic        lock;

  localparam logic [3:0] CONTROL       = 4'h0;
  localparam logic [3:0] FCW_HIGH      = 4'h1;
  localparam logic [3:0] FCW_LOW       = 4'h2;
  localparam logic [3:0] GAIN          = 4'h5;
  localparam logic [3:0] PRESET_BAND   = 4'h6;
  localparam logic [3:0] PRESET_FINE   = 4'h7;
  localparam logic [3:0] PRESET_SUPPLY = 4'h8;
  localparam logic [3:0] START_OFFSET  = 4'h9;
  localparam logic [3:0] GEAR_CYCLES   = 4'hA;
  localparam logic [3:0] LMS_SHIFT     = 4'hB;
  localparam logic [3:0] STATUS        = 4'hC;
  localparam logic [2:0] PLL           = 3'd6;

  always #5 clk_ref = ~clk_ref;

  obeclk_logic dut (.*);

  ideal_dco dco (.clk_ref, .select, .dither, .coarse, .fine, .tdc_q, .count_a, .count_b);

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_ref);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge clk_ref);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_ref);
    reg_address = address;
    @(negedge clk_ref);
    data = reg_read_data;
  endtask

  task automatic write_fcw(input real value);
    logic [23:0] word;
    word = 24'($rtoi(value * 1048576.0 + 0.5));
    write_register(FCW_LOW, word[15:0]);
    write_register(FCW_HIGH, {8'd0, word[23:16]});
  endtask

  // preset start in band 32 with START_OFFSET 8 and the band step on page 1, then up to 400 cycles for lock
  task automatic preset_start(input int start_fine, input int band_step_codes);
    int cycles;
    write_register(PRESET_BAND, 16'd32);
    write_register(PRESET_FINE, 16'(start_fine));
    write_register(START_OFFSET, 16'd8);
    write_register(CONTROL, 16'h0080);
    write_register(4'hC, 16'(band_step_codes * 256));
    write_register(CONTROL, 16'h0013);
    cycles = 0;
    while (!lock && cycles < 400) begin
      @(posedge clk_ref);
      #1 cycles++;
    end
    check(lock, $sformatf("lock from the preset start at fine code %0d", start_fine));
  endtask

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
  endtask

  `include "check.svh"

  function automatic real error_cycles();
    return $itor(dut.error) / 4096.0;
  endfunction
