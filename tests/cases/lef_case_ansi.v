// Model of the synthetic cell drawn by tests/test_lef.py, ANSI ports.
module lef_case (
`ifdef USE_POWER_PINS
    inout  VPWR,
    inout  VGND,
`endif
    input  wire A,
    output wire Y
);
    assign Y = !A;
endmodule
