// ixsafe__clkmux2gf_1: glitch-free two-clock mux with an asynchronous active-low reset.
// Verilog model, written by hand from the stored nodes and state table of ixsafe__clkmux2gf_1.cdl;
// it keeps the same five stored values and changes them on the same edges as the transistors:
//   s0  flip-flop on A0's rising edge, next state !sl & !e1 & !s1
//   s1  flip-flop on A1's rising edge, next state sl & !e0 & !s0
//   e0  latch open while A0 is low, taking s0;  e1 likewise with A1 and s1
//   sl  latch open while s0 & e0 | s1 & e1 | !RESET_B (settled, or in reset), taking S
// RESET_B low clears s0 e0 s1 e1 at once (asynchronously) and opens sl. X = A0 & e0 | A1 & e1.
// S = 0 selects A0, S = 1 selects A1.
//
// Ports as the kit's models (sky130_fd_sc_hd__dfrtp_1): X, the inputs A0 A1 S RESET_B, then
// VPWR, VGND, VPB, VNB only when USE_POWER_PINS is defined; without it the four are supplies
// inside the module. With power pins, X is x while VPWR is not 1 or VGND is not 0, and the
// stored values are lost (x) until a reset; a flip-flop held at 0 by RESET_B = 0 as the supply
// goes stays 0.
//
// x on an input, as the kit's primitives do, where it matters:
//   - a latch whose enable is x keeps its value where its data equals it and becomes x where not;
//   - an A0 (A1) edge from 0 to x makes s0 (s1) x unless its next state equals it;
//   - RESET_B x leaves a value at 0 only where a reset and no reset would both give 0; for the
//     flip-flops, where RESET_B is x at a rising clock edge or turns x while the clock is high,
//     0 stays only where both the flip-flop and its next state are 0 (pessimistic there);
//   - S x reaches sl, then the next states; the gates (!, &, |) pass x as the kit's gates do.
// Left out: a change of a flip-flop's next state while its clock stays x (the kit's primitive
// makes the flip-flop x then; here it keeps its value until the next clock edge).
//
// Start state: an initial block sets all five stored values to 0. That is the state Liberty
// takes at power-up (signoff's logic check starts from it and from Verilog's initial values),
// the power-up state the CDL's header gives the transistors, and the state a reset gives with
// all inputs low, where that check starts (RESET_B = 0). It also keeps the model defined where
// a bench's first input values come at time 0, before the model's processes wait for them.
//
// Behavioural: plain Verilog-2005, no user-defined primitives (UDPs), no tool pragmas. Read with
// iverilog -g2012 and Yosys; Yosys makes two flip-flops with an asynchronous reset and three
// latches of it (tests/test_clkmux_model.py). With FUNCTIONAL defined, the specify region is
// left out, as in the kit's functional models.

`ifndef IXSAFE__CLKMUX2GF_1_V
`define IXSAFE__CLKMUX2GF_1_V

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module ixsafe__clkmux2gf_1 (
    X      ,
    A0     ,
    A1     ,
    S      ,
    RESET_B
`ifdef USE_POWER_PINS
    ,
    VPWR   ,
    VGND   ,
    VPB    ,
    VNB
`endif
);

    // Module ports
    output X      ;
    input  A0     ;
    input  A1     ;
    input  S      ;
    input  RESET_B;
`ifdef USE_POWER_PINS
    input  VPWR   ;
    input  VGND   ;
    input  VPB    ;
    input  VNB    ;
`else
    // Module supplies
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;
`endif

    // Local signals: the stored values (names as the CDL's nets) and what they are made from
    reg  s0, s1, e0, e1, sl;
    wire pwrgood ;
    wire rb      ;  // RESET_B as the stored values see it: x while the supply is bad
    wire d0, d1  ;  // next states of s0 and s1
    wire open_sl ;  // sl's latch is open: settled, or in reset
    wire buf_X   ;

`ifdef USE_POWER_PINS
    assign pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);
