// swb_dice_1: DICE flip-flop core, behavioural model without delays

`timescale 1ns / 1ps
`default_nettype none

module swb_dice_1 (
    input  wire D,
    input  wire CKN,
    input  wire CKP,
    output reg  Q
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    // CKN is the complement of CKP; the core captures D as CKP rises
    always @(posedge CKP)
        Q <= D;

endmodule

`default_nettype wire
