// ncl_reg4 -- the routed block of gate 7: a 4-bit dual-rail NCL register with
// completion detection, built from every cell of the brthold library beside
// kit sky130_fd_sc_hd cells. Hand-written structural Verilog; the block gate
// (mk/block.mk, `make block-cells`) reads the brthold cells instanced here
// and fails when one is not in the library list $(CELLS) or a cell of that
// list is not instanced.
//
// Dual-rail inputs x_t[i]/x_f[i] (DATA 1: t=1 f=0; DATA 0: t=0 f=1; NULL:
// both 0), the register's acknowledge input ki (1: request for DATA, 0:
// request for NULL).
//   bit 0  d0 = MAJ3(x0, x1, x2) in NCL dual rail:
//            d_t0 = TH23(x_t0, x_t1, x_t2)  brthold__th23st_1 (static)
//            d_f0 = TH23(x_f0, x_f1, x_f2)  brthold__th23ss_1 (semi-static)
//   bit 1  d1 = MAJ3(x3, x4, x5):
//            d_t1 = TH23(x_t3, x_t4, x_t5)  brthold__th23cg_1 (complex gate)
//            d_f1 = TH23(x_f3, x_f4, x_f5)  brthold__th23cglp_1 (complex gate, leakage-sized)
//   bit 2  d2 = x6      bit 3  d3 = x7
//   register, each bit and rail: o_r = TH22(d_r, ki)   brthold__th22st_1
//   completion: c_i = TH12(o_t_i, o_f_i)                brthold__th12_1
//               c01 = TH22(c0, c1)  c23 = TH22(c2, c3)  call = TH22(c01, c23)
//               ko = NOT(call)                          kit inv_1
//   the kit's majority gate beside: mj = maj3(x_t0, x_t1, x_t2)
//
// For timing, kit dfxtp flip-flops sit at the block's edges: every input is
// registered (r*), and the register's outputs, ko and mj are registered
// again (q*); the NCL paths run between them. Supply pins are left to the
// flow's global connections (VPWR/VPB to VPWR, VGND/VNB to VGND); the routed
// netlist written with -include_pwr_gnd has them.
module ncl_reg4 (clk, x_t, x_f, ki, q_t, q_f, ko, mj);
  input        clk;
  input  [7:0] x_t;
  input  [7:0] x_f;
  input        ki;
  output [3:0] q_t;
  output [3:0] q_f;
  output       ko;
  output       mj;

  wire xt0, xt1, xt2, xt3, xt4, xt5, xt6, xt7;
  wire xf0, xf1, xf2, xf3, xf4, xf5, xf6, xf7;
  wire kr;
  wire d_t0, d_f0, d_t1, d_f1;
  wire o_t0, o_f0, o_t1, o_f1, o_t2, o_f2, o_t3, o_f3;
  wire c0, c1, c2, c3, c01, c23, call, kon, mjn;

  // ---------------------------------------------------------- input flops
  sky130_fd_sc_hd__dfxtp_1 rxt0 (.CLK(clk), .D(x_t[0]), .Q(xt0));
  sky130_fd_sc_hd__dfxtp_1 rxt1 (.CLK(clk), .D(x_t[1]), .Q(xt1));
  sky130_fd_sc_hd__dfxtp_1 rxt2 (.CLK(clk), .D(x_t[2]), .Q(xt2));
  sky130_fd_sc_hd__dfxtp_1 rxt3 (.CLK(clk), .D(x_t[3]), .Q(xt3));
  sky130_fd_sc_hd__dfxtp_1 rxt4 (.CLK(clk), .D(x_t[4]), .Q(xt4));
  sky130_fd_sc_hd__dfxtp_1 rxt5 (.CLK(clk), .D(x_t[5]), .Q(xt5));
  sky130_fd_sc_hd__dfxtp_1 rxt6 (.CLK(clk), .D(x_t[6]), .Q(xt6));
  sky130_fd_sc_hd__dfxtp_1 rxt7 (.CLK(clk), .D(x_t[7]), .Q(xt7));
  sky130_fd_sc_hd__dfxtp_1 rxf0 (.CLK(clk), .D(x_f[0]), .Q(xf0));
  sky130_fd_sc_hd__dfxtp_1 rxf1 (.CLK(clk), .D(x_f[1]), .Q(xf1));
  sky130_fd_sc_hd__dfxtp_1 rxf2 (.CLK(clk), .D(x_f[2]), .Q(xf2));
  sky130_fd_sc_hd__dfxtp_1 rxf3 (.CLK(clk), .D(x_f[3]), .Q(xf3));
  sky130_fd_sc_hd__dfxtp_1 rxf4 (.CLK(clk), .D(x_f[4]), .Q(xf4));
  sky130_fd_sc_hd__dfxtp_1 rxf5 (.CLK(clk), .D(x_f[5]), .Q(xf5));
  sky130_fd_sc_hd__dfxtp_1 rxf6 (.CLK(clk), .D(x_f[6]), .Q(xf6));
  sky130_fd_sc_hd__dfxtp_1 rxf7 (.CLK(clk), .D(x_f[7]), .Q(xf7));
  sky130_fd_sc_hd__dfxtp_1 rki  (.CLK(clk), .D(ki),     .Q(kr));

  // ---------------------------------------------------------- MAJ3 front stages
  brthold__th23st_1 um0t (.A(xt0), .B(xt1), .C(xt2), .Z(d_t0));
  brthold__th23ss_1 um0f (.A(xf0), .B(xf1), .C(xf2), .Z(d_f0));
  brthold__th23cg_1 um1t (.A(xt3), .B(xt4), .C(xt5), .Z(d_t1));
  brthold__th23cglp_1 um1f (.A(xf3), .B(xf4), .C(xf5), .Z(d_f1));

  // ---------------------------------------------------------- the register
  brthold__th22st_1 ur0t (.A(d_t0), .B(kr), .Z(o_t0));
  brthold__th22st_1 ur0f (.A(d_f0), .B(kr), .Z(o_f0));
  brthold__th22st_1 ur1t (.A(d_t1), .B(kr), .Z(o_t1));
  brthold__th22st_1 ur1f (.A(d_f1), .B(kr), .Z(o_f1));
  brthold__th22st_1 ur2t (.A(xt6),  .B(kr), .Z(o_t2));
  brthold__th22st_1 ur2f (.A(xf6),  .B(kr), .Z(o_f2));
  brthold__th22st_1 ur3t (.A(xt7),  .B(kr), .Z(o_t3));
  brthold__th22st_1 ur3f (.A(xf7),  .B(kr), .Z(o_f3));

  // ---------------------------------------------------------- completion
  brthold__th12_1   uc0  (.A(o_t0), .B(o_f0), .Z(c0));
  brthold__th12_1   uc1  (.A(o_t1), .B(o_f1), .Z(c1));
  brthold__th12_1   uc2  (.A(o_t2), .B(o_f2), .Z(c2));
  brthold__th12_1   uc3  (.A(o_t3), .B(o_f3), .Z(c3));
  brthold__th22st_1 uc01 (.A(c0),   .B(c1),   .Z(c01));
  brthold__th22st_1 uc23 (.A(c2),   .B(c3),   .Z(c23));
  brthold__th22st_1 ucall (.A(c01), .B(c23),  .Z(call));
  sky130_fd_sc_hd__inv_1 uko (.A(call), .Y(kon));

  // ---------------------------------------------------------- the kit's majority gate
  sky130_fd_sc_hd__maj3_1 umj (.A(xt0), .B(xt1), .C(xt2), .X(mjn));

  // ---------------------------------------------------------- output flops
  sky130_fd_sc_hd__dfxtp_1 rqt0 (.CLK(clk), .D(o_t0), .Q(q_t[0]));
  sky130_fd_sc_hd__dfxtp_1 rqt1 (.CLK(clk), .D(o_t1), .Q(q_t[1]));
  sky130_fd_sc_hd__dfxtp_1 rqt2 (.CLK(clk), .D(o_t2), .Q(q_t[2]));
  sky130_fd_sc_hd__dfxtp_1 rqt3 (.CLK(clk), .D(o_t3), .Q(q_t[3]));
  sky130_fd_sc_hd__dfxtp_1 rqf0 (.CLK(clk), .D(o_f0), .Q(q_f[0]));
  sky130_fd_sc_hd__dfxtp_1 rqf1 (.CLK(clk), .D(o_f1), .Q(q_f[1]));
  sky130_fd_sc_hd__dfxtp_1 rqf2 (.CLK(clk), .D(o_f2), .Q(q_f[2]));
  sky130_fd_sc_hd__dfxtp_1 rqf3 (.CLK(clk), .D(o_f3), .Q(q_f[3]));
  sky130_fd_sc_hd__dfxtp_1 rko  (.CLK(clk), .D(kon),  .Q(ko));
  sky130_fd_sc_hd__dfxtp_1 rmj  (.CLK(clk), .D(mjn),  .Q(mj));
endmodule
