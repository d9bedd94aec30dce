// ------------------------------------------------------------------------
// elvs_sample.sv   bottom-plate sampling onto x with reset noise
// ------------------------------------------------------------------------
`include "model/elvs_model_params.sv"
`timescale 1ns / 1ps

module elvs_sample
    import elvs_model_params::*;
(
    input  real  vin,
    output real  x,
    output real  xr,
    input  real  vcm,
    input  logic s_trk,
    input  logic s_xrst,
    input  logic s_hold,
    input  real  vref0,
    input  real  vdda,
    input  real  vss,
    input  logic t0,
    input  logic t1,
    input  logic t2
);

    // The trim code sets the capacitance on x, so x's weight on the sample
    // and its reset noise are taken per code; t0 .. t2 are model ports.
    real weight [0:7];
    real ktc    [0:7];
    real injection = param("sample_inj_v");
    int  stream    = new_stream($sformatf("%m"));

    initial
        for (int code = 0; code < 8; code++) begin
            weight[code] = param($sformatf("sample_ws_t%0d", code));
            ktc[code]    = param($sformatf("sample_ktc_t%0d", code));
        end

    logic [2:0] trim;
    assign trim = {t2, t1, t0};

    real s;
    real s_release;
    real reset_noise;

    // bottom plate: tracks vin, freezes, then vref0
    always @(vin or vref0 or s_trk or s_hold)
        if (s_trk)       s = vin;
        else if (s_hold) s = vref0;

    // top-plate release
    always @(negedge s_xrst) begin
        s_release   = s;
        reset_noise = noise_on() ? ktc[trim] * gauss(stream) : 0.0;
    end

    // charge on x
    always @(s or vcm or s_xrst or s_release or reset_noise or trim)
        if (s_xrst) x = vcm;
        else        x = vcm + weight[trim] * (s - s_release) + injection + reset_noise;

    // the replica's offset is inside sample_inj_v
    assign xr = vcm;

endmodule
