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

    // offset and delay of the inverter comparator at three inputs
    real levels  [0:2];
    real offsets [0:2];
    real delays  [0:2];

    real vin_az;
    real offset_az;
    real delay_az;
    real slope;
    real ramp_last;
    real time_last;
    bit  rose_last;
    real trip_level;

    initial begin
        for (int i = 0; i < 3; i++) begin
            levels[i]  = param($sformatf("ss_trip_vin%0d", i));
            offsets[i] = param($sformatf("ss_offset_v%0d", i));
            delays[i]  = param($sformatf("ss_delay_s%0d", i));
        end
        if (!(levels[0] < levels[1] && levels[1] < levels[2]))
            $fatal(1, "elvs_sscmp: ss_trip_vin0 .. ss_trip_vin2 must ascend");
        slope      = 0.0;
        ramp_last  = ramp;
        time_last  = $realtime;
        rose_last  = 1'b0;
        trip_level = 1.0e9;
    end

    // piecewise linear in the held input, flat outside the three inputs
    function automatic real between(input real level, input real low, input real middle, input real high);
        if (level <= levels[0]) return low;
        if (level >= levels[2]) return high;
        if (level <  levels[1])
            return low + (middle - low) * (level - levels[0]) / (levels[1] - levels[0]);
        return middle + (high - middle) * (level - levels[1]) / (levels[2] - levels[1]);
    endfunction

    // auto-zero hold
    always @(negedge az) begin
        vin_az     = vin;
        offset_az  = between(vin_az, offsets[0], offsets[1], offsets[2]);
        delay_az   = between(vin_az, delays[0], delays[1], delays[2]);
        trip_level = vin_az + offset_az + delay_az * slope;
    end

    // The ramp's slope is read from two rising steps in a row, in V/s. The
    // first rise of a frame follows the ramp's return, whose interval is no
    // slope, so that rise keeps the slope of the frame before. The output
    // then rises where the ramp has passed the held input plus the offset
    // by delay times slope.
    always @(ramp) begin
        if (ramp > ramp_last && rose_last && $realtime > time_last)
            slope = (ramp - ramp_last) / (($realtime - time_last) * 1.0e-9);
        rose_last  = ramp > ramp_last;
        ramp_last  = ramp;
        time_last  = $realtime;
        trip_level = vin_az + offset_az + delay_az * slope;
    end

    // high once the ramp has passed the trip level
    assign ss_out = en & sel_ramp & ~az & (ramp >= trip_level);

endmodule
