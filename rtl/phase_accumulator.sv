module phase_accumulator (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [23:0] fcw,
  input  logic        track,
  input  logic        align,
  input  logic [3:0]  align_distance,
  input  logic [7:0]  start_offset,
  input  logic        selection_dither,
  input  logic        substep_dither,
  input  logic [15:0] dither_weight,
  output logic [23:0] phase,
  output logic [2:0]  index,
  output logic [7:0]  select,
  output logic [1:0]  dither,
  output logic [11:0] dither_offset,
  output logic        predicting
);

  logic [15:0] lfsr;
  logic [23:0] phase_next;
  logic [23:0] aligned;
  logic [19:0] early;
  logic [2:0]  index_next;
  logic        predict_next;
  logic [1:0]  dither_next;
  logic [17:0] dither_product;

  // the aligned word is for the edge three cycles after the decoded one
  assign aligned = {4'd0, align_distance, 1'b1, 15'd0}
                 + {{2{start_offset[7]}}, start_offset, 14'd0}
                 + fcw + {fcw[22:0], 1'b0};

  assign phase_next   = align ? aligned : phase + fcw;
  assign predict_next = align || (predicting && track);

  // latest phase at least 8/64 of a period before the edge, half a spacing plus a dither span of up to 0.9 step
  assign early      = phase_next[19:0] - 20'h2_0000;
  assign index_next = early[19:17] - {2'd0, selection_dither && lfsr[0]};

  // d times the weight is registered with d, so the detector's error path starts from a register
  assign dither_next    = predict_next && substep_dither ? {lfsr[9], lfsr[5]} : 2'd0;
  assign dither_product = 18'(dither_next) * 18'(dither_weight);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase         <= 24'd0;
      index         <= 3'd0;
      select        <= 8'd1;
      dither        <= 2'd0;
      dither_offset <= 12'd0;
      predicting    <= 1'b0;
      lfsr          <= 16'hACE1;
    end else begin
      phase         <= phase_next;
      predicting    <= predict_next;
      lfsr          <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      dither        <= dither_next;
      dither_offset <= 12'((dither_product + 18'd128) >> 8);
      if (predict_next) begin
        index  <= index_next;
        select <= 8'd1 << index_next;
      end else begin
        index  <= 3'd0;
        select <= 8'd1;
      end
    end
  end

endmodule
