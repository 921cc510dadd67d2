// Six DICE cores on one shared clock driver, for placement and routing by ORFS

`timescale 1ns / 1ps
`default_nettype none

module swb_routed (
    input  wire       CLK,
    input  wire [5:0] D,
    output wire [5:0] Q
);

    wire CKN;
    wire CKP;

    swb_ckdrv_1 ckdrv (
        .CLK(CLK),
        .CKN(CKN),
        .CKP(CKP)
    );

    swb_dice_1 bit0 (.D(D[0]), .CKN(CKN), .CKP(CKP), .Q(Q[0]));
    swb_dice_1 bit1 (.D(D[1]), .CKN(CKN), .CKP(CKP), .Q(Q[1]));
    swb_dice_1 bit2 (.D(D[2]), .CKN(CKN), .CKP(CKP), .Q(Q[2]));
    swb_dice_1 bit3 (.D(D[3]), .CKN(CKN), .CKP(CKP), .Q(Q[3]));
    swb_dice_1 bit4 (.D(D[4]), .CKN(CKN), .CKP(CKP), .Q(Q[4]));
    swb_dice_1 bit5 (.D(D[5]), .CKN(CKN), .CKP(CKP), .Q(Q[5]));

endmodule

`default_nettype wire
