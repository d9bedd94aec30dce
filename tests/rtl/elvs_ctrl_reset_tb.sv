// ------------------------------------------------------------------------
// elvs_ctrl_reset_tb.sv   unknown outputs around reset
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module elvs_ctrl_reset_tb;

    localparam real PERIOD = 312.5;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        ss_trip = 1'bx;
    logic        sa_high = 1'bx;
    logic        s_trk, s_xrst, s_hold, az, sel_ramp, ss_en, sa_clk, valid;
    logic [8:0]  dac;
    logic [15:0] sel;
    logic [10:0] code;

    elvs_ctrl dut (.*);

    int unknown = 0;
    int samples = 0;

    // every output bit that is x or z counts once a sample
    task automatic sample(input string where);
        logic [43:0] outputs;
        int          found;
        outputs = {s_trk, s_xrst, s_hold, az, sel_ramp, ss_en, sa_clk, dac, sel, code, valid};
        found   = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if ($isunknown(outputs[i])) found++;
        samples++;
        if (found != 0) begin
            unknown += found;
            $display("%t %s: %0d unknown output bits %b", $realtime, where, found, outputs);
        end
    endtask

    task automatic run_clock(input int halves, input string where);
        repeat (halves) begin
            #(PERIOD / 2.0) clk = ~clk;
            #1 sample(where);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 12);

        // asserted with the clock stopped
        #37 rst_n = 1'b0;
        #1 sample("assert, no clock");

        // clock under reset, comparator outputs unknown
        run_clock(8, "during reset");

        // release just after a rising edge
        run_clock(1, "during reset");
        #1 rst_n = 1'b1;
        #1 sample("release");
        ss_trip = 1'b0;
        sa_high = 1'b0;
        run_clock(64 * 2, "after release");

        // asserted mid-frame, inputs unknown again
        run_clock(27, "after release");
        #20 rst_n = 1'b0;
        ss_trip = 1'bx;
        sa_high = 1'bx;
        #1 sample("assert mid-frame");
        run_clock(6, "during reset");

        // release in the low phase
        #(PERIOD / 4.0) rst_n = 1'b1;
        #1 sample("release");
        ss_trip = 1'b1;
        sa_high = 1'b1;
        run_clock(64 * 2, "after release");

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
