module gain_normaliser (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] gain,
  input  logic [15:0] kp,
  input  logic [15:0] ki,
  output logic [23:0] proportional_gain,
  output logic [23:0] integral_gain
);

  logic [31:0] proportional_product;
  logic [31:0] integral_product;

  assign proportional_product = gain * kp;
  assign integral_product     = gain * ki;

  // fine-code steps per cycle of phase error, Q12.12 and Q8.16
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      proportional_gain <= 24'd0;
      integral_gain     <= 24'd0;
    end else begin
      proportional_gain <= proportional_product[31:8];
      integral_gain     <= integral_product[31:8];
    end
  end

endmodule
