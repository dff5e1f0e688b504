module skip_modulator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] code,
  output logic [3:0] skip_en
);

  logic [7:0] residue;
  logic [8:0] sum [5];

  // four first-order steps a reference period, en0 first
  assign sum[0] = {1'b0, residue};
  for (genvar k = 0; k < 4; k++) begin : g_step
    assign sum[k+1] = {1'b0, sum[k][7:0]} + {1'b0, code};
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= 8'd0;
      skip_en <= 4'd0;
    end else if (code == 8'd255) begin
      skip_en <= 4'hF;
    end else begin
      residue <= sum[4][7:0];
      skip_en <= {sum[4][8], sum[3][8], sum[2][8], sum[1][8]};
    end
  end

endmodule
