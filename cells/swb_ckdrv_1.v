// swb_ckdrv_1: shared clock driver, behavioural model without delays

`timescale 1ns / 1ps
`default_nettype none

module swb_ckdrv_1 (
    input  wire CLK,
    output wire CKN,
    output wire CKP
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND
`endif
);

    assign CKN = ~CLK;
    assign CKP = CLK;

endmodule

`default_nettype wire
