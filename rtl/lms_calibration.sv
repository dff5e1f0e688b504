module lms_calibration (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [11:0] error,
  input  logic               error_valid,
  input  logic [3:0]         expected_code,
  input  logic [3:0]         shift,
  input  logic               load,
  input  logic [11:0]        load_code,
  output logic [11:0]        code,
  output logic signed [24:0] gradient,
  output logic               fail
);

  localparam int F = 16;
  localparam logic signed [29:0] CODE_MAX = (30'sd1 <<< (F + 12)) - 1;

  logic [17:0]         mean;
  logic signed [12:0]  regressor;
  logic signed [29:0]  accumulator;
  logic signed [29:0]  stepped;
  logic signed [29:0]  accumulator_next;
  logic                pushed;
  logic                railed;
  logic [7:0]          rail_count;
  logic [13:0]         gear_count;
  logic [3:0]          step_shift;

  // regressor is the integer expected code minus its running mean (Q4.8)
  assign regressor = $signed({1'b0, expected_code, 8'd0}) - $signed({1'b0, mean[17:6]});
  assign gradient  = error * regressor;
  assign stepped   = 30'(gradient) >>> step_shift;
  assign accumulator_next = accumulator + stepped;
  assign pushed    = accumulator_next < 0 || accumulator_next > CODE_MAX;
  assign code      = accumulator[F+11:F];

  // acquisition gear: one shift less for the first 16384 updates after enable or a load
  assign step_shift = gear_count != 14'h3FFF && shift != 4'd0 ? shift - 4'd1 : shift;

  // within 16 codes of a rail, so the failure flag does not wait on the noise of the last four bits
  assign railed    = code[11:4] == 8'h00 || code[11:4] == 8'hFF;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mean        <= 18'd0;
      accumulator <= 30'sd768 <<< F;   // PRESET_SUPPLY's reset value, followed until enable
      rail_count  <= 8'd0;
      gear_count  <= 14'd0;
      fail        <= 1'b0;
    end else begin
      if (error_valid)
        mean <= mean + 18'(($signed({1'b0, expected_code, 14'd0}) - $signed({1'b0, mean})) >>> 6);

      if (load) begin
        accumulator <= $signed({2'b00, load_code, 16'd0});
        rail_count  <= 8'd0;
        gear_count  <= 14'd0;
        fail        <= 1'b0;
      end else if (!enable) begin
        rail_count  <= 8'd0;
        gear_count  <= 14'd0;
        fail        <= 1'b0;
      end else if (error_valid) begin
        if (gear_count != 14'h3FFF) gear_count <= gear_count + 14'd1;

        if (accumulator_next < 0)             accumulator <= '0;
        else if (accumulator_next > CODE_MAX) accumulator <= CODE_MAX;
        else                                  accumulator <= accumulator_next;

        if (!railed) rail_count <= 8'd0;
        else if (pushed && rail_count != 8'd255) rail_count <= rail_count + 8'd1;
        if (rail_count == 8'd255) fail <= 1'b1;
      end
    end
  end

endmodule
