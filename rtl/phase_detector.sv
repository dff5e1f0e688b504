module phase_detector (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [7:0]         tdc_q,
  input  logic [4:0]         count_a,
  input  logic [4:0]         count_b,
  input  logic [23:0]        phase,
  input  logic [2:0]         index,
  input  logic [1:0]         dither,
  input  logic [11:0]        dither_offset,
  input  logic               predicting,
  output logic [3:0]         code,
  output logic signed [11:0] error_base_next,
  output logic signed [11:0] error_base,
  output logic               error_base_valid,
  output logic signed [11:0] error,
  output logic               error_valid,
  output logic [3:0]         expected_code,
  output logic [1:0]         error_dither,
  output logic               saturated,
  output logic [3:0]         distance,
  output logic               slip
);

  logic [7:0]  sample;
  logic [3:0]  leading_ones;
  logic [3:0]  ones;
  logic [19:0] residue;
  logic [3:0]  expected_next;
  logic [3:0]  expected_base;
  logic [1:0]  dither_base;

  // tdc result is held until the next rising edge, so take it on the falling one
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sample <= 8'd0;
    else        sample <= tdc_q;
  end

  // thermometer decoding
  always_comb begin
    leading_ones = 4'd8;
    for (int i = 7; i >= 0; i--)
      if (!sample[i]) leading_ones = 4'(i);
  end

  // full-period decode from the ones and the last cell, so that a wrong first bit costs one step, not seven
  always_comb begin
    ones = 4'd0;
    for (int i = 0; i < 8; i++) ones = ones + 4'(sample[i]);
  end
  assign code = sample[7] ? 4'(5'd16 - 5'(ones)) : ones;

  // error for code zero, decoded at the middle of the cell, with d times the weight added back to the measured
  // phase because the dither load delays the start edge
  assign error_base_next = 12'(phase[19:8] + {11'd0, phase[7]} - {index, 9'd0} - 12'd128 - dither_offset);

  assign residue       = phase[19:0] - {index, 17'd0};
  assign expected_next = residue[19:16];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_base       <= 12'sd0;
      error_base_valid <= 1'b0;
      expected_base    <= 4'd0;
      dither_base      <= 2'd0;
      error            <= 12'sd0;
      error_valid      <= 1'b0;
      expected_code    <= 4'd0;
      error_dither     <= 2'd0;
      saturated        <= 1'b0;
      distance         <= 4'd0;
    end else begin
      error_base       <= error_base_next;
      error_base_valid <= predicting;
      expected_base    <= expected_next;
      dither_base      <= dither;
      error            <= $signed(error_base - {code, 8'd0});
      error_valid      <= error_base_valid;
      expected_code    <= expected_base;
      error_dither     <= dither_base;
      saturated        <= error_base_valid && (leading_ones == 4'd0 || leading_ones == 4'd8);
      distance         <= code;
    end
  end

  // count check on the sample retimed far from the reference edge
  logic [23:0] phase_edge;
  logic        edge_valid;
  logic [23:0] phase_count;
  logic        count_valid;
  logic [4:0]  count_a_sample;
  logic [4:0]  count_b_sample;
  logic [3:0]  offset_a;
  logic [3:0]  offset_b;
  logic        known_a;
  logic        known_b;
  logic        mismatch_last;
  logic        use_a;
  logic [3:0]  whole_a;
  logic [3:0]  whole_b;
  logic [3:0]  difference;
  logic        known;
  logic [3:0]  offset;

  assign use_a      = phase_count[19] ^ phase_count[18];
  assign whole_a    = phase_count[23:20];
  assign whole_b    = 4'((phase_count[23:19] - 5'd1) >> 1);
  assign difference = use_a ? count_a_sample[3:0] - whole_a : count_b_sample[3:0] - whole_b;
  assign known      = use_a ? known_a : known_b;
  assign offset     = use_a ? offset_a : offset_b;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_edge     <= 24'd0;
      edge_valid     <= 1'b0;
      phase_count    <= 24'd0;
      count_valid    <= 1'b0;
      count_a_sample <= 5'd0;
      count_b_sample <= 5'd0;
      offset_a       <= 4'd0;
      offset_b       <= 4'd0;
      known_a        <= 1'b0;
      known_b        <= 1'b0;
      mismatch_last  <= 1'b0;
      slip           <= 1'b0;
    end else begin
      phase_edge     <= phase;
      edge_valid     <= predicting;
      phase_count    <= phase_edge;
      count_valid    <= edge_valid && predicting;
      count_a_sample <= count_a;
      count_b_sample <= count_b;
      slip           <= 1'b0;
      if (!predicting) begin
        known_a       <= 1'b0;
        known_b       <= 1'b0;
        mismatch_last <= 1'b0;
      end else if (count_valid) begin
        if (!known) begin
          if (use_a) begin
            offset_a <= difference;
            known_a  <= 1'b1;
          end else begin
            offset_b <= difference;
            known_b  <= 1'b1;
          end
        end else if (difference != offset) begin
          mismatch_last <= !mismatch_last;
          if (mismatch_last) begin
            slip    <= 1'b1;
            known_a <= 1'b0;
            known_b <= 1'b0;
          end
        end else begin
          mismatch_last <= 1'b0;
        end
      end
    end
  end

endmodule
