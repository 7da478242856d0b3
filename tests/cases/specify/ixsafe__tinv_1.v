// ixsafe__tinv_1: a made-up inverter, written as a test input of char/specify.tcl
// (tests/test_specify.py), with the specify markers of the project's models. Not a cell.

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ixsafe__tinv_1 (
    Y,
    A
);

    output Y;
    input  A;
    supply1 VPWR;
    supply0 VGND;

    not not0 (Y, A);

`ifndef FUNCTIONAL
    // ---- BEGIN specify (generated) ----
    // ---- END specify (generated) ----
`endif

endmodule
`endcelldefine

`default_nettype wire
