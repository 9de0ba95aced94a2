// ncl_reg4_tb -- functional check of the routed block (gate 7, `make
// block-func`): Icarus Verilog runs the routed netlist of ncl_reg4 with the
// brthold cells' Verilog models and the kit's models through one fixed NCL
// handshake sequence. Each step sets the dual-rail inputs x_t/x_f and the
// acknowledge ki, waits two clock edges (input flops, then output flops) and
// compares q_t, q_f, ko and mj with the values written in its row below (a
// fixed table, not a model). An x or z on an output is a mismatch.
// Output lines (read by scripts/block/verdict.tcl, mode func):
//   FUNC steps N
//   FUNC step I ok LABEL  |  FUNC step I MISMATCH LABEL got ... want ...
//   FUNC done steps N mismatches M
//
// Bits: bit 0 = MAJ3(x0,x1,x2), bit 1 = MAJ3(x3,x4,x5), bit 2 = x6,
// bit 3 = x7; DATA v puts x_t = v, x_f = ~v; NULL puts both rails at 0.
`timescale 1ns / 1ps
module ncl_reg4_tb;
  reg        clk = 1'b0;
  reg  [7:0] x_t = 8'h00;
  reg  [7:0] x_f = 8'h00;
  reg        ki  = 1'b0;
  wire [3:0] q_t, q_f;
  wire       ko, mj;

  ncl_reg4 dut (.clk(clk), .x_t(x_t), .x_f(x_f), .ki(ki),
                .q_t(q_t), .q_f(q_f), .ko(ko), .mj(mj));

  always #5 clk = ~clk;

  localparam N = 18;
  integer bad = 0;

  task step(input integer i, input [8*48-1:0] label,
            input k, input [7:0] xt, input [7:0] xf,
            input [3:0] wqt, input [3:0] wqf, input wko, input wmj);
    begin
      @(negedge clk);
      ki = k; x_t = xt; x_f = xf;
      @(posedge clk);   // input flops take the step
      @(posedge clk);   // output flops take the register's outputs
      #2;
      if (q_t !== wqt || q_f !== wqf || ko !== wko || mj !== wmj) begin
        bad = bad + 1;
        $display("FUNC step %0d MISMATCH %0s got q_t=%b q_f=%b ko=%b mj=%b want q_t=%b q_f=%b ko=%b mj=%b",
                 i, label, q_t, q_f, ko, mj, wqt, wqf, wko, wmj);
      end else
        $display("FUNC step %0d ok %0s", i, label);
    end
  endtask

  initial begin
    $display("FUNC steps %0d", N);
    //    i  label                                 ki x_t    x_f    q_t      q_f      ko    mj
    step( 0, "null_rfn_init",                      0, 8'h00, 8'h00, 4'b0000, 4'b0000, 1'b1, 1'b0);
    step( 1, "null_rfd",                           1, 8'h00, 8'h00, 4'b0000, 4'b0000, 1'b1, 1'b0);
    // DATA 0x8E: b0=maj(0,1,1)=1 b1=maj(1,0,0)=0 b2=0 b3=1
    step( 2, "data_8e_captured",                   1, 8'h8E, 8'h71, 4'b1001, 4'b0110, 1'b0, 1'b1);
    step( 3, "data_8e_held_rfn",                   0, 8'h8E, 8'h71, 4'b1001, 4'b0110, 1'b0, 1'b1);
    // bits 2 and 3 go NULL: their rails reset, the completion tree holds
    step( 4, "partial_null_bits23_ko_holds",       0, 8'h0E, 8'h31, 4'b0001, 4'b0010, 1'b0, 1'b1);
    // x0 and x1 go NULL, x2 stays 1: the TH23 of bit 0 holds (the kit maj3 falls)
    step( 5, "partial_null_x01_th23_holds",        0, 8'h0C, 8'h30, 4'b0001, 4'b0010, 1'b0, 1'b0);
    step( 6, "null_captured",                      0, 8'h00, 8'h00, 4'b0000, 4'b0000, 1'b1, 1'b0);
    // DATA 0x71 offered while ki asks for NULL: not taken
    step( 7, "data_71_refused_rfn",                0, 8'h71, 8'h8E, 4'b0000, 4'b0000, 1'b1, 1'b0);
    // b0=maj(1,0,0)=0 b1=maj(0,1,1)=1 b2=1 b3=0
    step( 8, "data_71_captured",                   1, 8'h71, 8'h8E, 4'b0110, 4'b1001, 1'b0, 1'b0);
    step( 9, "null_refused_rfd",                   1, 8'h00, 8'h00, 4'b0110, 4'b1001, 1'b0, 1'b0);
    step(10, "null_captured_2",                    0, 8'h00, 8'h00, 4'b0000, 4'b0000, 1'b1, 1'b0);
    // partial DATA: x0=x1=1 (x2 NULL), x3..x5=0, x6=1, x7 NULL: bit 3 missing
    step(11, "partial_data_bit3_missing_ko_high",  1, 8'h43, 8'h38, 4'b0101, 4'b0010, 1'b1, 1'b1);
    // x2=0 and x7=0 arrive: complete
    step(12, "data_complete",                      1, 8'h43, 8'hBC, 4'b0101, 4'b1010, 1'b0, 1'b1);
    step(13, "null_captured_3",                    0, 8'h00, 8'h00, 4'b0000, 4'b0000, 1'b1, 1'b0);
    step(14, "data_ff_captured",                   1, 8'hFF, 8'h00, 4'b1111, 4'b0000, 1'b0, 1'b1);
    step(15, "null_captured_4",                    0, 8'h00, 8'h00, 4'b0000, 4'b0000, 1'b1, 1'b0);
    step(16, "data_00_captured",                   1, 8'h00, 8'hFF, 4'b0000, 4'b1111, 1'b0, 1'b0);
    step(17, "null_captured_5",                    0, 8'h00, 8'h00, 4'b0000, 4'b0000, 1'b1, 1'b0);
    $display("FUNC done steps %0d mismatches %0d", N, bad);
    $finish;
  end
endmodule
