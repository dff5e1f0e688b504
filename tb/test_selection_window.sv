`timescale 1ns/1ps

module test_selection_window;
  `include "harness.svh"

  localparam logic [19:0] LATE_EDGE = 20'h2_0000;
  localparam logic [19:0] SPACING   = 20'h2_0000;

  logic [19:0] residue;
  int          outside;
  int          at_late_edge;
  int          just_inside;
  int          tracked;

  initial begin
    reset_logic();
    write_fcw(6.0 + 7.0 / 64.0);
    write_register(CONTROL, 16'h0013);
    repeat (10) @(posedge clk_ref);

    // every multiple of 1/64 of a period occurs, the late edge of the window among them
    outside      = 0;
    at_late_edge = 0;
    just_inside  = 0;
    tracked      = 0;
    repeat (640) begin
      @(posedge clk_ref);
      #1;
      if (dut.predicting) begin
        tracked++;
        residue = dut.phase[19:0] - {dut.index, 17'd0};
        if (residue < LATE_EDGE || residue >= LATE_EDGE + SPACING || select != 8'd1 << dut.index) outside++;
        if (residue == LATE_EDGE) at_late_edge++;
        if (residue == LATE_EDGE + SPACING - 20'h0_4000) just_inside++;
      end
    end
    $display("%0d tracked edges: %0d outside the window, %0d at 8/64, %0d at 15/64 on the phase before",
             tracked, outside, at_late_edge, just_inside);
    check(tracked == 640 && outside == 0, "selected phase predicted 8/64 to 16/64 of a period before the edge");
    check(at_late_edge >= 5 && just_inside >= 5, "edge at exactly 8/64 keeps its phase, one at 7/64 takes the phase before");
    $finish;
  end
endmodule
