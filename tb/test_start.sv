`timescale 1ns/1ps

module test_start;
  `include "harness.svh"

  localparam logic [2:0] NEIGHBOUR = 3'd3;
  localparam logic [2:0] KDCO      = 3'd4;
  localparam logic [2:0] FLL       = 3'd5;

  int  cycles;
  int  kept;
  int  nearest;
  real expected_step;
  real measured_step;
  real distance_kept;
  real distance_nearest;
  int  fll_band;
  int  fll_fine_before;
  int  fll_fine_after;
  int  last_clamped;

  function automatic real frequency(input int band, input real code);
    return 1.0 / (dco.base_period * (1.0 + dco.band_step * (band - dco.band_center))
                  + (code - dco.center_fine) * 0.000256);
  endfunction

  // fine codes from a band's centre to 625 MHz
  function automatic real fine_distance(input int band);
    real slope;
    slope = (frequency(band, 64.0) - frequency(band, 192.0)) / 128.0;
    return (frequency(band, 128.0) - 0.625) / slope;
  endfunction

  task automatic run_case(input real band, input real centre, input real spread, input bit fll_hop);
    reset_logic();
    dco.band_center = band;
    dco.center_fine = centre;
    dco.band_step   = spread;
    dco.blur        = 0.05;
    write_register(CONTROL, 16'h0001);
    cycles          = 0;
    kept            = -1;
    fll_band        = -1;
    fll_fine_before = -1;
    fll_fine_after  = -1;
    while (!lock && cycles < 3000) begin
      @(posedge clk_ref);
      #1 cycles++;
      if (kept < 0 && dut.state == KDCO) kept = coarse;
      if (dut.state == FLL && fll_band < 0) fll_band = coarse;
      if (dut.state == FLL && fll_band >= 0 && coarse != fll_band && fll_fine_after < 0) begin
        fll_fine_before = last_clamped;
        fll_fine_after  = dut.fine_load_value;
      end
      last_clamped = dut.u_sequencer.fine_clamped;
    end

    nearest = 0;
    for (int b = 1; b < 64; b++)
      if ((fine_distance(b) < 0 ? -fine_distance(b) : fine_distance(b))
          < (fine_distance(nearest) < 0 ? -fine_distance(nearest) : fine_distance(nearest)))
        nearest = b;
    distance_kept    = fine_distance(kept) < 0 ? -fine_distance(kept) : fine_distance(kept);
    distance_nearest = fine_distance(nearest) < 0 ? -fine_distance(nearest) : fine_distance(nearest);
    expected_step = 128.0 * (frequency(kept, 128.0) - frequency(kept + 1, 128.0))
                  / (frequency(kept, 64.0) - frequency(kept, 192.0));
    measured_step = $itor(dut.band_step) / 256.0;

    $display("dco at 625 MHz with band %0.2f fine %0.0f: kept band %0d (nearest %0d, %0.1f and %0.1f codes off), band %0d, fine %0d, gain %0d, band step %0.2f (expected %0.2f), lock after %0d cycles",
             band, centre, kept, nearest, distance_kept, distance_nearest, coarse, fine, dut.active_gain,
             measured_step, expected_step, cycles);
    check(cycles < 2000, $sformatf("lock from reset with band search within 20 us, band %0.2f fine %0.0f", band, centre));
    check(dut.active_gain > 14400 && dut.active_gain < 17600,
          $sformatf("measured gain within 10%%, band %0.2f fine %0.0f", band, centre));
    check(kept == nearest || distance_kept < distance_nearest + 4.0,
          $sformatf("neighbour check keeps the band nearest the target, band %0.2f fine %0.0f", band, centre));
    check(measured_step > 0.95 * expected_step && measured_step < 1.05 * expected_step,
          $sformatf("band step within 5%%, band %0.2f fine %0.0f", band, centre));
    if (fll_fine_after >= 0)
      $display("fll hop from band %0d to %0d moved the fine code from %0d to %0d",
               fll_band, coarse, fll_fine_before, fll_fine_after);
    if (fll_hop)
      check(coarse == fll_band + 1 && fll_fine_after > 5 && fll_fine_after < 30,
            $sformatf("fll hops one band and moves the fine code by the band step, band %0.2f", band));
    else
      check(fll_fine_after < 0, $sformatf("no fll hop where the bands overlap widely, band %0.2f", band));
  endtask

  initial begin
    run_case(37.0, 90.0, 0.012, 1'b0);
    run_case(20.5, 200.0, 0.012, 1'b0);
    run_case(50.0, 30.0, 0.012, 1'b0);
    run_case(33.45, 128.0, 0.012, 1'b0);
    run_case(33.55, 128.0, 0.012, 1'b0);

    // bands 0.035 apart overlap by a seventh, so the fll settles in the outer tenth and hops
    run_case(33.49, 128.0, 0.035, 1'b1);
    $finish;
  end
endmodule
