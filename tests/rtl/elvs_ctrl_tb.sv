// ------------------------------------------------------------------------
// elvs_ctrl_tb.sv   control and correction against an ideal converter
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module elvs_ctrl_tb;

    // ------------------------------------------------------------------------
    // converter constants
    // ------------------------------------------------------------------------
    localparam real PERIOD      = 312.5;
    localparam real LSB         = 0.8 / 2048.0;
    localparam real SAR_STEP    = 0.2 / 512.0;
    localparam real BIN_WIDTH   = 0.05;
    localparam real TAP_FIRST   = 0.125;
    localparam real RAMP_START  = 0.20;
    localparam real VCM         = 0.375;
    localparam int  MAX_REPORTS = 30;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b1;
    logic        ss_trip = 1'b0;
    logic        sa_high = 1'b0;
    logic        s_trk, s_xrst, s_hold, az, sel_ramp, ss_en, sa_clk, valid;
    logic [8:0]  dac;
    logic [15:0] sel;
    logic [10:0] code;

    elvs_ctrl dut (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // analog state
    // ------------------------------------------------------------------------
    real vin        = 0.6;
    real ramp_shift = 0.0;
    real sar_offset = 0.0;
    real v_sampled  = 0.0;

    int  failures   = 0;
    int  reports    = 0;
    int  conversions = 0;
    int  largest_error = 0;
    int  wrong_bin    = 0;

    // frame reference
    bit  started      = 1'b0;
    bit  offset_frame = 1'b1;
    bit  offset_done  = 1'b0;
    int  cycle        = 0;
    int  trip_count   = 0;
    bit  trip_seen    = 1'b0;
    int  ref_window   = 5;
    int  ref_dac      = 0;
    int  ref_trial    = 0;
    int  ref_offset   = 0;
    int  ref_code     = 0;

    event frame_start;
    event code_ready;

    task automatic fail(input string what);
        failures++;
        if (reports < MAX_REPORTS) begin
            reports++;
            $display("FAIL %t cycle %0d: %s", $time, cycle, what);
        end
    endtask

    function automatic int clamp_code(input int value);
        return value < 0 ? 0 : (value > 2047 ? 2047 : value);
    endfunction

    function automatic int clamp_bin(input real v);
        int bin;
        bin = int'($floor((v - RAMP_START) / BIN_WIDTH));
        return bin < 0 ? 0 : (bin > 15 ? 15 : bin);
    endfunction

    function automatic int ideal_code(input real v);
        return clamp_code(int'($floor((v - RAMP_START) / LSB + 0.5)));
    endfunction

    // ------------------------------------------------------------------------
    // coarse comparator
    // ------------------------------------------------------------------------
    // The ramp rises 50 mV a clock from 0.20 V at edge 3, so it reads
    // 0.25 V at edge 4 and 0.95 V at edge 18. ss_trip rises where the ramp
    // crosses vin, and never within 1 ns of a clock edge.
    always @(posedge clk) begin
        real ramp_begin, crossing;
        int  next_cycle;
        next_cycle = started && rst_n ? (cycle + 1) % 32 : 0;
        #1;
        if (!rst_n || next_cycle < 3 || next_cycle > 18) begin
            if (next_cycle < 3) ss_trip = 1'b0;
        end else begin
            ramp_begin = RAMP_START + ramp_shift + BIN_WIDTH * (next_cycle - 3);
            if (vin < ramp_begin) begin
                ss_trip = 1'b1;
            end else if (vin < ramp_begin + BIN_WIDTH) begin
                crossing = (vin - ramp_begin) / BIN_WIDTH * PERIOD;
                if (crossing > PERIOD - 3.0) crossing = PERIOD - 3.0;
                #(crossing) ss_trip = 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // sampling switch and SAR comparator
    // ------------------------------------------------------------------------
    always @(negedge s_xrst) v_sampled = s_trk ? vin : VCM;

    always @(posedge sa_clk) begin
        real vdac;
        int  selected;
        selected = -1;
        for (int i = 0; i < 16; i++)
            if (sel[i]) selected = i;
        if ($countones(sel) != 1) fail($sformatf("sel %b is not one-hot at evaluation", sel));
        vdac = TAP_FIRST + BIN_WIDTH * selected + dac * SAR_STEP;
        #1 sa_high = vdac > v_sampled + sar_offset;
    end

    // ------------------------------------------------------------------------
    // reference sequence and checks
    // ------------------------------------------------------------------------
    task automatic check(input bit falling);
        bit want_trk, want_az, want_hold, want_xrst, want_ramp, want_en, want_clk, want_valid;
        int want_sel, want_dac, want_code;

        if (!started || !rst_n) begin
            want_trk  = 0; want_az   = 1; want_hold = 1; want_xrst  = 1;
            want_ramp = 0; want_en   = 1; want_clk  = 0; want_valid = 0;
            want_sel  = 5; want_dac  = 0; want_code = rst_n ? ref_code : 0;
        end else begin
            want_trk   = !offset_frame && cycle <= 2;
            want_az    = cycle <= 2;
            want_hold  = offset_frame || cycle >= 19;
            want_xrst  = falling ? cycle <= 1 : cycle <= 2;
            want_ramp  = falling ? cycle >= 3 : cycle >= 4;
            want_en    = cycle <= 18;
            want_clk   = falling && cycle >= 19 && cycle <= 27;
            want_valid = cycle == 29 && !offset_frame;
            want_sel   = cycle <= 18 ? 5 : ref_window;
            want_dac   = ref_dac;
            want_code  = ref_code;
        end

        if (s_trk    !== want_trk)   fail($sformatf("s_trk %b, expected %b", s_trk, want_trk));
        if (az       !== want_az)    fail($sformatf("az %b, expected %b", az, want_az));
        if (s_hold   !== want_hold)  fail($sformatf("s_hold %b, expected %b", s_hold, want_hold));
        if (s_xrst   !== want_xrst)  fail($sformatf("s_xrst %b, expected %b (falling %0d)", s_xrst, want_xrst, falling));
        if (sel_ramp !== want_ramp)  fail($sformatf("sel_ramp %b, expected %b (falling %0d)", sel_ramp, want_ramp, falling));
        if (ss_en    !== want_en)    fail($sformatf("ss_en %b, expected %b", ss_en, want_en));
        if (sa_clk   !== want_clk)   fail($sformatf("sa_clk %b, expected %b (falling %0d)", sa_clk, want_clk, falling));
        if (valid    !== want_valid) fail($sformatf("valid %b, expected %b", valid, want_valid));
        if (sel      !== 16'd1 << want_sel) fail($sformatf("sel %b, expected window %0d", sel, want_sel));
        if (dac      !== 9'(want_dac))  fail($sformatf("dac %0d, expected %0d", dac, want_dac));
        if (code     !== 11'(want_code)) fail($sformatf("code %0d, expected %0d", code, want_code));
    endtask

    always @(posedge clk) begin
        int raw;
        if (!rst_n) begin
            started      = 1'b0;
            offset_frame = 1'b1;
            offset_done  = 1'b0;
            ref_dac      = 0;
            ref_code     = 0;
        end else begin
            cycle   = started ? (cycle + 1) % 32 : 0;
            started = 1'b1;

            case (cycle)
                0: begin
                    if (offset_done) offset_frame = 1'b0;
                    ref_dac    = 0;
                    ref_trial  = 0;
                    trip_count = 0;
                    trip_seen  = 1'b0;
                end
                19: begin
                    ref_window = offset_frame ? 3 : trip_count;
                    ref_dac    = 256;
                    ref_trial  = 256;
                end
                29: begin
                    raw = 128 * ref_window + ref_dac - 192;
                    if (offset_frame) begin
                        ref_offset = raw - 448;
                        ref_code   = clamp_code(raw);
                    end else begin
                        ref_code   = clamp_code(raw - ref_offset);
                    end
                end
                default: ;
            endcase

            if (cycle >= 4 && cycle <= 18 && !trip_seen) begin
                if (ss_trip) trip_seen = 1'b1;
                else         trip_count++;
            end

            if (cycle >= 20 && cycle <= 28) begin
                if (sa_high) ref_dac &= ~ref_trial;
                ref_trial >>= 1;
                ref_dac   |= ref_trial;
            end
        end

        #2;
        check(1'b0);
        if (started && cycle == 0) -> frame_start;
        if (started && cycle == 29) begin
            offset_done = 1'b1;
            -> code_ready;
        end
    end

    always @(negedge clk) begin
        #2 check(1'b1);
    end

    // ------------------------------------------------------------------------
    // stimulus
    // ------------------------------------------------------------------------
    task automatic reset_converter(input bit release_low_phase);
        @(posedge clk);
        #40 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        if (release_low_phase) begin
            @(negedge clk);
            #(PERIOD / 4.0) rst_n = 1'b1;
        end else begin
            #1 rst_n = 1'b1;
        end
    endtask

    task automatic offset_frame_check;
        int expected;
        @(code_ready);
        expected = 448 + int'($floor(sar_offset / LSB));
        if (valid !== 1'b0) fail("valid asserted in the offset frame");
        if (code > expected + 1 || code < expected - 1)
            fail($sformatf("offset frame code %0d, expected %0d", code, expected));
        $display("offset frame: sar_offset %.2f mV, code %0d", sar_offset * 1e3, code);
    endtask

    task automatic convert(input real level, input real shift);
        int expected, error;
        @(frame_start);
        vin        = level;
        ramp_shift = shift;
        @(code_ready);
        expected = ideal_code(level);
        if (ref_window != clamp_bin(level)) wrong_bin++;
        error    = int'(code) - expected;
        conversions++;
        if (error < 0) error = -error;
        if (error > largest_error) largest_error = error;
        if (valid !== 1'b1) fail("valid missing");
        if (error > 1)
            fail($sformatf("vin %.4f V shift %+.3f V window %0d: code %0d, ideal %0d",
                           level, shift, ref_window, code, expected));
    endtask

    real static_inputs[12] = '{0.205, 0.298, 0.365, 0.431, 0.487, 0.553,
                               0.627, 0.685, 0.747, 0.833, 0.901, 0.995};
    real shifts[5]         = '{0.0, 0.04, -0.04, 0.05, -0.05};

    initial begin
        int previous, seed;
        real level;

        seed = 7;
        $timeformat(-9, 1, " ns", 12);
        #5 rst_n = 1'b0;

        // first reset, positive offset
        sar_offset = 3.1e-3;
        reset_converter(1'b0);
        offset_frame_check();

        // static inputs, coarse decision right and one bin wrong
        foreach (shifts[j])
            foreach (static_inputs[i])
                convert(static_inputs[i], shifts[j]);

        // bin boundaries, 5 mV and 0.5 mV either side
        for (int k = 1; k < 16; k++)
            foreach (shifts[j]) begin
                convert(0.20 + 0.05 * k - 0.005,  shifts[j]);
                convert(0.20 + 0.05 * k - 0.0005, shifts[j]);
                convert(0.20 + 0.05 * k + 0.0005, shifts[j]);
                convert(0.20 + 0.05 * k + 0.005,  shifts[j]);
            end

        // beyond the clamps
        convert(0.19, 0.0);
        convert(1.01, 0.0);

        // mid-frame reset, negative offset, release in the low phase
        repeat (700) @(posedge clk);
        sar_offset = -2.7e-3;
        reset_converter(1'b1);
        offset_frame_check();

        // random inputs with random coarse error
        repeat (200) begin
            level = 0.2 + 0.8 * ($urandom(seed) % 100000) / 100000.0;
            seed  = seed + 1;
            convert(level, -0.05 + 0.1 * ($urandom(seed) % 1000) / 1000.0);
            seed  = seed + 1;
        end

        // monotonic sweep with alternating coarse error
        previous = -1;
        for (int i = 0; i <= 410; i++) begin
            convert(0.19 + 0.002 * i, (i % 3 - 1) * 0.045);
            if (int'(code) < previous)
                fail($sformatf("code falls from %0d to %0d at %.4f V", previous, code, 0.19 + 0.002 * i));
            previous = code;
        end

        $display("conversions = %0d", conversions);
        $display("coarse_wrong_frames = %0d", wrong_bin);
        $display("largest_error_lsb = %0d", largest_error);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "elvs_ctrl_tb failed");
        $finish;
    end

endmodule
