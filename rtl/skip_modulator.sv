module skip_modulator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] code,
  output logic [3:0]  skip_en
);

  logic [11:0] residue;
  logic [12:0] sum [5];

  // four first-order steps a reference period, en0 first
  assign sum[0] = {1'b0, residue};
  for (genvar k = 0; k < 4; k++) begin : g_step
    assign sum[k+1] = {1'b0, sum[k][11:0]} + {1'b0, code};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= 12'd0;
      skip_en <= 4'd0;
    end else if (code == 12'hFFF) begin
      skip_en <= 4'hF;
    end else begin
      residue <= sum[4][11:0];
      skip_en <= {sum[4][12], sum[3][12], sum[2][12], sum[1][12]};
    end
  end

endmodule
