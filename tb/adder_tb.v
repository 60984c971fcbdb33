// ------------------------------------------------------------------
// adder_tb.v : a + b + cin over the three input sets
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module adder_tb;

  reg  [15:0] a, b;
  reg         cin;
  wire [15:0] s;
  wire        cout;

  integer errors, vectors, failed, seed, index;

  ks16 dut (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));

  // one vector, judged against the sum
  task apply(input [15:0] a_in, input [15:0] b_in, input cin_in);
    reg [16:0] expected;
    begin
      a = a_in;
      b = b_in;
      cin = cin_in;
      #10;
      expected = {1'b0, a_in} + {1'b0, b_in} + {16'b0, cin_in};
      vectors = vectors + 1;
      if ({cout, s} !== expected) begin
        errors = errors + 1;
        if (errors <= 5)
          $display("  %h + %h + %b gives %h, not %h", a_in, b_in, cin_in, {cout, s}, expected);
      end
    end
  endtask

  task start;
    begin
      errors = 0;
      vectors = 0;
    end
  endtask

  task verdict(input [8*40:1] name);
    begin
      if (errors == 0)
        $display("PASS %0s: %0d vectors", name, vectors);
      else begin
        $display("FAIL %0s: %0d of %0d vectors wrong", name, errors, vectors);
        failed = failed + 1;
      end
    end
  endtask

  initial begin
    failed = 0;

    // ripple slice, with the upper bits at 0 and again with a = 0xFFF0, b = 0
    start;
    for (index = 0; index < 512; index = index + 1)
      apply({12'h000, index[3:0]}, {12'h000, index[7:4]}, index[8]);
    for (index = 0; index < 512; index = index + 1)
      apply({12'hFFF, index[3:0]}, {12'h000, index[7:4]}, index[8]);
    verdict("ripple slice");

    // directed sums
    start;
    apply(16'd5, 16'd7, 1'b0);
    apply(16'd7, 16'd6, 1'b0);
    apply(16'hFFFF, 16'd1, 1'b0);
    verdict("directed sums");

    // random pairs from a fixed seed
    start;
    seed = 20261219;
    for (index = 0; index < 10000; index = index + 1)
      apply($random(seed), $random(seed), $random(seed));
    verdict("random pairs");

    if (failed != 0)
      $fatal(1, "%0d of 3 sets failed", failed);
    $finish;
  end

endmodule
