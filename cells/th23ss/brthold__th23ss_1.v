// brthold__th23ss_1 -- TH23 threshold gate with hysteresis, semi-static topology (weak feedback keeper),
// drive 1. Behavioural model for simulation (Icarus Verilog, -g2012).
//
// Function: Z rises when at least two of A, B, C are 1 and falls only when
// all three are 0; otherwise Z holds its value.
//   Z+ = AB + AC + BC + Z(A + B + C)
//
// Ports follow the cell's definition (cells/th23ss/cell.tcl):
//   A B C VGND VNB VPB VPWR Z
// As in the kit's models, the supplies are ports only when USE_POWER_PINS is
// defined; otherwise they are supply0/supply1 nets inside the module. With
// power pins, Z is x unless VPWR is 1 and VGND is 0.
//
// The specify block (its delays and the comment above them) is written from
// the Liberty file by scripts/liberty/specify.tcl (make liberty-commit); the
// rest of this file is not generated.

`ifndef BRTHOLD__TH23SS_1_V
`define BRTHOLD__TH23SS_1_V

`timescale 1ns / 1ps
`default_nettype none

`ifndef BRTHOLD__UDP_TH23_HYST_V
`define BRTHOLD__UDP_TH23_HYST_V
// Level-sensitive state table of TH23 with hysteresis. An x input gives a
// defined output only where both of its values give the same one.
primitive brthold__udp_th23_hyst (Q, A, B, C);
    output Q;
    input  A, B, C;
    reg    Q;
    table
    //  A B C : Q : Q+
        // set: at least two inputs are 1
        1 1 ? : ? : 1 ;
        1 ? 1 : ? : 1 ;
        ? 1 1 : ? : 1 ;
        // reset: all inputs are 0
        0 0 0 : ? : 0 ;
        // hold 1: Z is 1 and an input is still 1
        1 ? ? : 1 : 1 ;
        ? 1 ? : 1 : 1 ;
        ? ? 1 : 1 : 1 ;
        // hold 0: Z is 0 and at least two inputs are 0
        0 0 ? : 0 : 0 ;
        0 ? 0 : 0 : 0 ;
        ? 0 0 : 0 : 0 ;
    endtable
endprimitive
`endif

`celldefine
module brthold__th23ss_1 (
    A   ,
    B   ,
    C   ,
`ifdef USE_POWER_PINS
    VGND,
    VNB ,
    VPB ,
    VPWR,
`endif
    Z
);

    // Module ports
    input  A   ;
    input  B   ;
    input  C   ;
    output Z   ;
`ifdef USE_POWER_PINS
    input  VGND;
    input  VNB ;
    input  VPB ;
    input  VPWR;
`else
    // Module supplies
    supply0 VGND;
    supply0 VNB ;
    supply1 VPB ;
    supply1 VPWR;
`endif

    // Local signals
    wire th_out;
    wire pwrgood;

    brthold__udp_th23_hyst th0  (th_out, A, B, C);
    assign pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    buf                    buf0 (Z, pwrgood ? th_out : 1'bx);

// BEGIN specify -- written by scripts/liberty/specify.tcl (make liberty-commit)
// from lib/brthold__tt_025C_1v80.lib: for each input, the cell_rise and
// cell_fall (ns) of its arc to the output at the table point of the middle
// input transition (0.15 ns) and the middle load (0.006 pF), as
// ( min:typ:max rise , min:typ:max fall ), the same value three times
// (the file is one corner).
specify
    ( A +=> Z ) = ( 0.2695425000:0.2695425000:0.2695425000 , 0.3207589000:0.3207589000:0.3207589000 ) ;
    ( B +=> Z ) = ( 0.2840888000:0.2840888000:0.2840888000 , 0.3170685000:0.3170685000:0.3170685000 ) ;
    ( C +=> Z ) = ( 0.2314061000:0.2314061000:0.2314061000 , 0.2891190000:0.2891190000:0.2891190000 ) ;
endspecify
// END specify

endmodule
`endcelldefine

`default_nettype wire
`endif // BRTHOLD__TH23SS_1_V
