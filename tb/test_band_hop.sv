`timescale 1ns/1ps

module test_band_hop;
  `include "harness.svh"

  localparam logic [3:0] PRESET_BAND_STEP = 4'hC;

  int  drops;
  int  rails;
  int  last_hops;
  int  hop_cycle [4];
  int  hop_band [4];
  real hop_step [4];
  real true_error;
  real worst_ps [4];
  real expected_step;
  real refined_step;

  function automatic real wrapped(input real x);
    return x - $floor(x + 0.5);
  endfunction

  task automatic run_case(input int start_fine, input real drift_codes, input int length, input int direction);
    reset_logic();
    dco.band_center = 32.0;
    dco.center_fine = start_fine;
    dco.base_period = 1.6;
    dco.drift_ns    = 0.0;
    preset_start(start_fine, 69);

    // 0.005 fine codes a reference cycle is about 5% of supply in 1 ms
    dco.drift_ns = drift_codes * 0.000256;
    drops     = 0;
    rails     = 0;
    last_hops = 0;
    for (int k = 0; k < 4; k++) worst_ps[k] = 0.0;
    for (int n = 0; n < length; n++) begin
      @(posedge clk_ref);
      #0.5;
      true_error = wrapped($itor(dut.phase) / 1048576.0 - $itor(dut.fcw) / 1048576.0 - dco.phase);
      if (!lock) drops++;
      if (fine == 8'd0 || fine == 8'd255) rails++;
      if (dut.hops != last_hops && last_hops < 4) begin
        hop_cycle[last_hops] = n;
        hop_band[last_hops]  = coarse;
        last_hops            = dut.hops;
      end
      if (last_hops > 0 && last_hops <= 4 && n < hop_cycle[last_hops - 1] + 256) begin
        if ($abs(true_error) * dco.period_ns * 1000.0 > worst_ps[last_hops - 1])
          worst_ps[last_hops - 1] = $abs(true_error) * dco.period_ns * 1000.0;
      end
      if (last_hops > 0 && last_hops <= 4 && n == hop_cycle[last_hops - 1] + 260)
        hop_step[last_hops - 1] = $itor(dut.band_step) / 256.0;
    end

    expected_step = dco.base_period * dco.band_step / 0.000256;
    refined_step  = $itor(dut.band_step) / 256.0;
    $display("fine %0d, drift %0.3f codes a cycle: %0d hops, band %0d, fine %0d, %0d unlocked cycles, %0d at a rail, band step %0.2f (expected %0.2f)",
             start_fine, drift_codes, dut.hops, coarse, fine, drops, rails, refined_step, expected_step);
    for (int k = 0; k < last_hops && k < 4; k++)
      $display("  hop %0d at cycle %0d to band %0d: worst phase error %0.1f ps in 256 cycles, band step after %0.2f",
               k + 1, hop_cycle[k], hop_band[k], worst_ps[k], hop_step[k]);
    check(dut.hops >= 1 && coarse == 6'(32 + direction * int'(dut.hops)),
          $sformatf("tracking hops one band at a time toward the centre of the fine range, drift %0.3f", drift_codes));
    check(drops == 0 && rails == 0, $sformatf("lock held and fine code off its rails, drift %0.3f", drift_codes));
    check(worst_ps[0] < 100.0 && (dut.hops < 2 || worst_ps[1] < 40.0),
          $sformatf("phase excursion under 100 ps at the first hop and 40 ps at the second, drift %0.3f", drift_codes));
    check(refined_step > expected_step - 2.0 && refined_step < expected_step + 2.0,
          $sformatf("band step refined from 69 to within 2 fine codes, drift %0.3f", drift_codes));
  endtask

  initial begin
    run_case(50, 0.005, 22000, -1);
    run_case(206, -0.005, 6000, 1);
    $finish;
  end
endmodule
