module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        preset_start,
  input  logic [5:0]  preset_band,
  input  logic [7:0]  preset_fine,
  input  logic [15:0] preset_band_step,
  input  logic [15:0] gain,
  input  logic [23:0] fcw,
  input  logic [4:0]  count_a,
  input  logic [4:0]  count_b,
  input  logic [15:0] integral_code,
  input  logic        lock,
  input  logic signed [11:0] error,
  input  logic        error_valid,
  input  logic        probe_clamps,
  output logic [2:0]  state,
  output logic [5:0]  coarse,
  output logic        dco_start,
  output logic        fine_load,
  output logic [7:0]  fine_load_value,
  output logic        preset_load,
  output logic [15:0] active_gain,
  output logic [15:0] band_step,
  output logic [7:0]  hops,
  output logic        hop,
  output logic        hop_faster,
  output logic        probe_fine,
  output logic        probe_faster,
  output logic [7:0]  probe_step,
  output logic        probing,
  output logic [5:0]  probe_band,
  output logic        track,
  output logic        align
);

  localparam logic [2:0] RESET     = 3'd0;
  localparam logic [2:0] START     = 3'd1;
  localparam logic [2:0] SEARCH    = 3'd2;
  localparam logic [2:0] NEIGHBOUR = 3'd3;
  localparam logic [2:0] KDCO      = 3'd4;
  localparam logic [2:0] FLL       = 3'd5;
  localparam logic [2:0] PLL       = 3'd6;

  localparam logic [1:0] IDLE      = 2'd0;
  localparam logic [1:0] FOR_GAIN  = 2'd1;
  localparam logic [1:0] FOR_STEP  = 2'd2;

  localparam logic [9:0] SETTLE      = 10'd3;
  localparam logic [3:0] ALIGN_STEP  = 4'd4;
  localparam logic [7:0] FINE_LOW    = 8'd26;
  localparam logic [7:0] FINE_HIGH   = 8'd229;
  localparam logic [7:0] TRACK_LOW   = 8'd32;
  localparam logic [7:0] TRACK_HIGH  = 8'd223;
  localparam logic [7:0] PROBE_LOW   = 8'd64;
  localparam logic [7:0] PROBE_HIGH  = 8'd191;
  localparam logic [7:0] PROBE_EDGE  = 8'd24;
  localparam logic [7:0] PROBE_BAND  = 8'd16;
  localparam logic [2:0] PROBE_DELAY = 3'd4;
  localparam logic signed [12:0] PROBE_LIMIT = 13'sd320;
  localparam logic signed [17:0] PROBE_CLIP  = 18'sd512;

  logic [4:0]  previous_a;
  logic [4:0]  previous_b;
  logic [4:0]  increment_a;
  logic [4:0]  increment_b;
  logic [9:0]  timer;
  logic [13:0] sum;
  logic [3:0]  window_shift;
  logic [9:0]  window;
  logic        measuring;
  logic        measured;
  logic [33:0] half_periods;
  logic [33:0] target;
  logic        too_fast;
  logic [33:0] distance_now;

  logic [2:0]  bit_index;
  logic [5:0]  band;
  logic        step;
  logic        neighbour_below;
  logic [33:0] distance_first;
  logic [13:0] sum_first;
  logic [13:0] band_difference;
  logic [13:0] fine_difference;
  logic [1:0]  dividing;
  logic        divider_start;
  logic [23:0] dividend;
  logic [23:0] quotient;
  logic        divider_done;
  logic [15:0] quotient_limited;
  logic [1:0]  iteration;
  logic        hopped;
  logic [7:0]  fll_fine;
  logic signed [34:0] frequency_error;
  logic signed [15:0] error_short;
  logic signed [32:0] fine_product;
  logic signed [23:0] fine_next;
  logic [7:0]  fine_clamped;
  logic [8:0]  step_code;
  logic [8:0]  fine_up;
  logic [7:0]  fine_down;
  logic [3:0]  entry_count;

  logic [7:0]  integral_fine;
  logic        low_side;
  logic        high_side;
  logic        low_last;
  logic [6:0]  outer_count;
  logic [7:0]  hop_timer;
  logic        refining;
  logic [15:0] hop_start;
  logic        hop_was_faster;
  logic [21:0] settled_sum;
  logic [15:0] settled;
  logic [15:0] settled_move;
  logic [15:0] step_error;

  logic [5:0]  probe_timer;
  logic [5:0]  probe_spacing;
  logic [2:0]  probe_age;
  logic        probe_pending;
  logic [8:0]  probe_count;
  logic        probe_low;
  logic        probe_high;
  logic signed [11:0] error_before;
  logic signed [12:0] probe_difference;
  logic signed [29:0] probe_product;
  logic signed [17:0] probe_correction;
  logic signed [17:0] step_probed;
  logic [5:0]  probe_lower;
  logic [2:0]  probe_carry;
  logic [5:0]  pair_lower;
  logic        pair_valid;
  logic        probe_fresh;
  logic [15:0] probe_base;
  logic [8:0]  probe_code;
  logic [15:0] pair_step [6];
  logic [6:0]  probe_random;
  logic        probe;
  logic        probe_low_now;
  logic        probe_again;
  logic [4:0]  probe_shift;
  logic signed [9:0] probe_offset;
  logic [5:0]  pair_known;
  logic [2:0]  pair_carry;
  logic [15:0] step_limited;
  logic signed [3:0]  probe_dither;
  logic signed [17:0] probe_rounded;
  logic        probe_spoilt;
  logic        pair_trusted;
  logic        step_preset;
  logic        hop_ready;
  logic        zone_low;
  logic        zone_high;
  logic        zone_low_next;
  logic        zone_high_next;
  logic        zone_entry;
  logic [5:0]  hop_lower;
  logic [2:0]  hop_carry;
  logic [2:0]  hop_kind;
  logic [13:0] age_timer;
  logic [2:0]  pair_age [6];
  logic [5:0]  pair_expired;
  logic [5:0]  pair_kept;
  logic signed [17:0] probe_clip;

  assign increment_a = count_a - previous_a;
  assign increment_b = count_b - previous_b;

  always_comb begin
    case (state)
      SEARCH:    window_shift = bit_index >= 3'd2 ? 4'd4 : 4'd6;
      NEIGHBOUR: window_shift = 4'd8;
      KDCO:      window_shift = 4'd8;
      default:   window_shift = 4'd5;
    endcase
  end

  // count both retimed samples, so the sum is in half periods
  assign window       = 10'd1 << window_shift;
  assign measuring    = timer >= SETTLE && timer < SETTLE + window;
  assign measured     = timer == SETTLE + window;
  assign half_periods = {1'b0, sum, 19'd0};
  assign target       = {10'd0, fcw} << window_shift;
  assign too_fast     = half_periods > target;
  assign distance_now = too_fast ? half_periods - target : target - half_periods;

  assign frequency_error = $signed({1'b0, half_periods}) - $signed({1'b0, target});
  assign error_short     = frequency_error >>> 13 > 35'sd32767 ? 16'sd32767
                         : frequency_error >>> 13 < -35'sd32768 ? -16'sd32768
                         : 16'(frequency_error >>> 13);
  assign fine_product    = $signed({1'b0, active_gain}) * error_short;
  assign fine_next       = $signed({16'd0, fll_fine}) + 24'(fine_product >>> 16);
  assign fine_clamped    = fine_next < 0 ? 8'd0 : fine_next > 255 ? 8'd255 : fine_next[7:0];

  // band step rounded to whole fine codes for the fll hop
  assign step_code = {1'b0, band_step[15:8]} + {8'd0, band_step[7]};
  assign fine_up   = {1'b0, fine_clamped} + step_code;
  assign fine_down = {1'b0, fine_clamped} > step_code ? 8'({1'b0, fine_clamped} - step_code) : 8'd0;

  assign quotient_limited = |quotient[23:16] ? 16'hFFFF : quotient[15:0];

  serial_divider u_divider (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divider_start),
    .dividend (dividend),
    .divisor  (fine_difference),
    .quotient (quotient),
    .done     (divider_done)
  );

  // tracking hop after 64 cycles of the integral in the outer eighth, at most once in 256 cycles. The count
  // holds at 64 until the timer runs out, so the integral must still be outside on the hop's own cycle, or
  // the hop would go toward the slower band.
  assign integral_fine = integral_code[15:8];
  assign low_side      = integral_fine < TRACK_LOW;
  assign high_side     = integral_fine > TRACK_HIGH;
  assign hop           = state == PLL && hop_timer == 8'hFF && outer_count == 7'd64 && !probe_pending && hop_ready
                      && (low_side ? coarse != 6'd0 : high_side && coarse != 6'd63);
  assign hop_faster    = low_side;

  assign settled      = 16'(settled_sum >> 6);
  assign settled_move = hop_was_faster ? settled - hop_start : hop_start - settled;
  assign step_error   = settled_move > band_step ? settled_move - band_step : band_step - settled_move;

  // Neighbour probe. While the integral waits in an outer quarter, the ring runs two cycles in the band of the
  // coming hop with the band step on the fine code, and the phase gained there corrects the step. Steps differ
  // by up to a quarter where a carry crosses the binary bank, and a step 10 fine codes off costs over 150 ps at
  // a hop but under 30 ps in a probe.
  //
  // A probe on the cycle that the integral crosses into the quarter reads errors that had pushed it there, and
  // their return lengthened the step. The quarter is held until the integral is 16 codes back inside, and the
  // first probe waits for the probe timer from the entry.
  assign zone_low_next  = integral_fine < PROBE_LOW || (zone_low && integral_fine < PROBE_LOW + PROBE_BAND);
  assign zone_high_next = integral_fine > PROBE_HIGH || (zone_high && integral_fine > PROBE_HIGH - PROBE_BAND);
  assign zone_entry     = (zone_low_next && !zone_low) || (zone_high_next && !zone_high);
  assign probe_low_now  = zone_low_next;
  // the edge covers the largest offset and the proportional term, and a probe that still clamps is not read
  assign probe_low     = probe_low_now && coarse != 6'd0
                      && {1'b0, integral_fine} + probe_code <= 9'd255 - {1'b0, PROBE_EDGE};
  assign probe_high    = zone_high_next && !zone_low_next && coarse != 6'd63
                      && {1'b0, integral_fine} >= probe_code + {1'b0, PROBE_EDGE};

  // A hop waits for 16 reads of its pair while probes can run, because the first reads of a pair move the
  // step by several codes either way.
  assign hop_ready     = !(probe_low || probe_high) || (!probe_fresh && probe_count >= 9'd16);
  assign probe         = state == PLL && lock && !refining && hop_timer == 8'hFF && !hop && !probe_pending
                      && !zone_entry && probe_timer >= probe_spacing && (probe_low || probe_high)
                      && (probe_fresh || probe_count != 9'h1FF);
  assign probe_pending = probing || probe_age != 3'd0;

  // One-cycle probes read the step 3 to 6 codes long at tt and -40 C, where two-cycle probes read it within 2
  // codes, so every probe holds for two cycles.
  assign probe_again  = probing && probe_age == 3'd1;
  assign probe_fine   = probe || probe_again;
  assign probe_faster = probe ? probe_low_now : probe_band < coarse;

  // pair kind, the lowest bank bit that the carry sets
  assign probe_lower = probe_low_now ? coarse - 6'd1 : coarse;
  assign hop_lower   = hop_faster ? coarse - 6'd1 : coarse;
  always_comb begin
    probe_carry = 3'd0;
    pair_carry  = 3'd0;
    hop_carry   = 3'd0;
    for (int i = 5; i >= 0; i--) begin
      if (!probe_lower[i]) probe_carry = 3'(i);
      if (!pair_lower[i])  pair_carry  = 3'(i);
      if (!hop_lower[i])   hop_carry   = 3'(i);
    end
  end

  // The step of a pair moves by 15 to 25 fine codes over the temperature range, so a kept step is forgotten on
  // the eighth tick of 16384 cycles (1.15 to 1.31 ms) without a read or a hop that renews it.
  always_comb begin
    pair_expired = 6'd0;
    for (int i = 0; i < 6; i++)
      if (age_timer == 14'h3FFF && pair_age[i] == 3'd7) pair_expired[i] = 1'b1;
  end
  assign pair_kept = pair_known & ~pair_expired;

  // a new pair starts from the last step of a pair of its kind, if one has been probed
  assign probe_fresh = !pair_valid || pair_lower != probe_lower;
  assign probe_base  = probe_fresh && pair_known[probe_carry] ? pair_step[probe_carry] : band_step;
  assign probe_code  = {1'b0, probe_base[15:8]} + {8'd0, probe_base[7]};

  // At a word whose fraction is a multiple of 1/32 the edge parks at one place in a cell, and a probe that
  // moves the phase by less than the dithered quarter step reads nothing, which left the step up to 8 fine
  // codes off. A random offset of -3 to 3 fine codes over the two cycles spreads the probes over a whole
  // cell. The most negative LFSR value is taken as zero, so the offset has zero mean over the sequence and
  // the step does not settle half a code long.
  always_comb begin
    probe_dither = 4'($signed(probe_random[3:1]));
    if (probe_random[3:1] == 3'b100) probe_dither = 4'sd0;
  end
  assign probe_offset = $signed({1'b0, probe_code}) + 10'(probe_dither);
  assign probe_step   = probe_offset < 0 ? 8'd0 : probe_offset > 10'sd255 ? 8'd255 : 8'(probe_offset);

  // Few probes far apart while the step is new, one in 8 cycles, then one in 16 once the step has settled.
  // Probing stops after 511 reads of a pair, because probes that went on while the integral rested in an
  // outer quarter raised the in-band phase noise at 125 C by 1.4 dB at tt.
  assign probe_spacing = probe_count < 9'd4 ? 6'd63 : probe_count < 9'd16 ? 6'd15
                       : probe_count < 9'd128 ? 6'd7 : 6'd15;

  // Fine codes in Q8.8 from the phase change over two cycles times the normaliser gain. The gain of the update
  // falls from a quarter about as one over the number of probes, to 1/256, so the step follows the mean of the
  // probes. A pair that starts from a remembered or preset step starts at 1/32. A change over 320/4096 of a
  // period is a slip or a wrapped error and is dropped.
  assign probe_difference = 13'(error) - 13'(error_before);
  assign probe_product    = $signed({1'b0, active_gain}) * probe_difference;
  always_comb begin
    probe_shift = 5'd11;
    for (int i = 3; i < 9; i++)
      if (probe_count >= 9'(1 << i)) probe_shift = 5'(9 + i);
    if (pair_trusted && probe_shift < 5'd14) probe_shift = 5'd14;
  end

  // Round rather than floor, because the floor's half an LSB a read, taken with opposite signs on the two
  // sides, set the step a code apart at the last gain. Each read moves the step by at most 2 fine codes at the
  // first gain and 1 code after it, because runs of single reads at the first gain of one-cycle probes with a
  // 4-code limit walked a new pair's step 10 to 20 codes away.
  assign probe_rounded    = 18'((probe_product + (30'sd1 <<< (probe_shift - 5'd1))) >>> probe_shift);
  assign probe_clip       = probe_shift == 5'd11 ? PROBE_CLIP : PROBE_CLIP >>> 1;
  assign probe_correction = probe_rounded > probe_clip ? probe_clip : probe_rounded < -probe_clip ? -probe_clip
                          : probe_rounded;
  assign step_probed      = probe_band > coarse ? $signed({2'd0, band_step}) + probe_correction
                                                : $signed({2'd0, band_step}) - probe_correction;
  assign step_limited     = step_probed < 0 ? 16'd0 : step_probed > 18'sh0FFFF ? 16'hFFFF : 16'(step_probed);

  assign track = state == PLL;
  assign align = state == PLL && entry_count == ALIGN_STEP;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= RESET;
      coarse          <= 6'd32;
      dco_start       <= 1'b0;
      fine_load       <= 1'b0;
      fine_load_value <= 8'd128;
      preset_load     <= 1'b0;
      active_gain     <= 16'd16000;
      band_step       <= 16'h9500;
      hops            <= 8'd0;
      previous_a      <= 5'd0;
      previous_b      <= 5'd0;
      timer           <= 10'd0;
      sum             <= 14'd0;
      bit_index       <= 3'd5;
      band            <= 6'd0;
      step            <= 1'b0;
      neighbour_below <= 1'b0;
      distance_first  <= 34'd0;
      sum_first       <= 14'd0;
      band_difference <= 14'd0;
      fine_difference <= 14'd0;
      dividing        <= IDLE;
      divider_start   <= 1'b0;
      dividend        <= 24'd0;
      iteration       <= 2'd0;
      hopped          <= 1'b0;
      fll_fine        <= 8'd128;
      entry_count     <= 4'd0;
      low_last        <= 1'b0;
      outer_count     <= 7'd0;
      hop_timer       <= 8'd0;
      refining        <= 1'b0;
      hop_start       <= 16'd0;
      hop_was_faster  <= 1'b0;
      settled_sum     <= 22'd0;
      probe_timer     <= 6'd0;
      probe_age       <= 3'd0;
      probe_count     <= 9'd0;
      probing         <= 1'b0;
      pair_lower      <= 6'd0;
      pair_valid      <= 1'b0;
      pair_known      <= 6'd0;
      probe_random    <= 7'h5B;
      for (int i = 0; i < 6; i++) pair_step[i] <= 16'd0;
      for (int i = 0; i < 6; i++) pair_age[i] <= 3'd0;
      age_timer       <= 14'd0;
      hop_kind        <= 3'd0;
      probe_band      <= 6'd32;
      error_before    <= 12'sd0;
      probe_spoilt    <= 1'b0;
      pair_trusted    <= 1'b0;
      step_preset     <= 1'b0;
      zone_low        <= 1'b0;
      zone_high       <= 1'b0;
    end else begin
      previous_a    <= count_a;
      previous_b    <= count_b;
      fine_load     <= 1'b0;
      preset_load   <= 1'b0;
      divider_start <= 1'b0;

      if (measuring) sum <= sum + 14'(increment_a) + 14'(increment_b);
      if (dividing == IDLE) timer <= timer + 10'd1;

      probing   <= probe || probe_again;
      age_timer <= age_timer + 14'd1;
      pair_known <= pair_kept;
      if (age_timer == 14'h3FFF)
        for (int i = 0; i < 6; i++)
          if (pair_age[i] != 3'd7) pair_age[i] <= pair_age[i] + 3'd1;
      zone_low  <= state == PLL && zone_low_next;
      zone_high <= state == PLL && zone_high_next;
      if (probe) begin
        probe_band   <= probe_low_now ? coarse - 6'd1 : coarse + 6'd1;
        error_before <= error;
        probe_age    <= 3'd1;
        probe_timer  <= 6'd0;
        pair_lower   <= probe_lower;
        pair_valid   <= 1'b1;
        probe_random <= {probe_random[5:0], probe_random[6] ^ probe_random[5]};
        probe_spoilt <= probe_clamps;
        if (probe_fresh) pair_trusted <= pair_known[probe_carry] || step_preset;
      end else begin
        if (probe_clamps) probe_spoilt <= 1'b1;
        if (probe_age != 3'd0) probe_age <= probe_age == PROBE_DELAY ? 3'd0 : probe_age + 3'd1;
        if (zone_entry)                                probe_timer <= 6'd0;
        else if (state == PLL && probe_timer != 6'd63) probe_timer <= probe_timer + 6'd1;
      end

      if (!enable) begin
        state     <= RESET;
        dco_start <= 1'b0;
      end else begin
        case (state)
          RESET: begin
            dco_start   <= 1'b1;
            preset_load <= 1'b1;
            fine_load   <= 1'b1;
            timer       <= 10'd0;
            sum         <= 14'd0;
            entry_count <= 4'd0;
            hops        <= 8'd0;
            band_step   <= preset_band_step;
            hop_timer   <= 8'd0;
            outer_count <= 7'd0;
            refining    <= 1'b0;
            probe_count <= 9'd0;
            pair_valid  <= 1'b0;
            pair_known  <= 6'd0;
            step_preset <= preset_start;
            if (preset_start) begin
              state           <= PLL;
              coarse          <= preset_band;
              fine_load_value <= preset_fine;
              active_gain     <= gain;
            end else begin
              state           <= START;
              coarse          <= 6'd32;
              fine_load_value <= 8'd128;
            end
          end

          START: begin
            if (timer == 10'd15) begin
              state     <= SEARCH;
              bit_index <= 3'd5;
              band      <= 6'd0;
              coarse    <= 6'd32;
              timer     <= 10'd0;
              sum       <= 14'd0;
            end
          end

          // binary search, a higher code is a lower frequency
          SEARCH: begin
            if (measured) begin
              timer <= 10'd0;
              sum   <= 14'd0;
              if (too_fast) band <= band | (6'd1 << bit_index);
              if (bit_index == 3'd0) begin
                state  <= NEIGHBOUR;
                step   <= 1'b0;
                coarse <= too_fast ? band | 6'd1 : band;
              end else begin
                bit_index <= bit_index - 3'd1;
                coarse    <= (too_fast ? band | (6'd1 << bit_index) : band) | (6'd1 << (bit_index - 3'd1));
              end
            end
          end

          // keep the nearer of the band found and the next slower one, and their count difference
          NEIGHBOUR: begin
            if (measured) begin
              timer <= 10'd0;
              sum   <= 14'd0;
              if (!step) begin
                step            <= 1'b1;
                distance_first  <= distance_now;
                sum_first       <= sum;
                neighbour_below <= coarse == 6'd63;
                coarse          <= coarse == 6'd63 ? 6'd62 : coarse + 6'd1;
              end else begin
                band_difference <= sum_first > sum ? sum_first - sum : sum - sum_first;
                if (distance_first <= distance_now) coarse <= neighbour_below ? coarse + 6'd1 : coarse - 6'd1;
                state           <= KDCO;
                step            <= 1'b0;
                fine_load       <= 1'b1;
                fine_load_value <= 8'd64;
              end
            end
          end

          // gain from fine codes 64 and 192, 2^20 / half periods (Q12.4 steps per cycle a period), then the band step
          KDCO: begin
            if (dividing == FOR_GAIN && divider_done) begin
              // band step in Q8.8 fine codes, 128 times the band's count change over that of the fine codes
              active_gain   <= quotient_limited;
              dividing      <= FOR_STEP;
              divider_start <= 1'b1;
              dividend      <= band_difference < 14'd512 ? {band_difference[8:0], 15'd0} : 24'hFF_FFFF;
            end else if (dividing == FOR_STEP && divider_done) begin
              band_step       <= quotient_limited;
              dividing        <= IDLE;
              state           <= FLL;
              iteration       <= 2'd0;
              hopped          <= 1'b0;
              fll_fine        <= 8'd128;
              fine_load       <= 1'b1;
              fine_load_value <= 8'd128;
              timer           <= 10'd0;
              sum             <= 14'd0;
            end else if (dividing == IDLE && measured) begin
              timer <= 10'd0;
              sum   <= 14'd0;
              if (!step) begin
                step            <= 1'b1;
                sum_first       <= sum;
                fine_load       <= 1'b1;
                fine_load_value <= 8'd192;
              end else if (sum_first <= sum + 14'd16) begin
                active_gain     <= 16'hFFFF;
                state           <= FLL;
                iteration       <= 2'd0;
                hopped          <= 1'b0;
                fll_fine        <= 8'd128;
                fine_load       <= 1'b1;
                fine_load_value <= 8'd128;
              end else begin
                fine_difference <= sum_first - sum;
                dividing        <= FOR_GAIN;
                divider_start   <= 1'b1;
                dividend        <= 24'h10_0000;
              end
            end
          end

          // frequency steps on 32-cycle counts, one band hop at the edge of the fine range
          FLL: begin
            if (measured) begin
              timer           <= 10'd0;
              sum             <= 14'd0;
              iteration       <= iteration + 2'd1;
              fll_fine        <= fine_clamped;
              fine_load       <= 1'b1;
              fine_load_value <= fine_clamped;
              if (iteration == 2'd3) begin
                if (!hopped && fine_clamped < FINE_LOW && coarse != 6'd0) begin
                  hopped          <= 1'b1;
                  coarse          <= coarse - 6'd1;
                  fll_fine        <= fine_up[8] ? 8'd255 : fine_up[7:0];
                  fine_load_value <= fine_up[8] ? 8'd255 : fine_up[7:0];
                end else if (!hopped && fine_clamped > FINE_HIGH && coarse != 6'd63) begin
                  hopped          <= 1'b1;
                  coarse          <= coarse + 6'd1;
                  fll_fine        <= fine_down;
                  fine_load_value <= fine_down;
                end else begin
                  state       <= PLL;
                  entry_count <= 4'd0;
                  hop_timer   <= 8'd0;
                  outer_count <= 7'd0;
                  refining    <= 1'b0;
                end
              end
            end
          end

          PLL: begin
            if (entry_count != 4'd15) entry_count <= entry_count + 4'd1;

            low_last <= low_side;
            if (hop || !(low_side || high_side) || low_side != low_last) outer_count <= 7'd0;
            else if (outer_count != 7'd64)                                outer_count <= outer_count + 7'd1;

            if (hop) begin
              coarse          <= hop_faster ? coarse - 6'd1 : coarse + 6'd1;
              hops            <= hops == 8'hFF ? hops : hops + 8'd1;
              hop_timer       <= 8'd0;
              refining        <= 1'b1;
              hop_start       <= integral_code;
              hop_kind        <= hop_carry;
              hop_was_faster  <= hop_faster;
              step_preset     <= 1'b0;
              settled_sum     <= 22'd0;
            end else if (hop_timer != 8'hFF) begin
              hop_timer <= hop_timer + 8'd1;
            end

            // integral from 191 to 254 cycles after the hop, late enough for its slow settling tail
            if (refining && hop_timer >= 8'd191 && hop_timer != 8'hFF)
              settled_sum <= settled_sum + 22'(integral_code);
            // a move more than a quarter off the step is taken for a disturbance and dropped
            if (refining && hop_timer == 8'hFF) begin
              refining <= 1'b0;
              if (lock && step_error < band_step >> 2) begin
                band_step           <= settled_move;
                pair_step[hop_kind] <= settled_move;
                pair_known          <= pair_kept | (6'd1 << hop_kind);
                pair_age[hop_kind]  <= 3'd0;
              end
            end

            if (probe && probe_fresh) begin
              band_step   <= probe_base;
              probe_count <= 9'd0;
            end
            if (probe_age == PROBE_DELAY && error_valid && lock && !probe_spoilt && probe_difference >= -PROBE_LIMIT
                && probe_difference <= PROBE_LIMIT) begin
              band_step <= step_limited;
              if (probe_count >= 9'd16) begin
                pair_step[pair_carry] <= step_limited;
                pair_known            <= pair_kept | (6'd1 << pair_carry);
                pair_age[pair_carry]  <= 3'd0;
              end
              if (probe_count != 9'h1FF) probe_count <= probe_count + 9'd1;
            end
          end

          default: state <= RESET;
        endcase
      end
    end
  end

endmodule
