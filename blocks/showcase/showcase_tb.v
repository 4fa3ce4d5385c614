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
  reg [7:0] reference;
  reg [4:3] output_registered;
  reg input_registered;
  integer seed, cycle, bit_index, mismatches;
  // Counts of q[0] to q[7], and at index 8 those of the input register's Q
  integer ones [0:8];
  integer zeros [0:8];

  showcase dut (.clk(clk), .rst_n(rst_n), .d(d), .q(q));

  // Reference of the registers and launch latches at the rising clk edge
  always @(posedge clk) begin
    // Take the closed capture latches into the output register
    output_registered = expected[4:3];
    // Close the launch latches on the input register's value of the cycle before
    launched = rst_n ? {d[7:1], input_registered} : 8'b0;
    input_registered = d[0];
  end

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
    for (bit_index = 0; bit_index <= 8; bit_index = bit_index + 1) begin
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
      reference = expected;
      reference[4:3] = output_registered;
      if (cycle > 0) begin
        for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
          // Skip the output register in the first cycle, when it holds the unknown capture
          if (cycle > 1 || bit_index < 3 || bit_index > 4) begin
            if (reference[bit_index]) ones[bit_index] = ones[bit_index] + 1;
            else zeros[bit_index] = zeros[bit_index] + 1;
            if (q[bit_index] !== reference[bit_index]) begin
              mismatches = mismatches + 1;
              if (mismatches <= 10)
                $display("[showcase_tb] cycle %0d: q[%0d] is %b, expected %b",
                         cycle, bit_index, q[bit_index], reference[bit_index]);
            end
          end
        end

        // Check the input register, which no output shows directly
        if (input_registered) ones[8] = ones[8] + 1;
        else zeros[8] = zeros[8] + 1;
        if (dut.input_register.Q !== input_registered) begin
          mismatches = mismatches + 1;
          if (mismatches <= 10)
            $display("[showcase_tb] cycle %0d: input_register Q is %b, expected %b",
                     cycle, dut.input_register.Q, input_registered);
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
    $display("result input_register ones %0d zeros %0d", ones[8], zeros[8]);
    $finish;
  end
endmodule
