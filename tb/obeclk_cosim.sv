module obeclk_cosim (
  input  logic [20:0] inputs,
  output logic [29:0] outputs
);

  localparam int WORDS = 32;

  logic        clk_ref;
  logic        reference;
  logic        load_clock;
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
  int          prediction_log;
  int          reference_edges;

  assign {load_clock, reference, rst_n, tdc_q, count_a, count_b} = inputs;

  // The bench's load clock runs the loader through the register port between reset release and the first
  // reference edge, so the loop starts a few reference cycles into the run. It is low once the reference runs.
  assign clk_ref = reference | load_clock;
  assign outputs = {select, coarse, fine, skip_en, dither, dco_start, lock};

  obeclk_logic u_logic (.*);

  // unwritten entries keep address F, which ends the list
  initial begin
    for (int i = 0; i < WORDS; i++) words[i] = 20'hF_FFFF;
    $readmemh("registers.hex", words);
  end

  // The logic's prediction for each reference edge, logged on the falling edge before it, where the phase
  // word is steady. The ten-cycle bench checks the start error that the offset register leaves on the loop.
  initial prediction_log = $fopen("prediction.txt", "w");

  always @(posedge reference) reference_edges <= reference_edges + 1;

  always @(negedge reference) begin
    $fdisplay(prediction_log, "%0d %0d %0d", reference_edges, u_logic.phase, u_logic.predicting);
    $fflush(prediction_log);
  end

  assign loading = position < 6'(WORDS) && words[position[4:0]][19:16] != 4'hF;

  // one write a clock once the logic's reset synchroniser has released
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
