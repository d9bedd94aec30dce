// ------------------------------------------------------------------------
// elvs_dac_switch.sv   DAC plate and trim switches
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

// The x and l resets of this cell are left out, and with them port l:
// elvs_sample holds x at vcm and the bridge node l is inside the array's
// weights, so x, s_xrst and vcm go unused here.
module elvs_dac_switch (
    input  real        x,
    input  real        vrl,
    input  real        vrh,
    input  logic [8:0] b,
    input  logic       trim0,
    input  logic       trim1,
    input  logic       trim2,
    input  logic       s_xrst,
    input  real        vcm,
    output real        p0,
    output real        p1,
    output real        p2,
    output real        p3,
    output real        p4,
    output real        p5,
    output real        p6,
    output real        p7,
    output real        p8,
    output logic       t0,
    output logic       t1,
    output logic       t2,
    input  real        vdda,
    input  real        vss
);

    // bottom plates
    assign p0 = b[0] ? vrh : vrl;
    assign p1 = b[1] ? vrh : vrl;
    assign p2 = b[2] ? vrh : vrl;
    assign p3 = b[3] ? vrh : vrl;
    assign p4 = b[4] ? vrh : vrl;
    assign p5 = b[5] ? vrh : vrl;
    assign p6 = b[6] ? vrh : vrl;
    assign p7 = b[7] ? vrh : vrl;
    assign p8 = b[8] ? vrh : vrl;

    // trim units
    assign t0 = trim0;
    assign t1 = trim1;
    assign t2 = trim2;

endmodule
