module obeclk_cosim (
  input  logic [19:0] inputs,
  output logic [29:0] outputs
);

  localparam int WORDS = 32;

  logic        clk_ref;
  logic        rst_n;
  logic [7:0]  tdc_q;
  logic [4:0]  count_a;
  logic [4:0]  count_b;
  logic [3:0]  reg_address;
  logic [15:0] reg_write_data;
  logic        reg_write;
  logic [15:0] reg_read_data;
  logic [7:0]  select;
  logic [5:0]  coarse;
  logic [7:0]  fine;
  logic [3:0]  skip_en;
  logic [1:0]  dither;
  logic        dco_start;
  logic        lock;

  logic [19:0] words [WORDS];
  logic [5:0]  position;
  logic [2:0]  hold;
  logic        loading;

  assign {clk_ref, rst_n, tdc_q, count_a, count_b} = inputs;
  assign outputs = {select, coarse, fine, skip_en, dither, dco_start, lock};

  obeclk_logic u_logic (.*);

  // unwritten entries keep address F, which ends the list
  initial begin
    for (int i = 0; i < WORDS; i++) words[i] = 20'hF_FFFF;
    $readmemh("registers.hex", words);
  end

  assign loading = position < 6'(WORDS) && words[position[4:0]][19:16] != 4'hF;

  // one write a reference cycle once the logic's reset synchroniser has released
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      hold           <= 3'd0;
      position       <= 6'd0;
      reg_address    <= 4'd0;
      reg_write_data <= 16'd0;
      reg_write      <= 1'b0;
    end else if (hold != 3'd4) begin
      hold <= hold + 3'd1;
    end else if (loading) begin
      reg_address    <= words[position[4:0]][19:16];
      reg_write_data <= words[position[4:0]][15:0];
      reg_write      <= 1'b1;
      position       <= position + 6'd1;
    end else begin
      reg_write      <= 1'b0;
    end
  end

endmodule
