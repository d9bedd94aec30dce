// ------------------------------------------------------------------------
// elvs_dac_array.sv   split capacitor array, its share of x
// ------------------------------------------------------------------------
`include "model/elvs_model_params.sv"
`timescale 1ns / 1ps

// s_xrst is a port of the model only: the plates sit at tap5 both during
// and after x's reset, so its release cannot be read from them.
module elvs_dac_array
    import elvs_model_params::*;
(
    output real  x,
    output real  l,
    input  real  p0,
    input  real  p1,
    input  real  p2,
    input  real  p3,
    input  real  p4,
    input  real  p5,
    input  real  p6,
    input  real  p7,
    input  real  p8,
    input  real  vrl,
    input  logic t0,
    input  logic t1,
    input  logic t2,
    input  real  vss,
    input  logic s_xrst
);

    // weights on x per trim code, bridge and attenuation included
    real weight      [0:7][0:8];
    real termination [0:7];

    real plate_release [0:8];
    real vrl_release;

    initial begin
        for (int code = 0; code < 8; code++) begin
            termination[code] = param($sformatf("dac_wtot_t%0d", code));
            for (int i = 0; i < 9; i++) begin
                weight[code][i]    = param($sformatf("dac_w%0d_t%0d", i, code));
                termination[code] -= weight[code][i];
            end
        end
        share();
    end

    // top-plate release
    always @(negedge s_xrst) begin
        plate_release = '{p0, p1, p2, p3, p4, p5, p6, p7, p8};
        vrl_release   = vrl;
        share();
    end

    // x's share from the plate moves since the release; nothing while x is reset
    task automatic share;
        real plate [0:8];
        real sum;
        int  code;
        if (s_xrst !== 1'b0) begin
            x = 0.0;
            return;
        end
        plate = '{p0, p1, p2, p3, p4, p5, p6, p7, p8};
        code  = {t2, t1, t0};
        sum   = termination[code] * (vrl - vrl_release);
        for (int i = 0; i < 9; i++)
            sum += weight[code][i] * (plate[i] - plate_release[i]);
        x = sum;
    endtask

    always @(p0 or p1 or p2 or p3 or p4 or p5 or p6 or p7 or p8
             or vrl or t0 or t1 or t2 or s_xrst)
        share();

    // the bridge is inside the weights, so l carries nothing
    assign l = vss;

endmodule
