module serial_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [23:0] dividend,
  input  logic [13:0] divisor,
  output logic [23:0] quotient,
  output logic        done
);

  logic        busy;
  logic [4:0]  count;
  logic [13:0] remainder;
  logic [14:0] shifted;
  logic        fits;

  // restoring division, one quotient bit a cycle
  assign shifted = {remainder, quotient[23]};
  assign fits    = shifted >= {1'b0, divisor};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy      <= 1'b0;
      count     <= 5'd0;
      remainder <= 14'd0;
      quotient  <= 24'd0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        busy      <= 1'b1;
        count     <= 5'd0;
        remainder <= 14'd0;
        quotient  <= dividend;
      end else if (busy) begin
        remainder <= fits ? 14'(shifted - {1'b0, divisor}) : shifted[13:0];
        quotient  <= {quotient[22:0], fits};
        count     <= count + 5'd1;
        if (count == 5'd23) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