`else
    assign pwrgood = 1'b1;
`endif
    assign rb      = pwrgood ? RESET_B : 1'bx;
    assign d0      = !sl & !e1 & !s1;
    assign d1      = sl & !e0 & !s0;
    assign open_sl = (s0 & e0) | (s1 & e1) | !rb;

    // Power-up and reset state, see the header.
    initial begin
        s0 = 1'b0;
        s1 = 1'b0;
        e0 = 1'b0;
        e1 = 1'b0;
        sl = 1'b0;
    end

    // s0: flip-flop on A0 rising with asynchronous clear. rb is 1 only at a rising edge of A0
    // (a falling rb is 0 or x), so under 1'b1 A0 is 1 after a rise to 1, or x after 0 to x.
    always @(posedge A0 or negedge rb)
        case (rb)
            1'b0:    s0 <= 1'b0;
            1'b1:    case (A0)
                         1'b1:    s0 <= d0;
                         default: if (s0 !== d0) s0 <= 1'bx;
                     endcase
            default: if (!pwrgood || s0 !== 1'b0 || (A0 !== 1'b0 && d0 !== 1'b0)) s0 <= 1'bx;
        endcase

    // s1: the same on A1.
    always @(posedge A1 or negedge rb)
        case (rb)
            1'b0:    s1 <= 1'b0;
            1'b1:    case (A1)
                         1'b1:    s1 <= d1;
                         default: if (s1 !== d1) s1 <= 1'bx;
                     endcase
            default: if (!pwrgood || s1 !== 1'b0 || (A1 !== 1'b0 && d1 !== 1'b0)) s1 <= 1'bx;
        endcase

    // e0: latch open while A0 is low, taking s0, with asynchronous clear. Under rb x it is 0
    // only where the latch would hold or take 0 anyway.
    always @(A0 or s0 or rb or pwrgood)
        if (!pwrgood)
            e0 <= 1'bx;
        else
            case (rb)
                1'b0:    e0 <= 1'b0;
                1'b1:    case (A0)
                             1'b0:    e0 <= s0;
                             1'b1:    ;
                             default: if (e0 !== s0) e0 <= 1'bx;
                         endcase
                default: e0 <= ((A0 !== 1'b1 && s0 !== 1'b0) || (A0 !== 1'b0 && e0 !== 1'b0)) ? 1'bx : 1'b0;
            endcase

    // e1: the same with A1 and s1.
    always @(A1 or s1 or rb or pwrgood)
        if (!pwrgood)
            e1 <= 1'bx;
        else
            case (rb)
                1'b0:    e1 <= 1'b0;
                1'b1:    case (A1)
                             1'b0:    e1 <= s1;
                             1'b1:    ;
                             default: if (e1 !== s1) e1 <= 1'bx;
                         endcase
                default: e1 <= ((A1 !== 1'b1 && s1 !== 1'b0) || (A1 !== 1'b0 && e1 !== 1'b0)) ? 1'bx : 1'b0;
            endcase

    // sl: latch open while open_sl is 1, taking S; no clear (reset opens it).
    always @(S or open_sl or pwrgood)
        if (!pwrgood)
            sl <= 1'bx;
        else
            case (open_sl)
                1'b1:    sl <= S;
                1'b0:    ;
                default: if (sl !== S) sl <= 1'bx;
            endcase

    assign buf_X = pwrgood ? ((A0 & e0) | (A1 & e1)) : 1'bx;
    buf buf0 (X, buf_X);

`ifndef FUNCTIONAL
    // ---- BEGIN specify (generated) ----
    // Generated by char/specify.tcl (make verilog) from cell ixsafe__clkmux2gf_1 of the Liberty file
    //   lib/schematic/ixsafe__tt_025C_1v80.lib. Do not edit between the markers.
    // Times in units of 1ns (`timescale), one value each. A path delay is its cell_rise (tris)
    // or cell_fall (tfall) entry at the smallest input slew and the second-smallest load; a
    // setup, hold or $width its rise_constraint (posedge) or fall_constraint (negedge) entry at
    // the smallest slew of each pin; of several timing groups of one path or check, the largest.
    // A recovery or removal limit likewise: its posedge or negedge is the asynchronous pin's.
    // A violated check toggles notifier, which nothing outside this block reads.
    wire awake    ;
    reg  notifier ;
    assign awake = ( VPWR === 1'b1 ) ;
    specify
        ( A0 => X ) = ( 0.0561426667 , 0.0727808 ) ;  // delays are tris , tfall
        ( A1 => X ) = ( 0.0656846667 , 0.0766888 ) ;  // delays are tris , tfall
        ( negedge RESET_B => ( X +: RESET_B ) ) = ( 0.3597151333 ) ;  // delay is tfall
        $setuphold ( posedge A0 , posedge S , 0.2166250938 , -0.1749664219 , notifier , awake , awake ) ;
        $setuphold ( posedge A1 , negedge S , 0.2359515885 , -0.1915371719 , notifier , awake , awake ) ;
        $recrem ( posedge RESET_B , posedge A0 , 0.0994499687 , -0.07232725 , notifier , awake , awake ) ;
        $recrem ( posedge RESET_B , posedge A1 , 0.0992591875 , -0.0721885 , notifier , awake , awake ) ;
    endspecify
    // ---- END specify (generated) ----
`endif

endmodule
`endcelldefine

`default_nettype wire
`endif  // IXSAFE__CLKMUX2GF_1_V
