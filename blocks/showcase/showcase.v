// Showcase block of the dynamic-logic library
module showcase (clk, rst_n, d, q);
  input clk;
  input rst_n;
  input [7:0] d;
  output [7:0] q;

  wire [7:0] a;
  wire a4_n, a5_n, a6_n, a7_n;
  wire and4_x, dcvs_x, dcvs_y, cascade_x, chain_x, chain_y, xc_x, xc_y;
  wire d0_registered;
  wire [4:3] captured;

  // Input register of d[0], whose Q changes while launch_0 is closed
  dyn_dff_1 input_register (.D(d[0]), .CLK(clk), .Q(d0_registered));

  // Launch latches, open while clk is low, so that domino inputs are stable while clk is high
  sg13g2_dllrq_1 launch_0 (.D(d0_registered), .GATE_N(clk), .RESET_B(rst_n), .Q(a[0]));
  sg13g2_dllrq_1 launch_1 (.D(d[1]), .GATE_N(clk), .RESET_B(rst_n), .Q(a[1]));
  sg13g2_dllrq_1 launch_2 (.D(d[2]), .GATE_N(clk), .RESET_B(rst_n), .Q(a[2]));
  sg13g2_dllrq_1 launch_3 (.D(d[3]), .GATE_N(clk), .RESET_B(rst_n), .Q(a[3]));
  sg13g2_dllrq_1 launch_4 (.D(d[4]), .GATE_N(clk), .RESET_B(rst_n), .Q(a[4]));
  sg13g2_dllrq_1 launch_5 (.D(d[5]), .GATE_N(clk), .RESET_B(rst_n), .Q(a[5]));
  sg13g2_dllrq_1 launch_6 (.D(d[6]), .GATE_N(clk), .RESET_B(rst_n), .Q(a[6]));
  sg13g2_dllrq_1 launch_7 (.D(d[7]), .GATE_N(clk), .RESET_B(rst_n), .Q(a[7]));

  // Complement rails, one latch and one inverter for each dual-rail pair
  sg13g2_inv_1 rail_4 (.A(a[4]), .Y(a4_n));
  sg13g2_inv_1 rail_5 (.A(a[5]), .Y(a5_n));
  sg13g2_inv_1 rail_6 (.A(a[6]), .Y(a6_n));
  sg13g2_inv_1 rail_7 (.A(a[7]), .Y(a7_n));

  // First domino stage
  dyn_and4_1 dom_and4 (.A(a[0]), .B(a[1]), .C(a[2]), .D(a[3]), .CLK(clk), .X(and4_x));
  dyn_dcvs_nand2_1 dom_dcvs (.A(a[4]), .A_N(a4_n), .B(a[5]), .B_N(a5_n), .CLK(clk),
                             .X(dcvs_x), .Y(dcvs_y));
  dyn_xc_nand2_1 dom_xc (.A(a[6]), .A_N(a6_n), .B(a[7]), .B_N(a7_n), .CLK(clk),
                         .X(xc_x), .Y(xc_y));

  // Second domino stage, in the same evaluate phase
  dyn_and4_1 dom_cascade (.A(and4_x), .B(dcvs_y), .C(a[6]), .D(a[7]), .CLK(clk),
                          .X(cascade_x));
  dyn_dcvs_nand2_1 dom_chain (.A(dcvs_x), .A_N(dcvs_y), .B(a[6]), .B_N(a6_n), .CLK(clk),
                              .X(chain_x), .Y(chain_y));

  // Capture latches, which hold the evaluated outputs while the domino outputs precharge
  sg13g2_dlhq_1 capture_0 (.D(and4_x), .GATE(clk), .Q(q[0]));
  sg13g2_dlhq_1 capture_1 (.D(dcvs_x), .GATE(clk), .Q(q[1]));
  sg13g2_dlhq_1 capture_2 (.D(dcvs_y), .GATE(clk), .Q(q[2]));
  sg13g2_dlhq_1 capture_3 (.D(cascade_x), .GATE(clk), .Q(captured[3]));
  sg13g2_dlhq_1 capture_4 (.D(chain_x), .GATE(clk), .Q(captured[4]));
  sg13g2_dlhq_1 capture_5 (.D(chain_y), .GATE(clk), .Q(q[5]));
  sg13g2_dlhq_1 capture_6 (.D(xc_x), .GATE(clk), .Q(q[6]));
  sg13g2_dlhq_1 capture_7 (.D(xc_y), .GATE(clk), .Q(q[7]));

  // Output register of the second domino stage, which takes the closed capture latches
  dyn_dff2_1 output_register (.D0(captured[3]), .D1(captured[4]), .CLK(clk),
                              .Q0(q[3]), .Q1(q[4]));
endmodule
