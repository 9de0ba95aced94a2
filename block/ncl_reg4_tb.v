// ncl_reg4_tb -- functional check of the routed block (gate 7, `make
// block-func`): Icarus Verilog runs the routed netlist of ncl_reg4 with the
// brthold cells' Verilog models and the kit's models through an NCL
// handshake sequence. Each step sets the dual-rail inputs x_t/x_f and the
// acknowledge ki, waits two clock edges (input flops, then output flops) and
// compares q_t, q_f, ko and mj with the values it wants. An x or z on an
// output is a mismatch. The sequence has two parts:
//   steps 0..17   a fixed table written below, row by row (not a model);
//   steps 18..    the completion of every set of bits, made from the bit
//                 count NB: each bit alone, then every set of 2 .. NB-1 bits
//                 (every non-empty proper subset of the bits; at NB = 1 the
//                 one bit alone). For every set m and every data word w (the
//                 values of all NB bits, 2^NB words, so each bit of m takes
//                 both values under every pattern of the others, and the
//                 bits outside m take every pattern under each pattern of m)
//                 eight steps, from all bits NULL with ko 1:
//     data_missing      ki 1, every bit DATA (its value in w) but those of m
//                       (NULL): ko waits (stays 1)
//     data_missing_rfn  ki falls to 0, m still NULL: the other bits hold,
//                       ko waits
//     data_refused      ki 0, m's DATA arrives: the register does not take
//                       it while ki asks for NULL, ko waits
//     data_complete     ki 1: m taken, all bits DATA, ko falls
//     null_missing      ki 0, every bit NULL but those of m (still DATA):
//                       ko waits (0)
//     null_missing_rfd  ki rises to 1, m still DATA: ko waits
//     null_refused      ki 1, m goes NULL: not taken while ki asks for DATA,
//                       ko waits
//     null_complete     ki 0: m NULL, all bits NULL, ko rises
//   Each bit alone shows a completion that does not wait for that bit; the
//   larger sets show one that waits for each bit alone but not for two or
//   more missing (or still DATA) together, e.g. a bit's completion that
//   reads another bit's absence. Steps: (NB + the larger sets) * 2^NB * 8,
//   i.e. (2^NB - 2) * 2^NB * 8 for NB >= 2: 1792 at 4 bits (512 of the bits
//   alone), 1810 with the table. Every word is kept for the larger sets as
//   for the bits alone: a subset of the words (2^max(a, NB-a) for a set of
//   a bits) would still give every pattern of the set and every pattern of
//   the other bits, but not every pairing of the two (the arriving DATA with
//   the held DATA), and saves little here: `vvp` of the whole sequence on
//   block/ncl_reg4.v took 0.19-0.22 s user time, that of the bits alone
//   0.03-0.07 s (three runs each, 2026-12-18 08:24 and 08:27 UTC, working
//   tree of branch i17), less than the compile before it. The count grows as
//   4^NB (520192 steps of the sets at 8 bits, not run).
//   The outputs these steps want come from the NCL register's rule, not from
//   the design: each rail of a bit takes DATA only while ki is 1 and NULL
//   only while ki is 0 (it holds otherwise), and ko changes only when every
//   bit has changed (ko 0 when all bits hold DATA, 1 when all are NULL, held
//   in between); mj is MAJ3 of x_t[0..2]. No step moves ki and a bit's
//   inputs in opposite directions at once (ki falling as DATA arrives, or
//   rising as NULL arrives): both pass the same clock edge of the input
//   flops, and the register's TH22 would race, so the rule gives no answer;
//   the rule stops the run ($fatal) on such a step. The run also stops at
//   its start when the block's q_t or q_f is not NB bits wide.
// Output lines (read by scripts/block/verdict.tcl, mode func, which also
// fails when a bit below NB, or a set of 2 .. NB-1 bits, lacks one of the
// eight steps for a word, and when NB is more than 8):
//   FUNC steps N
//   FUNC bits NB
//   FUNC step I ok LABEL  |  FUNC step I MISMATCH LABEL got ... want ...
//   FUNC done steps N mismatches M
//   (labels of a bit alone: bit<b>_w<w>_<kind>, w in binary with NB digits,
//   bit NB-1 first, e.g. bit2_w1011_null_missing; of a larger set:
//   set<m>_w<w>_<kind>, m the set as NB binary digits in the same order,
//   e.g. set0011_w1011_data_missing for bits 0 and 1)
//
// Bits: bit 0 = MAJ3(x0,x1,x2), bit 1 = MAJ3(x3,x4,x5), bit 2 = x6,
// bit 3 = x7; DATA v puts x_t = v, x_f = ~v; NULL puts both rails at 0.
// A bit is DATA v in the steps of the sets when every input of it (BIT_IN)
// is DATA v, and NULL when every one is NULL.
`timescale 1ns / 1ps
module ncl_reg4_tb;
  reg        clk = 1'b0;
  reg  [7:0] x_t = 8'h00;
  reg  [7:0] x_f = 8'h00;
  reg        ki  = 1'b0;
  // the register's bits, and the inputs of each bit (a mask of x, bit b in
  // BIT_IN[8*b +: 8])
  localparam NB = 4;
  localparam [8*NB-1:0] BIT_IN = {8'h80, 8'h40, 8'h38, 8'h07};
  wire [NB-1:0] q_t, q_f;
  wire          ko, mj;

  ncl_reg4 dut (.clk(clk), .x_t(x_t), .x_f(x_f), .ki(ki),
                .q_t(q_t), .q_f(q_f), .ko(ko), .mj(mj));

  always #5 clk = ~clk;

  localparam NT = 18;                // the fixed table's steps
  localparam NK = 8;                 // steps for each set of bits and word
  localparam NW = 1 << NB;           // data words
  integer N = NT;                    // every step (counted at the start)
  integer bad = 0;
  integer i = NT;                    // the next step
  integer im, iw, ik;

  // the number of bits in m
  function integer ones(input [NB-1:0] m);
    integer b;
    begin
      ones = 0;
      for (b = 0; b < NB; b = b + 1) ones = ones + m[b];
    end
  endfunction

  // the larger sets tried after the bits alone: every set of 2 .. NB-1 bits
  function larger(input [NB-1:0] m);
    larger = ones(m) >= 2 && ones(m) <= NB - 1;
  endfunction

  task step(input integer i, input [8*48-1:0] label,
            input k, input [7:0] xt, input [7:0] xf,
            input [NB-1:0] wqt, input [NB-1:0] wqf, input wko, input wmj);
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

  // ------------------------------------------------ the register's rule
  // State of the rule, by bit: r_has[b] the register holds DATA on bit b,
  // r_val[b] its value; r_ko the completion output the rule wants; r_k and
  // r_din the ki and the bits offered as DATA on the step before. It starts
  // from step 17's state: ki 0, every bit NULL, ko 1.
  reg [NB-1:0] r_has = {NB{1'b0}};
  reg [NB-1:0] r_val = {NB{1'b0}};
  reg          r_ko  = 1'b1;
  reg          r_k   = 1'b0;
  reg [NB-1:0] r_din = {NB{1'b0}};

  // one step of the rule: ki k, the bits din offered as DATA (values dval),
  // every other bit offered as NULL
  task rule(input k, input [NB-1:0] din, input [NB-1:0] dval);
    integer b;
    begin
      for (b = 0; b < NB; b = b + 1) begin
        if (r_k && !k && din[b] && !r_din[b])
          $fatal(1, "rule: ki falls as DATA arrives on bit %0d (a race, no answer)", b);
        if (!r_k && k && !din[b] && r_din[b])
          $fatal(1, "rule: ki rises as NULL arrives on bit %0d (a race, no answer)", b);
        if (k && din[b]) begin
          if (r_has[b] && r_val[b] !== dval[b])
            $fatal(1, "rule: DATA over other DATA on bit %0d: the sequence is wrong", b);
          r_has[b] = 1'b1; r_val[b] = dval[b];
        end else if (!k && !din[b]) begin
          r_has[b] = 1'b0; r_val[b] = 1'b0;
        end
      end
      if (&r_has)       r_ko = 1'b0;
      else if (~|r_has) r_ko = 1'b1;
      r_k = k; r_din = din;
    end
  endtask

  // the dual-rail inputs that offer bits din as DATA dval, the rest NULL
  task offer(input [NB-1:0] din, input [NB-1:0] dval, output [7:0] xt, output [7:0] xf);
    integer b;
    begin
      xt = 8'h00; xf = 8'h00;
      for (b = 0; b < NB; b = b + 1)
        if (din[b]) begin
          if (dval[b]) xt = xt | BIT_IN[8*b +: 8];
          else         xf = xf | BIT_IN[8*b +: 8];
        end
    end
  endtask

  // step i: kind kn (0..NK-1) of set m (a bit alone or a larger set) with
  // data word w
  task setstep(input integer i, input [NB-1:0] m, input [NB-1:0] w, input integer kn);
    reg [NB-1:0] all, din, dval, wqt, wqf;
    reg [7:0] xt, xf;
    reg k;
    reg [8*48-1:0] label;
    reg [8*16-1:0] kind;
    integer b;
    begin
      all  = {NB{1'b1}};
      dval = w;
      case (kn)
        0: begin k = 1'b1; din = all & ~m;   kind = "data_missing";     end
        1: begin k = 1'b0; din = all & ~m;   kind = "data_missing_rfn"; end
        2: begin k = 1'b0; din = all;        kind = "data_refused";     end
        3: begin k = 1'b1; din = all;        kind = "data_complete";    end
        4: begin k = 1'b0; din = m;          kind = "null_missing";     end
        5: begin k = 1'b1; din = m;          kind = "null_missing_rfd"; end
        6: begin k = 1'b1; din = {NB{1'b0}}; kind = "null_refused";     end
        default: begin k = 1'b0; din = {NB{1'b0}}; kind = "null_complete"; end
      endcase
      offer(din, dval, xt, xf);
      rule(k, din, dval);
      wqt = r_has & r_val;
      wqf = r_has & ~r_val;
      if (ones(m) == 1) begin
        for (b = 0; b < NB; b = b + 1) if (m[b]) $sformat(label, "bit%0d_w%b_%0s", b, w, kind);
      end else
        $sformat(label, "set%b_w%b_%0s", m, w, kind);
      step(i, label, k, xt, xf, wqt, wqf, r_ko,
           (xt[0] & xt[1]) | (xt[0] & xt[2]) | (xt[1] & xt[2]));
    end
  endtask

  initial begin
    if ($bits(dut.q_t) != NB || $bits(dut.q_f) != NB)
      $fatal(1, "the register has %0d bits, the sequence is made for NB = %0d", $bits(dut.q_t), NB);
    for (im = 1; im < NW; im = im + 1)
      if (ones(im) == 1 || larger(im)) N = N + NW * NK;
    $display("FUNC steps %0d", N);
    $display("FUNC bits %0d", NB);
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
    // the completion of each bit alone, from step 17's state (every bit
    // NULL, ko 1, the state the rule starts from; each set's eight steps
    // end in it)
    for (im = 0; im < NB; im = im + 1)
      for (iw = 0; iw < NW; iw = iw + 1)
        for (ik = 0; ik < NK; ik = ik + 1) begin
          setstep(i, 1 << im, iw[NB-1:0], ik);
          i = i + 1;
        end
    // then every set of 2 .. NB-1 bits, from the same state
    for (im = 1; im < NW; im = im + 1)
      if (larger(im))
        for (iw = 0; iw < NW; iw = iw + 1)
          for (ik = 0; ik < NK; ik = ik + 1) begin
            setstep(i, im[NB-1:0], iw[NB-1:0], ik);
            i = i + 1;
          end
    if (i != N) $fatal(1, "%0d steps run, %0d counted", i, N);
    $display("FUNC done steps %0d mismatches %0d", N, bad);
    $finish;
  end
endmodule
