module lock_detector (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               track,
  input  logic signed [11:0] error,
  input  logic               error_valid,
  input  logic               slip,
  input  logic [7:0]         fine,
  output logic               lock
);

  localparam logic signed [11:0] WINDOW = 12'sd512;

  logic        small_error;
  logic [6:0]  good_count;
  logic [15:0] large_history;
  logic [4:0]  large_count;
  logic [6:0]  rail_count;
  logic        loss;

  assign small_error = error >= -WINDOW && error <= WINDOW;

  always_comb begin
    large_count = 5'd0;
    for (int i = 0; i < 16; i++) large_count = large_count + 5'(large_history[i]);
  end

  assign loss = slip || large_count >= 5'd8 || rail_count == 7'd64;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock          <= 1'b0;
      good_count    <= 7'd0;
      large_history <= 16'd0;
      rail_count    <= 7'd0;
    end else if (!track) begin
      lock          <= 1'b0;
      good_count    <= 7'd0;
      large_history <= 16'd0;
      rail_count    <= 7'd0;
    end else begin
      if (error_valid)
        large_history <= {large_history[14:0], !small_error};

      if (fine != 8'd0 && fine != 8'd255) rail_count <= 7'd0;
      else if (rail_count != 7'd64)       rail_count <= rail_count + 7'd1;

      if (loss) begin
        lock       <= 1'b0;
        good_count <= 7'd0;
      end else if (error_valid) begin
        if (!small_error) begin
          good_count <= 7'd0;
        end else if (good_count != 7'd64) begin
          good_count <= good_count + 7'd1;
          if (good_count == 7'd63) lock <= 1'b1;
        end
      end
    end
  end

endmodule
