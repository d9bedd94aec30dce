// ------------------------------------------------------------------------
// elvs_column.sv   one column: analog models around elvs_ctrl
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module elvs_column (
    input  real         vin,
    input  real         ramp,
    input  real         tap0,
    input  real         tap1,
    input  real         tap2,
    input  real         tap3,
    input  real         tap4,
    input  real         tap5,
    input  real         tap6,
    input  real         tap7,
    input  real         tap8,
    input  real         tap9,
    input  real         tap10,
    input  real         tap11,
    input  real         tap12,
    input  real         tap13,
    input  real         tap14,
    input  real         tap15,
    input  real         tap16,
    input  real         tap17,
    input  real         tap18,
    input  real         tap19,
    input  logic        clk,
    input  logic        rst_n,
    input  logic        trim0,
    input  logic        trim1,
    input  logic        trim2,
    output logic [10:0] code,
    output logic        valid,
    input  real         vdda,
    input  real         vddd,
    input  real         vss
);

    logic        ss_trip, sa_high, sa_low;
    logic        s_trk, s_xrst, s_hold, az, sel_ramp, ss_en, sa_clk;
    logic [8:0]  dac;
    logic [15:0] sel;
    logic        t0, t1, t2;

    real         x, x_sample, x_dac, xr, l;
    real         vrl, vrh;
    real         p0, p1, p2, p3, p4, p5, p6, p7, p8;

    // ------------------------------------------------------------------------
    // conversion control
    // ------------------------------------------------------------------------
    elvs_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .ss_trip  (ss_trip),
        .sa_high  (sa_high),
        .s_trk    (s_trk),
        .s_xrst   (s_xrst),
        .s_hold   (s_hold),
        .az       (az),
        .sel_ramp (sel_ramp),
        .ss_en    (ss_en),
        .sa_clk   (sa_clk),
        .dac      (dac),
        .sel      (sel),
        .code     (code),
        .valid    (valid)
    );

    // ------------------------------------------------------------------------
    // sampling and coarse stage
    // ------------------------------------------------------------------------
    // tap5 is vcm, the reset level of x and xr, and vref0
    elvs_sample sample (
        .vin    (vin),
        .x      (x_sample),
        .xr     (xr),
        .vcm    (tap5),
        .s_trk  (s_trk),
        .s_xrst (s_xrst),
        .s_hold (s_hold),
        .vref0  (tap5),
        .vdda   (vdda),
        .vss    (vss),
        .t0     (t0),
        .t1     (t1),
        .t2     (t2)
    );

    elvs_sscmp sscmp (
        .ramp     (ramp),
        .vin      (vin),
        .az       (az),
        .sel_ramp (sel_ramp),
        .en       (ss_en),
        .ss_out   (ss_trip),
        .vdda     (vdda),
        .vss      (vss)
    );

    // ------------------------------------------------------------------------
    // window and DAC
    // ------------------------------------------------------------------------
    elvs_mux mux (
        .tap0    (tap0),
        .tap1    (tap1),
        .tap2    (tap2),
        .tap3    (tap3),
        .tap4    (tap4),
        .tap5    (tap5),
        .tap6    (tap6),
        .tap7    (tap7),
        .tap8    (tap8),
        .tap9    (tap9),
        .tap10   (tap10),
        .tap11   (tap11),
        .tap12   (tap12),
        .tap13   (tap13),
        .tap14   (tap14),
        .tap15   (tap15),
        .tap16   (tap16),
        .tap17   (tap17),
        .tap18   (tap18),
        .tap19   (tap19),
        .sel     (sel),
        .vrl     (vrl),
        .vrh     (vrh),
        .vdda    (vdda),
        .vss     (vss)
    );

    elvs_dac_switch dac_switch (
        .x      (x),
        .vrl    (vrl),
        .vrh    (vrh),
        .b      (dac),
        .trim0  (trim0),
        .trim1  (trim1),
        .trim2  (trim2),
        .s_xrst (s_xrst),
        .vcm    (tap5),
        .p0     (p0),
        .p1     (p1),
        .p2     (p2),
        .p3     (p3),
        .p4     (p4),
        .p5     (p5),
        .p6     (p6),
        .p7     (p7),
        .p8     (p8),
        .t0     (t0),
        .t1     (t1),
        .t2     (t2),
        .vdda   (vdda),
        .vss    (vss)
    );

    elvs_dac_array dac_array (
        .x      (x_dac),
        .l      (l),
        .p0     (p0),
        .p1     (p1),
        .p2     (p2),
        .p3     (p3),
        .p4     (p4),
        .p5     (p5),
        .p6     (p6),
        .p7     (p7),
        .p8     (p8),
        .vrl    (vrl),
        .t0     (t0),
        .t1     (t1),
        .t2     (t2),
        .vss    (vss),
        .s_xrst (s_xrst)
    );

    // x is linear in every plate, so each block's share simply adds
    assign x = x_sample + x_dac;

    // ------------------------------------------------------------------------
    // SAR comparator
    // ------------------------------------------------------------------------
    elvs_sacmp sacmp (
        .inp  (x),
        .inn  (xr),
        .clk  (sa_clk),
        .outp (sa_high),
        .outn (sa_low),
        .vdda (vdda),
        .vss  (vss)
    );

endmodule
