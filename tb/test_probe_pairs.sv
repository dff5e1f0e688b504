`timescale 1ns/1ps

module test_probe_pairs;
  `include "harness.svh"

  localparam logic [3:0] PRESET_BAND_STEP = 4'hC;

  int          probes;
  logic [15:0] forced_integral;
  int          long_probes;
  bit          was_probing;
  logic [15:0] step_before;
  logic [15:0] first_base;
  logic signed [11:0] held_error;

  // preset start in band 34 with an even step of 75 fine codes except from 34 to 35, where it is 60
  task automatic start_band_34();
    reset_logic();
    dco.band_center = 34.0;
    dco.center_fine = 128;
    dco.base_period = 1.6;
    dco.drift_ns    = 0.0;
    dco.carry_band  = 35;
    dco.carry_ns    = -15 * 0.000256;
    write_register(GAIN, 16'd12000);
    write_register(PRESET_BAND, 16'd34);
    write_register(PRESET_FINE, 16'd128);
    write_register(CONTROL, 16'h0080);
    write_register(PRESET_BAND_STEP, 16'(75 * 256));
    write_register(CONTROL, 16'h0013);
    wait (lock && dut.u_sequencer.hop_timer == 8'hFF);
  endtask

  // the sequencer alone sees the integral in an outer quarter, short of the eighth that would hop
  task probe_for(input int side_fine, input int cycles);
    forced_integral = 16'(side_fine * 256);
    force dut.u_sequencer.integral_code = forced_integral;
    probes      = 0;
    long_probes = 0;
    was_probing = 1'b0;
    repeat (cycles) begin
      @(posedge clk_ref);
      #1;
      if (dut.probing && !was_probing) probes++;
      if (dut.probing && was_probing) long_probes++;
      was_probing = dut.probing;
    end
  endtask

  function automatic real step_codes();
    return $itor(dut.band_step) / 256.0;
  endfunction

  task automatic wait_probe();
    do begin
      @(posedge clk_ref);
      #1;
    end while (!dut.probing);
  endtask

  task automatic wait_read();
    while (dut.u_sequencer.probe_age != 3'd4) begin
      @(posedge clk_ref);
      #1;
    end
  endtask

  initial begin
    // each pair kind keeps its own step
    start_band_34();
    probe_for(200, 4000);
    $display("pair 34 to 35: %0d probes, %0d of them two cycles long, band step %0.2f", probes, long_probes,
             step_codes());
    check(step_codes() > 57.0 && step_codes() < 63.0, "step from 34 to 35 probed to 60 within 3 fine codes");
    check(long_probes > 10, "two-cycle probes once the step is close");
    probe_for(50, 4000);
    $display("pair 33 to 34: %0d probes, band step %0.2f", probes, step_codes());
    check(step_codes() > 72.0 && step_codes() < 78.0, "step from 33 to 34 probed to 75 within 3 fine codes");
    force dut.u_sequencer.integral_code = 16'(200 * 256);
    wait_probe();
    $display("back to pair 34 to 35: first probe from a band step of %0.2f", step_codes());
    check(step_codes() > 57.0 && step_codes() < 63.0, "a pair of a kind met before starts from that kind's step");
    release dut.u_sequencer.integral_code;

    // known answer of the first probe from the preset step, a two-cycle read at 1/32 of the phase change
    // times the gain, and a change past 320/4096 of a period dropped
    start_band_34();
    force dut.u_sequencer.integral_code = 16'(200 * 256);
    wait_probe();
    step_before = dut.band_step;
    wait_read();
    held_error = 12'(dut.u_sequencer.error_before + 12'sd400);
    force dut.u_sequencer.error = held_error;
    @(posedge clk_ref);
    #1;
    release dut.u_sequencer.error;
    check(dut.band_step == step_before, "a phase change of 400/4096 is dropped");
    wait_probe();
    step_before = dut.band_step;
    wait_read();
    held_error = 12'(dut.u_sequencer.error_before + 12'sd200);
    force dut.u_sequencer.error = held_error;
    @(posedge clk_ref);
    #1;
    release dut.u_sequencer.error;
    release dut.u_sequencer.integral_code;
    $display("band step %0d to %0d after a phase change of 200/4096 toward the slower band",
             step_before, dut.band_step);
    check(dut.band_step == step_before + 16'((200 * 12000 + 8192) >>> 14),
          "a slower two-cycle probe from the preset step that lags raises the step by 200 * 12000 / 16384");

    // probing of a pair ends after 511 reads
    start_band_34();
    probe_for(200, 11000);
    probe_for(200, 1000);
    $display("%0d reads of pair 34 to 35, %0d probes in the next 1000 cycles", dut.u_sequencer.probe_count, probes);
    check(dut.u_sequencer.probe_count == 9'd511 && probes == 0, "no probe after 511 reads of the pair");
    release dut.u_sequencer.integral_code;
    $finish;
  end
endmodule
