// ------------------------------------------------------------------------
// elvs_mux.sv   window taps onto vrl and vrh
// ------------------------------------------------------------------------
`include "model/elvs_model_params.sv"
`timescale 1ns / 1ps

module elvs_mux
    import elvs_model_params::*;
(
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
    input  logic [15:0] sel,
    output real         vrl,
    output real         vrh,
    input  real         vdda,
    input  real         vss
);

    // settling error at the SAR's evaluation, per window
    real vrl_error [0:15];
    real vrh_error [0:15];

    function automatic real tap(input int index);
        case (index)
             0:      return tap0;
             1:      return tap1;
             2:      return tap2;
             3:      return tap3;
             4:      return tap4;
             5:      return tap5;
             6:      return tap6;
             7:      return tap7;
             8:      return tap8;
             9:      return tap9;
            10:      return tap10;
            11:      return tap11;
            12:      return tap12;
            13:      return tap13;
            14:      return tap14;
            15:      return tap15;
            16:      return tap16;
            17:      return tap17;
            18:      return tap18;
            19:      return tap19;
            default: return 0.0;
        endcase
    endfunction

    // A select that is not one-hot leaves both outputs where they were.
    task automatic connect;
        int window;
        if ($countones(sel) != 1 || $isunknown(sel)) return;
        window = 0;
        while (!sel[window]) window++;
        vrl = tap(window)     + vrl_error[window];
        vrh = tap(window + 4) + vrh_error[window];
    endtask

    initial begin
        for (int k = 0; k < 16; k++) begin
            vrl_error[k] = param($sformatf("mux_vrl_err_w%0d", k));
            vrh_error[k] = param($sformatf("mux_vrh_err_w%0d", k));
        end
        connect();
    end

    always @(sel or tap0  or tap1  or tap2  or tap3  or tap4  or tap5  or tap6
                 or tap7  or tap8  or tap9  or tap10 or tap11 or tap12 or tap13
                 or tap14 or tap15 or tap16 or tap17 or tap18 or tap19)
        connect();

endmodule
