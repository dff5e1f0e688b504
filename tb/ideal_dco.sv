`timescale 1ns/1ps

module ideal_dco (
  input  logic       clk_ref,
  input  logic [7:0] select,
  input  logic [1:0] dither,
  input  logic [5:0] coarse,
  input  logic [7:0] fine,
  output logic [7:0] tdc_q,
  output logic [4:0] count_a,
  output logic [4:0] count_b
);

  real reference_ns = 10.0;
  real center_fine  = 128.0;
  real base_period  = 1.6;
  real band_center  = 32.0;
  real band_step    = 0.012;
  real step_ratio   = 1.0;
  real dither_share = 0.25;
  real drift_ns     = 0.0;
  real carry_ns     = 0.0;
  int  carry_band   = 64;
  real blur         = 0.0;
  real phase        = 0.0;
  real period_ns;
  int  count_offset = 0;
  int  ambiguous    = 0;
  bit  follow       = 1'b0;
  real follow_phase;
  int  seed         = 7;

  function automatic real fraction(input real x);
    return x - $floor(x);
  endfunction

  function automatic int jittered_count(input real x);
    real shift;
    if (fraction(x) < blur || fraction(x) > 1.0 - blur) ambiguous++;
    shift = blur * (2.0 * ($urandom(seed) % 1000) / 999.0 - 1.0);
    return int'($floor(x + shift)) + count_offset + 2;
  endfunction

  initial begin
    tdc_q   = 8'd0;
    count_a = 5'd0;
    count_b = 5'd0;
  end

  // one advance per reference period with the code that held over it
  always @(posedge clk_ref) begin
    real residue;
    real since_rise;
    real step_ns;
    int  selected;
    logic [7:0] q;

    base_period = base_period + drift_ns;
    period_ns   = base_period * (1.0 + band_step * (coarse - band_center)) + (fine - center_fine) * 0.000256
                + (coarse >= carry_band ? carry_ns : 0.0);
    phase       = phase + reference_ns / period_ns;
    if (follow) phase = follow_phase;

    selected = 0;
    for (int k = 0; k < 8; k++) if (select[k]) selected = k;

    // the dither load delays the start edge by a share of the step for each unit of d
    residue    = fraction(phase - selected / 8.0);
    step_ns    = period_ns / 16.0 * step_ratio;
    since_rise = residue * period_ns - dither * dither_share * step_ns;
    for (int i = 0; i < 8; i++) begin
      if (since_rise - period_ns / 2.0 >= (i + 1) * step_ns) q[i] = 1'b0;
      else if (since_rise >= (i + 1) * step_ns)             q[i] = 1'b1;
      else                                                   q[i] = 1'b0;
    end

    tdc_q   <= #1 q;
    count_a <= #6 5'(jittered_count(phase));
    count_b <= #6 5'(jittered_count(phase - 0.5));
  end

endmodule
