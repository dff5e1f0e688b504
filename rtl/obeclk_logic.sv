module obeclk_logic (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_write_data,
  input  logic        reg_write,
  output logic [15:0] reg_read_data,
  input  logic [7:0]  tdc_q,
  input  logic [4:0]  count_a,
  input  logic [4:0]  count_b,
  output logic [7:0]  select,
  output logic [5:0]  coarse,
  output logic [7:0]  fine,
  output logic [3:0]  skip_en,
  output logic [1:0]  dither,
  output logic        dco_start,
  output logic        lock
);

  logic [1:0]  reset_sync;
  logic        reset_n;

  logic        enable;
  logic        preset_start;
  logic        calibration_enable;
  logic        selection_dither;
  logic        substep_dither;
  logic [23:0] fcw;
  logic [15:0] kp;
  logic [15:0] ki;
  logic [15:0] gain;
  logic [5:0]  preset_band;
  logic [7:0]  preset_fine;
  logic [11:0] preset_supply;
  logic [15:0] preset_band_step;
  logic [15:0] preset_weight;
  logic [7:0]  start_offset;
  logic [15:0] gear_cycles;
  logic [3:0]  lms_shift;
  logic [3:0]  dither_shift;

  logic [2:0]  state;
  logic        fine_load;
  logic [7:0]  fine_load_value;
  logic        preset_load;
  logic [15:0] active_gain;
  logic [15:0] band_step;
  logic [7:0]  hops;
  logic        hop;
  logic        hop_faster;
  logic        probe;
  logic        probe_faster;
  logic [7:0]  probe_step;
  logic        probe_clamps;
  logic        probing;
  logic [5:0]  probe_band;
  logic [5:0]  band;
  logic [15:0] integral_code;
  logic        track;
  logic        align;

  logic [23:0] phase;
  logic [2:0]  index;
  logic [11:0] dither_offset;
  logic        predicting;

  logic [3:0]         code;
  logic signed [11:0] error_base_next;
  logic signed [11:0] error_base;
  logic               error_base_valid;
  logic signed [11:0] error;
  logic               error_valid;
  logic [3:0]         expected_code;
  logic [1:0]         error_dither;
  logic               saturated;
  logic [3:0]         distance;
  logic               slip;

  logic [23:0] proportional_gain;
  logic [23:0] integral_gain;

  logic               calibrating;
  logic [11:0]        supply;
  logic [15:0]        weight;
  logic               weight_parked;
  logic               weight_learning;
  logic signed [24:0] gradient;
  logic               lms_fail;

  // asynchronous assertion, release on the second rising edge
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  registers u_registers (
    .clk                (clk_ref),
    .rst_n              (reset_n),
    .address            (reg_address),
    .write_data         (reg_write_data),
    .write              (reg_write),
    .read_data          (reg_read_data),
    .enable             (enable),
    .preset_start       (preset_start),
    .calibration_enable (calibration_enable),
    .selection_dither   (selection_dither),
    .substep_dither     (substep_dither),
    .fcw                (fcw),
    .kp                 (kp),
    .ki                 (ki),
    .gain               (gain),
    .preset_band        (preset_band),
    .preset_fine        (preset_fine),
    .preset_supply      (preset_supply),
    .preset_band_step   (preset_band_step),
    .preset_weight      (preset_weight),
    .start_offset       (start_offset),
    .gear_cycles        (gear_cycles),
    .lms_shift          (lms_shift),
    .dither_shift       (dither_shift),
    .lock               (lock),
    .lms_fail           (lms_fail),
    .saturated          (saturated),
    .state              (state),
    .coarse             (band),
    .fine               (fine),
    .supply             (supply),
    .active_gain        (active_gain),
    .band_step          (band_step),
    .dither_weight      (weight),
    .hops               (hops)
  );

  sequencer u_sequencer (
    .clk              (clk_ref),
    .rst_n            (reset_n),
    .enable           (enable),
    .preset_start     (preset_start),
    .preset_band      (preset_band),
    .preset_fine      (preset_fine),
    .preset_band_step (preset_band_step),
    .gain             (gain),
    .fcw              (fcw),
    .count_a          (count_a),
    .count_b          (count_b),
    .integral_code    (integral_code),
    .lock             (lock),
    .error            (error),
    .error_valid      (error_valid),
    .probe_clamps     (probe_clamps),
    .state            (state),
    .coarse           (band),
    .dco_start        (dco_start),
    .fine_load        (fine_load),
    .fine_load_value  (fine_load_value),
    .preset_load      (preset_load),
    .active_gain      (active_gain),
    .band_step        (band_step),
    .hops             (hops),
    .hop              (hop),
    .hop_faster       (hop_faster),
    .probe_fine       (probe),
    .probe_faster     (probe_faster),
    .probe_step       (probe_step),
    .probing          (probing),
    .probe_band       (probe_band),
    .track            (track),
    .align            (align)
  );

  // the ring takes the neighbouring band during a probe
  assign coarse = probing ? probe_band : band;

  phase_accumulator u_phase_accumulator (
    .clk              (clk_ref),
    .rst_n            (reset_n),
    .fcw              (fcw),
    .track            (track),
    .align            (align),
    .align_distance   (distance),
    .start_offset     (start_offset),
    .selection_dither (calibrating && selection_dither),
    .substep_dither   (substep_dither),
    .dither_weight    (weight),
    .phase            (phase),
    .index            (index),
    .select           (select),
    .dither           (dither),
    .dither_offset    (dither_offset),
    .predicting       (predicting)
  );

  phase_detector u_phase_detector (
    .clk              (clk_ref),
    .rst_n            (reset_n),
    .tdc_q            (tdc_q),
    .count_a          (count_a),
    .count_b          (count_b),
    .phase            (phase),
    .index            (index),
    .dither           (dither),
    .dither_offset    (dither_offset),
    .predicting       (predicting),
    .code             (code),
    .error_base_next  (error_base_next),
    .error_base       (error_base),
    .error_base_valid (error_base_valid),
    .error            (error),
    .error_valid      (error_valid),
    .expected_code    (expected_code),
    .error_dither     (error_dither),
    .saturated        (saturated),
    .distance         (distance),
    .slip             (slip)
  );

  gain_normaliser u_gain_normaliser (
    .clk               (clk_ref),
    .rst_n             (reset_n),
    .gain              (active_gain),
    .kp                (kp),
    .ki                (ki),
    .proportional_gain (proportional_gain),
    .integral_gain     (integral_gain)
  );

  loop_filter u_loop_filter (
    .clk               (clk_ref),
    .rst_n             (reset_n),
    .proportional_gain (proportional_gain),
    .integral_gain     (integral_gain),
    .gear_cycles       (gear_cycles),
    .track             (track),
    .error_base_next   (error_base_next),
    .error_base        (error_base),
    .error_base_valid  (error_base_valid),
    .code              (code),
    .error             (error),
    .error_valid       (error_valid),
    .load              (fine_load),
    .load_fine         (fine_load_value),
    .hop               (hop),
    .hop_faster        (hop_faster),
    .band_step         (band_step),
    .probe             (probe),
    .probe_faster      (probe_faster),
    .probe_step        (probe_step),
    .probe_clamps      (probe_clamps),
    .integral_code     (integral_code),
    .fine              (fine)
  );

  // calibration only at a fractional word
  assign calibrating = calibration_enable && track && fcw[19:0] != 20'd0;

  // Until enable the accumulator follows PRESET_SUPPLY, so vtdc settles at the preset code from its write on
  // rather than drifting from another code until the start loads it.
  lms_calibration u_lms_calibration (
    .clk           (clk_ref),
    .rst_n         (reset_n),
    .enable        (calibrating),
    .error         (error),
    .error_valid   (error_valid),
    .expected_code (expected_code),
    .shift         (lms_shift),
    .load          (preset_load || !enable),
    .load_code     (preset_supply),
    .code          (supply),
    .gradient      (gradient),
    .fail          (lms_fail)
  );

  skip_modulator u_skip_modulator (
    .clk     (clk_ref),
    .rst_n   (reset_n),
    .code    (supply),
    .skip_en (skip_en)
  );

  // At a fraction on or within 2^-14 of a multiple of 1/64, the edge parks at one or two places in a cell for
  // hundreds of microseconds. The quarter-step residue there correlates with d and would rail the weight, so the
  // weight is held at those words.
  assign weight_parked   = fcw[13:0] <= 14'd64 || fcw[13:0] >= 14'h3FC0;
  assign weight_learning = track && substep_dither && !weight_parked;

  dither_weight u_dither_weight (
    .clk         (clk_ref),
    .rst_n       (reset_n),
    .enable      (weight_learning),
    .error       (error),
    .error_valid (error_valid),
    .dither      (error_dither),
    .shift       (dither_shift),
    .load        (preset_load),
    .load_weight (preset_weight),
    .weight      (weight)
  );

  lock_detector u_lock_detector (
    .clk         (clk_ref),
    .rst_n       (reset_n),
    .track       (track),
    .error       (error),
    .error_valid (error_valid),
    .slip        (slip),
    .fine        (fine),
    .lock        (lock)
  );

endmodule
