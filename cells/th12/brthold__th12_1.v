// brthold__th12_1 -- TH12 threshold gate (OR2 of NCL), drive 1. A TH1n gate
// needs no hysteresis. Behavioural model for simulation (Icarus Verilog,
// -g2012).
//
// Function: Z = A + B
//
// Ports follow the cell's definition (cells/th12/cell.tcl):
//   A B VGND VNB VPB VPWR Z
// As in the kit's models, the supplies are ports only when USE_POWER_PINS is
// defined; otherwise they are supply0/supply1 nets inside the module. With
// power pins, Z is x unless VPWR is 1 and VGND is 0.
//
// The specify block (its delays and the comment above them) is written from
// the Liberty file by scripts/liberty/specify.tcl (make liberty-commit); the
// rest of this file is not generated.

`ifndef BRTHOLD__TH12_1_V
`define BRTHOLD__TH12_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module brthold__th12_1 (
    A   ,
    B   ,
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

    or                     or0  (th_out, A, B);
    assign pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
    buf                    buf0 (Z, pwrgood ? th_out : 1'bx);

// BEGIN specify -- written by scripts/liberty/specify.tcl (make liberty-commit)
// from lib/brthold__tt_025C_1v80.lib: for each input, the cell_rise and
// cell_fall (ns) of its arc to the output at the table point of the middle
// input transition (0.15 ns) and the middle load (0.006 pF), as
// ( min:typ:max rise , min:typ:max fall ), the same value three times
// (the file is one corner).
specify
    ( A +=> Z ) = ( 0.1506903000:0.1506903000:0.1506903000 , 0.1856614000:0.1856614000:0.1856614000 ) ;
    ( B +=> Z ) = ( 0.1414925000:0.1414925000:0.1414925000 , 0.1785759000:0.1785759000:0.1785759000 ) ;
endspecify
// END specify

endmodule
`endcelldefine

`default_nettype wire
`endif // BRTHOLD__TH12_1_V
