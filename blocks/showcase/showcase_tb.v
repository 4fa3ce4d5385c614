// Testbench of the showcase block
`timescale 1ns/1ps
module showcase_tb;
  parameter CYCLES = 500;
  parameter PERIOD = 4.0;

  reg clk, rst_n;
  reg [7:0] d;
  wire [7:0] q;

  reg [7:0] launched;
  reg [7:0] expected;
  integer seed, cycle, bit_index, mismatches;
  integer ones [0:7];
  integer zeros [0:7];

  showcase dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q));

  // Reference of the launch latches, which close when clk rises
  always @(posedge clk)
    launched = rst_n ? d : 8'b0;

  // Reference of the domino logic on the launched values
  always @(launched) begin
    expected[0] = &launched[3:0];
    expected[1] = launched[4] & launched[5];
    expected[2] = !(launched[4] & launched[5]);
    expected[3] = expected[0] & expected[2] & launched[6] & launched[7];
    expected[4] = expected[1] & launched[6];
    expected[5] = !(expected[1] & launched[6]);
    expected[6] = launched[6] & launched[7];
    expected[7] = !(launched[6] & launched[7]);
  end

  initial begin
    seed = 1;
    if ($value$plusargs("seed=%d", seed))
      $display("[showcase_tb] seed %0d from the command line", seed);
    mismatches = 0;
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
      ones[bit_index] = 0;
      zeros[bit_index] = 0;
    end
    clk = 0;
    rst_n = 0;
    d = 8'b0;

    for (cycle = 0; cycle <= CYCLES; cycle = cycle + 1) begin
      // Drive the inputs while the launch latches are open
      #1.0;
      rst_n = cycle >= 2;
      for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
        d[bit_index] = ($random(seed) & 3) != 0;

      // Check the outputs captured in the previous cycle, once the domino outputs have precharged
      #(PERIOD / 2 - 1.1);
      if (cycle > 0) begin
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
          if (expected[bit_index]) ones[bit_index] = ones[bit_index] + 1;
          else zeros[bit_index] = zeros[bit_index] + 1;
          if (q[bit_index] !== expected[bit_index]) begin
            mismatches = mismatches + 1;
            if (mismatches <= 10)
              $display("[showcase_tb] cycle %0d: q[%0d] is %b, expected %b",
                       cycle, bit_index, q[bit_index], expected[bit_index]);
          end
        end
        if (cycle % 100 == 0)
          $display("[showcase_tb] %0d cycles checked, %0d mismatches", cycle, mismatches);
      end

      #0.1 clk = 1;
      #(PERIOD / 2) clk = 0;
    end

    // Report in lines that blocks/simulate.py reads
    $display("result cycles %0d mismatches %0d", CYCLES, mismatches);
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
      $display("result q%0d ones %0d zeros %0d", bit_index, ones[bit_index], zeros[bit_index]);
    $finish;
  end
endmodule
