`timescale 1ns/1ps

module test_band_probe;
  `include "harness.svh"

  localparam logic [3:0] PRESET_BAND_STEP = 4'hC;

  int  probes;
  int  drops;
  int  first_hop;
  real step_before_hop;
  real true_error;
  real worst_ps;

  function automatic real wrapped(input real x);
    return x - $floor(x + 0.5);
  endfunction

  // The ring steps 75 fine codes a band except across carry_band, where the step is 75 - carry_codes. The
  // preset band step is the even one, so only the probes can find the uneven pair before the hop.
  task automatic run_case(input int start_fine, input real drift_codes, input int carry_band, input int carry_codes,
                          input int length, input int direction);
    reset_logic();
    dco.band_center = 32.0;
    dco.center_fine = start_fine;
    dco.base_period = 1.6;
    dco.drift_ns    = 0.0;
    dco.carry_band  = carry_band;
    dco.carry_ns    = -carry_codes * 0.000256;
    preset_start(start_fine, 75);

    dco.drift_ns = drift_codes * 0.000256;
    probes    = 0;
    drops     = 0;
    first_hop = -1;
    worst_ps  = 0.0;
    step_before_hop = 0.0;
    for (int n = 0; n < length; n++) begin
      @(posedge clk_ref);
      #0.5;
      if (dut.probing) probes++;
      if (!lock) drops++;
      if (first_hop < 0 && dut.hops != 0) first_hop = n;
      if (first_hop < 0) step_before_hop = $itor(dut.band_step) / 256.0;
      true_error = wrapped($itor(dut.phase) / 1048576.0 - $itor(dut.fcw) / 1048576.0 - dco.phase);
      if (first_hop >= 0 && n < first_hop + 256 && $abs(true_error) * dco.period_ns * 1000.0 > worst_ps)
        worst_ps = $abs(true_error) * dco.period_ns * 1000.0;
    end

    $display("fine %0d, step across band %0d is %0d codes: %0d probes, hop at cycle %0d, band step %0.2f before it, worst phase error %0.1f ps after it",
             start_fine, carry_band, 75 - carry_codes, probes, first_hop, step_before_hop, worst_ps);
    check(probes > 20, "probes of the coming band in the outer quarter");
    check(first_hop >= 0 && coarse == 6'(32 + direction), "one hop toward the probed band");
    check(step_before_hop > 75.0 - carry_codes - 3.0 && step_before_hop < 75.0 - carry_codes + 3.0,
          $sformatf("band step probed to within 3 fine codes of %0d before the hop", 75 - carry_codes));
    check(drops == 0 && worst_ps < 40.0, "lock held and the hop under 40 ps");
  endtask

  initial begin
    // slower band across a short step, then faster band across a long one
    run_case(206, -0.005, 33, 20, 5000, 1);
    run_case(72, 0.005, 32, -15, 8000, -1);

    // no probe with the integral in the middle of the fine range
    reset_logic();
    dco.band_center = 32.0;
    dco.center_fine = 128;
    dco.drift_ns    = 0.0;
    dco.carry_band  = 64;
    write_register(PRESET_BAND, 16'd32);
    write_register(PRESET_FINE, 16'd128);
    write_register(CONTROL, 16'h0080);
    write_register(PRESET_BAND_STEP, 16'(75 * 256));
    write_register(CONTROL, 16'h0013);
    probes = 0;
    repeat (2000) begin
      @(posedge clk_ref);
      #0.5 if (dut.probing) probes++;
    end
    check(probes == 0, "no probe with the integral in the middle");
    $finish;
  end
endmodule
