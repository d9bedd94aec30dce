// ------------------------------------------------------------------------
// elvs_column_tb.sv   column model against the ideal transfer
// ------------------------------------------------------------------------
`include "model/elvs_model_params.sv"
`timescale 1ns / 1fs

module elvs_column_tb;

    import elvs_model_params::*;

    // ------------------------------------------------------------------------
    // converter constants
    // ------------------------------------------------------------------------
    localparam real PERIOD           = 312.5;
    localparam int  SLICES_PER_CLOCK = 32;
    localparam real SLICE            = PERIOD / SLICES_PER_CLOCK;
    localparam real LEAD             = 0.001;
    localparam real LSB              = 0.8 / 2048.0;
    localparam real RAMP_LOW         = 0.2;
    localparam real RAMP_STEP        = 0.05;
    localparam int  RAMP_FIRST       = 3;
    localparam int  RAMP_LAST        = 19;
    localparam int  RAMP_SLICES      = (RAMP_LAST - RAMP_FIRST) * SLICES_PER_CLOCK;
    localparam real BIN_WIDTH        = 0.05;
    localparam real TAP_FIRST        = 0.125;
    localparam real TAP_STEP         = 0.05;
    localparam real SUPPLY           = 1.2;
    localparam int  TRIM_DESIGN      = 3;
    localparam int  CODE_MAX         = 2047;
    localparam int  OFFSET_IDEAL     = 448;
    localparam real EDGE_MARGIN      = 1e-6;
    localparam real SHIFT            = 0.04;
    localparam real TIME_LIMIT       = 2e6;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  trim  = 3'(TRIM_DESIGN);
    real         vin   = RAMP_LOW;
    real         ramp  = RAMP_LOW;
    logic [10:0] code;
    logic        valid;

    always #(PERIOD / 2.0) clk = ~clk;

    elvs_column dut (
        .vin   (vin),
        .ramp  (ramp),
        .tap0  (TAP_FIRST +  0 * TAP_STEP),
        .tap1  (TAP_FIRST +  1 * TAP_STEP),
        .tap2  (TAP_FIRST +  2 * TAP_STEP),
        .tap3  (TAP_FIRST +  3 * TAP_STEP),
        .tap4  (TAP_FIRST +  4 * TAP_STEP),
        .tap5  (TAP_FIRST +  5 * TAP_STEP),
        .tap6  (TAP_FIRST +  6 * TAP_STEP),
        .tap7  (TAP_FIRST +  7 * TAP_STEP),
        .tap8  (TAP_FIRST +  8 * TAP_STEP),
        .tap9  (TAP_FIRST +  9 * TAP_STEP),
        .tap10 (TAP_FIRST + 10 * TAP_STEP),
        .tap11 (TAP_FIRST + 11 * TAP_STEP),
        .tap12 (TAP_FIRST + 12 * TAP_STEP),
        .tap13 (TAP_FIRST + 13 * TAP_STEP),
        .tap14 (TAP_FIRST + 14 * TAP_STEP),
        .tap15 (TAP_FIRST + 15 * TAP_STEP),
        .tap16 (TAP_FIRST + 16 * TAP_STEP),
        .tap17 (TAP_FIRST + 17 * TAP_STEP),
        .tap18 (TAP_FIRST + 18 * TAP_STEP),
        .tap19 (TAP_FIRST + 19 * TAP_STEP),
        .clk   (clk),
        .rst_n (rst_n),
        .trim0 (trim[0]),
        .trim1 (trim[1]),
        .trim2 (trim[2]),
        .code  (code),
        .valid (valid),
        .vdda  (SUPPLY),
        .vddd  (SUPPLY),
        .vss   (0.0)
    );

    // ------------------------------------------------------------------------
    // bookkeeping
    // ------------------------------------------------------------------------
    int  failures      = 0;
    int  conversions   = 0;
    int  largest_error = 0;
    int  valid_clocks  = 0;
    bit  started       = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %t: %s", $realtime, what);
    endtask

    function automatic int clamp(input int value);
        return value < 0 ? 0 : (value > CODE_MAX ? CODE_MAX : value);
    endfunction

    function automatic int ideal_code(input real level, input real nudge = 0.0);
        return clamp(int'($floor((level - RAMP_LOW) / LSB + nudge)));
    endfunction

    function automatic int distance(input int a, input int b);
        return a > b ? a - b : b - a;
    endfunction

    // An input on a code edge may take either code, as rounding in the
    // model decides, so within EDGE_MARGIN LSB of an edge both count.
    function automatic int code_error(input real level, input int frame_code);
        int low, high;
        low  = ideal_code(level, -EDGE_MARGIN);
        high = ideal_code(level,  EDGE_MARGIN);
        if (frame_code < low)  return low - frame_code;
        if (frame_code > high) return frame_code - high;
        return 0;
    endfunction

    // valid is sampled mid-cycle, away from the edges that move it
    always @(negedge clk)
        if (started) begin
            if ($isunknown(valid)) fail("valid unknown");
            else if (valid)        valid_clocks++;
        end

    // ------------------------------------------------------------------------
    // reset and frame
    // ------------------------------------------------------------------------
    // Asserted and released a quarter period into the low phase, held one
    // whole clock.
    task automatic reset_column;
        @(negedge clk);
        #(PERIOD / 4.0) rst_n = 1'b0;
        #(PERIOD)       rst_n = 1'b1;
        started = 1'b1;
    endtask

    // Each step lands LEAD before its point on the slice grid, so a clock
    // edge on the grid sees the ramp's exact value there.
    task automatic ramp_rise(input real start);
        #(SLICE - LEAD);
        for (int step = 1; step <= RAMP_SLICES; step++) begin
            ramp = start + RAMP_STEP * step / SLICES_PER_CLOCK;
            if (step < RAMP_SLICES) #(SLICE);
        end
    endtask

    // Runs from the idle cycle 30 before the frame (or from a reset's
    // release, one edge before edge 0) to cycle 30 of the frame, and counts
    // the clocks with valid high over that whole stretch.
    task automatic run_frame(input  int  edges_to_start,
                             input  real shift,
                             output int  frame_code,
                             output int  clocks);
        valid_clocks = 0;
        repeat (edges_to_start) @(posedge clk);
        ramp = RAMP_LOW + shift;
        repeat (RAMP_FIRST) @(posedge clk);
        ramp_rise(RAMP_LOW + shift);
        repeat (31 - RAMP_LAST) @(posedge clk);   // edges 19 to 30
        #(PERIOD * 0.75);
        frame_code = $isunknown(code) ? -1 : int'(code);
        clocks     = valid_clocks;
        if (frame_code < 0) fail("code unknown");
    endtask

    // vref0 sits exactly on the lower edge of code 448 and the comparator
    // keeps a bit on a tie, so the nominal model reads 448. Only this code
    // shows a wrong correction constant: the offset cancels it in every
    // later code, hence the exact check.
    task automatic offset_frame(output int frame_code);
        int clocks;
        run_frame(1, 0.0, frame_code, clocks);
        $display("offset frame: code %0d", frame_code);
        if (clocks != 0)
            fail($sformatf("valid high for %0d clocks in the offset frame", clocks));
        if (frame_code != OFFSET_IDEAL)
            fail($sformatf("offset frame code %0d, ideal %0d", frame_code, OFFSET_IDEAL));
    endtask

    task automatic convert(input real level, input real shift, output int frame_code);
        int clocks, error;
        vin = level;
        run_frame(2, shift, frame_code, clocks);
        conversions++;
        if (clocks != 1)
            fail($sformatf("vin %.4f V shift %+.3f V: valid high for %0d clocks", level, shift, clocks));
        error = code_error(level, frame_code);
        if (error > largest_error) largest_error = error;
        if (error != 0)
            fail($sformatf("vin %.4f V shift %+.3f V: code %0d, ideal %0d",
                           level, shift, frame_code, ideal_code(level)));
    endtask

    // ------------------------------------------------------------------------
    // watchdog
    // ------------------------------------------------------------------------
    // A bench that hangs prints no figure, which the run script counts as
    // a failure.
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "elvs_column_tb: still running at %t", $realtime);
    end

    // ------------------------------------------------------------------------
    // cases
    // ------------------------------------------------------------------------
    int  edge_bins [5] = '{1, 4, 8, 12, 15};
    int  mid_bins  [5] = '{0, 3, 7, 11, 15};
    real sides     [4] = '{-0.048, -0.002, 0.002, 0.048};
    real below     [2] = '{0.15, 0.19};
    real above     [2] = '{1.01, 1.05};

    real inputs [$];

    task automatic shifted_triple(input real level);
        int centre, high, low;
        convert(level,  0.0,   centre);
        convert(level,  SHIFT, high);
        convert(level, -SHIFT, low);
        if (distance(high, centre) > 1 || distance(low, centre) > 1)
            fail($sformatf("vin %.4f V: code %0d, %0d with the ramp +%.0f mV, %0d with -%.0f mV",
                           level, centre, high, SHIFT * 1e3, low, SHIFT * 1e3));
    endtask

    initial begin
        int  first_offset, second_offset, first_code, again, previous, frame_code;
        real level;

        set_noise(1'b0);
        $timeformat(-9, 1, " ns", 14);

        // first reset
        reset_column();
        offset_frame(first_offset);

        // ends, bin edges and mid-bin, each with the ramp shifted both ways
        inputs.push_back(0.205);
        inputs.push_back(0.995);
        foreach (edge_bins[k])
            foreach (sides[j])
                inputs.push_back(RAMP_LOW + BIN_WIDTH * edge_bins[k] + sides[j]);
        foreach (mid_bins[k])
            inputs.push_back(RAMP_LOW + BIN_WIDTH * (mid_bins[k] + 0.5));
        foreach (inputs[i])
            shifted_triple(inputs[i]);

        // clamps
        foreach (below[i]) begin
            convert(below[i], 0.0, frame_code);
            if (frame_code != 0)
                fail($sformatf("vin %.4f V: code %0d, not clamped to 0", below[i], frame_code));
        end
        foreach (above[i]) begin
            convert(above[i], 0.0, frame_code);
            if (frame_code != CODE_MAX)
                fail($sformatf("vin %.4f V: code %0d, not clamped to %0d", above[i], frame_code, CODE_MAX));
        end

        // short rising sweep over the bin edge at 0.5 V
        previous = -1;
        for (int i = 0; i <= 40; i++) begin
            level = 0.49 + 0.0005 * i;
            convert(level, 0.0, frame_code);
            if (frame_code < previous)
                fail($sformatf("code falls from %0d to %0d at %.4f V", previous, frame_code, level));
            previous = frame_code;
        end

        // reset in the middle of a frame, then the same offset and code
        convert(inputs[0], 0.0, first_code);
        vin = inputs[1];
        repeat (14) @(posedge clk);
        reset_column();
        offset_frame(second_offset);
        if (second_offset != first_offset)
            fail($sformatf("offset frame code %0d after a mid-frame reset, %0d before", second_offset, first_offset));
        convert(inputs[0], 0.0, again);
        if (again != first_code)
            fail($sformatf("vin %.4f V: code %0d after a mid-frame reset, %0d before", inputs[0], again, first_code));

        $display("conversions = %0d", conversions);
        $display("largest_error_lsb = %0d", largest_error);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
