  int failures = 0;

  task automatic check(input bit ok, input string name);
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      $display("FAIL %s", name);
      failures++;
    end
  endtask
