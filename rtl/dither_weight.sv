module dither_weight (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic signed [11:0] error,
  input  logic               error_valid,
  input  logic [1:0]         dither,
  input  logic [3:0]         shift,
  input  logic               load,
  input  logic [15:0]        load_weight,
  output logic [15:0]        weight
);

  localparam logic signed [31:0] WEIGHT_START = 32'sd64 <<< 16;
  localparam logic signed [31:0] WEIGHT_MIN   = 32'sd48 <<< 16;
  localparam logic signed [31:0] WEIGHT_MAX   = 32'sd80 <<< 16;

  logic signed [3:0]  regressor;
  logic signed [15:0] product;
  logic signed [31:0] accumulator;
  logic signed [31:0] accumulator_next;
  logic signed [31:0] accumulator_load;

  // 2d - 3, twice d - 3/2
  assign regressor = $signed({1'b0, dither, 1'b0}) - 4'sd3;
  assign product   = error * regressor;

  // weight in 1/4096 of a period with 16 fraction bits, moved by 2^-shift of the error times (d - 3/2)
  assign accumulator_next = accumulator + ((32'(product) <<< 15) >>> shift);
  assign accumulator_load = $signed({8'd0, load_weight, 8'd0});
  assign weight           = accumulator[23:8];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= WEIGHT_START;
    end else if (load) begin
      if (accumulator_load < WEIGHT_MIN)      accumulator <= WEIGHT_MIN;
      else if (accumulator_load > WEIGHT_MAX) accumulator <= WEIGHT_MAX;
      else                                    accumulator <= accumulator_load;
    end else if (enable && error_valid) begin
      if (accumulator_next < WEIGHT_MIN)      accumulator <= WEIGHT_MIN;
      else if (accumulator_next > WEIGHT_MAX) accumulator <= WEIGHT_MAX;
      else                                    accumulator <= accumulator_next;
    end
  end

endmodule
