// Model of the synthetic cell drawn by tests/test_lef.py, non-ANSI ports.
module lef_case (Y, A);
    output Y;
    input A;

    supply1 VPWR;
    supply0 VGND;

    /* the inverter itself */
    not (Y, A);
endmodule
