// cfgreg8 testbench
`timescale 1ns / 1ps

module cfgreg8_tb;
  reg strobe = 0;
  reg [7:0] d = 0;
  reg lock_d = 0;
  wire [7:0] q;
  wire locked;
  wire [3:0] id;
  integer failures = 0;
  integer checks = 0;

  cfgreg8 dut (.strobe(strobe), .d(d), .lock_d(lock_d), .q(q), .locked(locked), .id(id));

  // write one strobe with data held well past the filtered edge
  task write(input [7:0] data, input lock_value);
    begin
      d = data;
      lock_d = lock_value;
      #40 strobe = 1;
      #50 strobe = 0;
      #10;
    end
  endtask

  task check(input [7:0] want_q, input want_locked, input [8*24-1:0] label);
    begin
      checks = checks + 1;
      if (q !== want_q || locked !== want_locked) begin
        failures = failures + 1;
        $display("FAIL %0s: q=%h locked=%b, expected q=%h locked=%b", label, q, locked, want_q, want_locked);
      end else
        $display("pass %0s: q=%h locked=%b", label, q, locked);
    end
  endtask

  initial begin
    #5;
    checks = checks + 1;
    if (id !== 4'b1010) begin
      failures = failures + 1;
      $display("FAIL id=%b, expected 1010", id);
    end else
      $display("pass id=%b", id);

    // the lock bit powers up unknown, so the first write only clears it
    write(8'h00, 0);
    write(8'h00, 0);
    check(8'h00, 0, "clear");
    write(8'h5a, 0);
    check(8'h5a, 0, "write 5a");
    write(8'hc3, 1);
    check(8'hc3, 1, "write c3 and lock");
    write(8'hff, 1);
    check(8'hc3, 1, "locked write ff");
    write(8'h00, 1);
    check(8'hc3, 1, "locked write 00");
    write(8'h3c, 0);
    check(8'hc3, 0, "unlock, data kept");
    write(8'h3c, 0);
    check(8'h3c, 0, "write 3c");

    // lock on alternating bits and on their complement, so every bit holds
    // both values and differs from its neighbours
    write(8'ha5, 1);
    check(8'ha5, 1, "lock on a5");
    write(8'h5a, 1);
    check(8'ha5, 1, "locked write 5a");
    write(8'h5a, 0);
    check(8'ha5, 0, "unlock on a5");
    write(8'h5a, 1);
    check(8'h5a, 1, "lock on 5a");
    write(8'ha5, 1);
    check(8'h5a, 1, "locked write a5");
    write(8'h00, 1);
    check(8'h5a, 1, "locked write 00");

    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0)
      $fatal(1, "cfgreg8 testbench failed");
    $finish;
  end
endmodule
