// brt_orfs_demo -- a small design for OpenROAD-flow-scripts (sky130hd) that
// puts every cell of the brthold library list $(CELLS) beside ordinary kit
// logic. Hand-written Verilog: the brthold cells are instanced by name (their
// Liberty marks them dont_use, so synthesis never picks them); the flip-flops
// and the logic around them are behavioural and become sky130_fd_sc_hd cells
// in synthesis. `make orfs-flow` checks (scripts/block/cells_check.tcl, as
// the block gate does) that each cell of $(CELLS) is instanced here and that
// no other brthold cell is.
//
// Registered inputs a[5:0] feed the three TH23 rivals and the leakage-sized
// redraw, their outputs a TH22 and a TH12; the six gate outputs go through
// kit logic (an XOR tree, a 4-bit accumulator) into registered outputs.
// There is no reset: the flops start unknown, as the flow needs no reset.
// Supply pins are left to the flow's global connections.
module brt_orfs_demo (clk, a, en, y, p);
  input        clk;
  input  [5:0] a;
  input        en;
  output [3:0] y;
  output       p;

  reg  [5:0] r;
  reg        ren;
  reg  [3:0] acc;
  reg  [3:0] y;
  reg        p;
  wire z_st, z_ss, z_cg, z_lp, z_c, z_or;

  // the threshold gates, instanced by name (structural statements first:
  // the cell check reads one statement a `;`)
  brthold__th23st_1   u_th23st   (.A(r[0]), .B(r[1]), .C(r[2]), .Z(z_st));
  brthold__th23ss_1   u_th23ss   (.A(r[3]), .B(r[4]), .C(r[5]), .Z(z_ss));
  brthold__th23cg_1   u_th23cg   (.A(r[0] ^ r[3]), .B(r[1] & r[4]), .C(r[2] | r[5]), .Z(z_cg));
  brthold__th23cglp_1 u_th23cglp (.A(r[5] ^ r[1]), .B(r[0] | r[2]), .C(~r[4]), .Z(z_lp));
  brthold__th22st_1   u_th22st   (.A(z_st), .B(z_ss), .Z(z_c));
  brthold__th12_1     u_th12     (.A(z_cg), .B(z_lp), .Z(z_or));

  always @(posedge clk) begin
    r   <= a;
    ren <= en;
  end

  // ordinary kit logic around them
  always @(posedge clk) begin
    if (ren)
      acc <= acc + {z_c, z_or, z_cg ^ z_st, z_lp & z_ss};
    y <= acc ^ {z_st, z_ss, z_cg, z_lp};
    p <= ^{acc, z_c, z_or};
  end
endmodule
