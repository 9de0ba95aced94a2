// th23_block -- the routed block of gate 7: four brthold__th23st_1 cells
// beside kit sky130_fd_sc_hd cells. Hand-written structural Verilog.
//
//   din[5:0] -> six dfxtp input registers q0..q5
//   th0 = TH23(q0,q1,q2)  th1 = TH23(q2,q3,q4)
//   th2 = TH23(q4,q5,q0)  th3 = TH23(th0,th1,th2)  (a TH23 fed by TH23s)
//   mj  = maj3(q0,q1,q2)  (the kit's majority gate on th0's inputs)
//   th0..th3 and mj -> five dfxtp output registers -> dout[4:0]
// Supply pins are left to the flow's global connections (VPWR/VPB to VPWR,
// VGND/VNB to VGND); the routed netlist written with -include_pwr_gnd has them.
module th23_block (clk, din, dout);
  input        clk;
  input  [5:0] din;
  output [4:0] dout;

  wire q0, q1, q2, q3, q4, q5;
  wire th0, th1, th2, th3, mj;

  sky130_fd_sc_hd__dfxtp_1 rin0 (.CLK(clk), .D(din[0]), .Q(q0));
  sky130_fd_sc_hd__dfxtp_1 rin1 (.CLK(clk), .D(din[1]), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 rin2 (.CLK(clk), .D(din[2]), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 rin3 (.CLK(clk), .D(din[3]), .Q(q3));
  sky130_fd_sc_hd__dfxtp_1 rin4 (.CLK(clk), .D(din[4]), .Q(q4));
  sky130_fd_sc_hd__dfxtp_1 rin5 (.CLK(clk), .D(din[5]), .Q(q5));

  brthold__th23st_1 uth0 (.A(q0),  .B(q1),  .C(q2),  .Z(th0));
  brthold__th23st_1 uth1 (.A(q2),  .B(q3),  .C(q4),  .Z(th1));
  brthold__th23st_1 uth2 (.A(q4),  .B(q5),  .C(q0),  .Z(th2));
  brthold__th23st_1 uth3 (.A(th0), .B(th1), .C(th2), .Z(th3));

  sky130_fd_sc_hd__maj3_1 umj (.A(q0), .B(q1), .C(q2), .X(mj));

  sky130_fd_sc_hd__dfxtp_1 rout0 (.CLK(clk), .D(th0), .Q(dout[0]));
  sky130_fd_sc_hd__dfxtp_1 rout1 (.CLK(clk), .D(th1), .Q(dout[1]));
  sky130_fd_sc_hd__dfxtp_1 rout2 (.CLK(clk), .D(th2), .Q(dout[2]));
  sky130_fd_sc_hd__dfxtp_1 rout3 (.CLK(clk), .D(th3), .Q(dout[3]));
  sky130_fd_sc_hd__dfxtp_1 rout4 (.CLK(clk), .D(mj),  .Q(dout[4]));
endmodule
