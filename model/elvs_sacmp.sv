// ------------------------------------------------------------------------
// elvs_sacmp.sv   StrongARM decision with offset and noise
// ------------------------------------------------------------------------
`include "model/elvs_model_params.sv"
`timescale 1ns / 1ps

module elvs_sacmp
    import elvs_model_params::*;
(
    input  real  inp,
    input  real  inn,
    input  logic clk,
    output logic outp,
    output logic outn,
    input  real  vdda,
    input  real  vss
);

    real offset = param("sa_offset_v");
    real sigma  = param("sa_noise_v");
    int  stream = new_stream($sformatf("%m"));

    real  noise;
    logic decision;

    // decide, then the SR latch holds until the next rising edge
    always @(posedge clk) begin
        noise    = noise_on() ? sigma * gauss(stream) : 0.0;
        decision = inp - inn - offset + noise > 0.0;
        outp    <= decision;
        outn    <= !decision;
    end

endmodule
