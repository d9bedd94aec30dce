// ------------------------------------------------------------------------
// elvs_sscmp.sv   auto-zeroed coarse comparator against the ramp
// ------------------------------------------------------------------------
`include "model/elvs_model_params.sv"
`timescale 1ns / 1ps

module elvs_sscmp
    import elvs_model_params::*;
(
    input  real  ramp,
    input  real  vin,
    input  logic az,
    input  logic sel_ramp,
    input  logic en,
    output logic ss_out,
    input  real  vdda,
    input  real  vss
);

    // trip error against the auto-zero level
    real vin0 = param("ss_trip_vin0");
    real vin1 = param("ss_trip_vin1");
    real vin2 = param("ss_trip_vin2");
    real err0 = param("ss_trip_err0");
    real err1 = param("ss_trip_err1");
    real err2 = param("ss_trip_err2");

    real vin_az;
    real trip_level;

    initial
        if (!(vin0 < vin1 && vin1 < vin2))
            $fatal(1, "elvs_sscmp: ss_trip_vin0 .. ss_trip_vin2 must ascend");

    function automatic real trip_error(input real level);
        if (level <= vin0) return err0;
        if (level >= vin2) return err2;
        if (level <  vin1) return err0 + (err1 - err0) * (level - vin0) / (vin1 - vin0);
        return err1 + (err2 - err1) * (level - vin1) / (vin2 - vin1);
    endfunction

    // auto-zero hold
    always @(negedge az) begin
        vin_az     = vin;
        trip_level = vin_az + trip_error(vin_az);
    end

    // high once the ramp has passed the input
    assign ss_out = en & sel_ramp & ~az & (ramp >= trip_level);

endmodule
