module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [23:0]        proportional_gain,
  input  logic [23:0]        integral_gain,
  input  logic [15:0]        gear_cycles,
  input  logic               track,
  input  logic signed [11:0] error_base_next,
  input  logic signed [11:0] error_base,
  input  logic               error_base_valid,
  input  logic [3:0]         code,
  input  logic signed [11:0] error,
  input  logic               error_valid,
  input  logic               load,
  input  logic [7:0]         load_fine,
  input  logic               hop,
  input  logic               hop_faster,
  input  logic [15:0]        band_step,
  input  logic               probe,
  input  logic               probe_faster,
  input  logic [7:0]         probe_step,
  output logic               probe_clamps,
  output logic [15:0]        integral_code,
  output logic [7:0]         fine
);

  localparam int P = 20;
  localparam int I = 28;
  localparam logic [7:0] HOP_GEAR = 8'd128;
  localparam logic signed [I-1:0] INTEGRAL_MAX = (I'(1) <<< 24) - 1;

  logic [15:0]         gear_count;
  logic [7:0]          hop_gear_left;
  logic                gear;
  logic [24:0]         proportional_step_gain;
  logic [24:0]         integral_step_gain;
  logic signed [37:0]  proportional_product;
  logic signed [37:0]  integral_product;
  logic signed [I-1:0] integral_next;
  logic signed [I-1:0] hop_adjust;
  logic signed [I-1:0] integral_now;
  logic signed [I-1:0] integral_target;

  logic signed [P-1:0] proportional_base;
  logic signed [P-1:0] proportional_step;
  logic signed [P-1:0] proportional_wrap;
  logic signed [I-1:0] integral;

  logic signed [P-1:0] fine_start;
  logic signed [P-1:0] fine_start_wrapped;
  logic signed [P-1:0] proportional_multiple [16];
  logic [7:0]          fine_candidate [16];
  logic [7:0]          fine_next;
  logic [9:0]          fine_probed;

  // Acquisition gear doubles both gains for the first gear_cycles cycles, and again for 128 cycles after a band
  // hop, which takes out the phase error of a band step a few fine codes off in about half the time.
  assign gear = track && (gear_count < gear_cycles || hop_gear_left != 8'd0);
  assign proportional_step_gain = gear ? {proportional_gain, 1'b0} : {1'b0, proportional_gain};
  assign integral_step_gain     = gear ? {integral_gain, 1'b0}     : {1'b0, integral_gain};

  assign proportional_product = $signed({1'b0, proportional_step_gain}) * error_base_next;

  // the integral takes the registered error, one cycle after the proportional path
  assign integral_product = $signed({1'b0, integral_step_gain}) * error;
  assign integral_next    = integral - I'(integral_product >>> 12);

  // products for the coming edge in Q.4 fine steps, so the falling-edge code only selects
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gear_count        <= 16'd0;
      hop_gear_left     <= 8'd0;
      proportional_base <= '0;
      proportional_step <= '0;
      proportional_wrap <= '0;
    end else begin
      if (!track)                      gear_count <= 16'd0;
      else if (gear_count != 16'hFFFF) gear_count <= gear_count + 16'd1;
      if (!track)                      hop_gear_left <= 8'd0;
      else if (hop)                    hop_gear_left <= HOP_GEAR;
      else if (hop_gear_left != 8'd0)  hop_gear_left <= hop_gear_left - 8'd1;
      proportional_base <= P'(proportional_product >>> 20);
      proportional_step <= P'(proportional_step_gain >> 12);
      proportional_wrap <= P'(proportional_step_gain >> 8);
    end
  end

  // a band hop moves the integral on the same edge as the coarse code, so both codes change together
  assign hop_adjust      = !hop ? '0 : hop_faster ? I'({band_step, 8'd0}) : -I'({band_step, 8'd0});
  assign integral_now    = integral + hop_adjust;
  assign integral_target = (track && error_valid ? integral_next : integral) + hop_adjust;
  assign integral_code   = integral[23:8];

  // a wrapped code adds a whole period of error, and 8 in Q.4 rounds the fine code
  assign fine_start             = P'(integral_now >>> 12) - proportional_base + P'(8);
  assign fine_start_wrapped     = fine_start - proportional_wrap;

  // multiples of one tdc step, shared by the candidates
  assign proportional_multiple[0]  = '0;
  assign proportional_multiple[1]  = proportional_step;
  assign proportional_multiple[2]  = proportional_step <<< 1;
  assign proportional_multiple[3]  = proportional_multiple[2] + proportional_step;
  assign proportional_multiple[4]  = proportional_step <<< 2;
  assign proportional_multiple[5]  = proportional_multiple[4] + proportional_step;
  assign proportional_multiple[6]  = proportional_multiple[3] <<< 1;
  assign proportional_multiple[7]  = proportional_multiple[8] - proportional_step;
  assign proportional_multiple[8]  = proportional_step <<< 3;
  assign proportional_multiple[9]  = proportional_multiple[8] + proportional_step;
  assign proportional_multiple[10] = proportional_multiple[5] <<< 1;
  assign proportional_multiple[11] = proportional_multiple[8] + proportional_multiple[3];
  assign proportional_multiple[12] = proportional_multiple[3] <<< 2;
  assign proportional_multiple[13] = proportional_multiple[8] + proportional_multiple[5];
  assign proportional_multiple[14] = proportional_multiple[7] <<< 1;
  assign proportional_multiple[15] = (proportional_step <<< 4) - proportional_step;


  for (genvar t = 0; t < 16; t++) begin : g_candidate
    logic                wrapped;
    logic signed [P-1:0] fine_sum;

    assign wrapped      = 13'(error_base) < $signed(13'(256 * t - 2048));
    assign fine_sum     = (wrapped ? fine_start_wrapped : fine_start) + proportional_multiple[t];

    assign fine_candidate[t] = fine_sum < 0 ? 8'd0
                             : fine_sum >= P'(4096) ? 8'd255
                             : fine_sum[11:4];
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integral <= I'(128) <<< 16;
      fine     <= 8'd128;
    end else if (load) begin
      integral <= I'(load_fine) <<< 16;
      fine     <= load_fine;
    end else begin
      if ((track && error_valid) || hop)
        integral <= integral_target < 0 ? '0 : integral_target > INTEGRAL_MAX ? INTEGRAL_MAX : integral_target;
      fine <= probe ? (fine_probed[9] ? 8'd0 : fine_probed[8] ? 8'd255 : fine_probed[7:0]) : fine_next;
    end
  end

  assign fine_next   = track && error_base_valid ? fine_candidate[code]
                     : integral_now[23:16] + 8'(integral_now[15] && integral_now[23:16] != 8'd255);
  // a probe of the next band holds the frequency with the band step on the fine code for that cycle
  assign fine_probed = probe_faster ? {2'd0, fine_next} + {2'd0, probe_step}
                                    : {2'd0, fine_next} - {2'd0, probe_step};
  assign probe_clamps = probe && (fine_probed[9] || fine_probed[8]);

endmodule
