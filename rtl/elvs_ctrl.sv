// ------------------------------------------------------------------------
// elvs_ctrl.sv   conversion control and correction
// ------------------------------------------------------------------------
`timescale 1ns / 1ps

module elvs_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ss_trip,
    input  logic        sa_high,
    output logic        s_trk,
    output logic        s_xrst,
    output logic        s_hold,
    output logic        az,
    output logic        sel_ramp,
    output logic        ss_en,
    output logic        sa_clk,
    output logic [8:0]  dac,
    output logic [15:0] sel,
    output logic [10:0] code,
    output logic        valid
);

    // ------------------------------------------------------------------------
    // frame edges
    // ------------------------------------------------------------------------
    localparam logic [4:0]  EDGE_SAMPLE      = 5'd3;
    localparam logic [4:0]  EDGE_COARSE_LAST = 5'd18;
    localparam logic [4:0]  EDGE_WINDOW      = 5'd19;
    localparam logic [4:0]  EDGE_CORRECT     = 5'd29;

    localparam logic [3:0]  WINDOW_TRACK     = 4'd5;
    localparam logic [3:0]  WINDOW_OFFSET    = 4'd3;
    localparam logic [8:0]  DAC_MIDCODE      = 9'h100;
    localparam int          CODE_SHIFT       = 192;
    localparam int          OFFSET_IDEAL     = 448;
    localparam int          CODE_MAX         = 2047;

    logic [4:0]         cycle;
    logic [4:0]         edge_index;
    logic               running;
    logic               offset_frame;

    logic               trip_sample;
    logic               tripped;
    logic [3:0]         bin;
    logic [3:0]         bin_final;
    logic [3:0]         window;
    logic [8:0]         trial;

    logic signed [9:0]  offset;
    logic signed [12:0] raw;
    logic signed [12:0] corrected;

    // Cycle c runs from rising edge c to rising edge c + 1, so the edge
    // now being taken is cycle + 1. The reset value 31 makes the first
    // rising edge after release edge 0.
    assign edge_index = cycle + 5'd1;

    // ------------------------------------------------------------------------
    // coarse count
    // ------------------------------------------------------------------------
    // ss_trip is asynchronous to clk, so it is caught in one flip-flop at
    // edges 4 to 18 and counted one edge later. A late trip then moves k
    // by one bin at most, which the correction absorbs.
    assign bin_final = bin + {3'd0, ~tripped & ~trip_sample};
    assign window    = offset_frame ? WINDOW_OFFSET : bin_final;

    // ------------------------------------------------------------------------
    // correction
    // ------------------------------------------------------------------------
    assign raw       = $signed({2'b00, bin, 7'd0}) + $signed({4'd0, dac}) - 13'(CODE_SHIFT);
    assign corrected = offset_frame ? raw : raw - offset;

    // ------------------------------------------------------------------------
    // rising-edge registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= 5'd31;
            running      <= 1'b0;
            offset_frame <= 1'b1;
            s_trk        <= 1'b0;
            s_hold       <= 1'b1;
            az           <= 1'b1;
            ss_en        <= 1'b1;
            sel          <= 16'd1 << WINDOW_TRACK;
            dac          <= 9'd0;
            trial        <= 9'd0;
            trip_sample  <= 1'b0;
            tripped      <= 1'b0;
            bin          <= 4'd0;
            offset       <= 10'sd0;
            code         <= 11'd0;
            valid        <= 1'b0;
        end else begin
            cycle   <= edge_index;
            running <= 1'b1;
            valid   <= 1'b0;

            // track
            if (edge_index == 5'd0) begin
                s_trk       <= ~offset_frame;
                s_hold      <= offset_frame;
                az          <= 1'b1;
                ss_en       <= 1'b1;
                sel         <= 16'd1 << WINDOW_TRACK;
                dac         <= 9'd0;
                trial       <= 9'd0;
                trip_sample <= 1'b0;
                tripped     <= 1'b0;
                bin         <= 4'd0;
            end

            if (edge_index == EDGE_SAMPLE) begin
                s_trk <= 1'b0;
                az    <= 1'b0;
            end

            // coarse
            if (edge_index > EDGE_SAMPLE && edge_index <= EDGE_COARSE_LAST)
                trip_sample <= ss_trip;

            if (edge_index > EDGE_SAMPLE + 5'd1 && edge_index <= EDGE_COARSE_LAST) begin
                if (trip_sample)
                    tripped <= 1'b1;
                else if (!tripped)
                    bin <= bin + 4'd1;
            end

            // window, held in bin until the next frame
            if (edge_index == EDGE_WINDOW) begin
                bin     <= window;
                tripped <= 1'b1;
                sel     <= 16'd1 << window;
                s_hold  <= 1'b1;
                ss_en   <= 1'b0;
                dac     <= DAC_MIDCODE;
                trial   <= DAC_MIDCODE;
            end

            // successive approximation, edges 20 to 28
            if (trial != 9'd0) begin
                dac   <= (dac & ~(trial & {9{sa_high}})) | (trial >> 1);
                trial <= trial >> 1;
            end

            // correct
            if (edge_index == EDGE_CORRECT) begin
                if (corrected < 0)
                    code <= 11'd0;
                else if (corrected > CODE_MAX)
                    code <= 11'(CODE_MAX);
                else
                    code <= corrected[10:0];

                if (offset_frame)
                    offset <= 10'(raw - 13'(OFFSET_IDEAL));
                offset_frame <= 1'b0;
                valid        <= ~offset_frame;
            end
        end
    end

    // ------------------------------------------------------------------------
    // outputs that switch on both clock edges
    // ------------------------------------------------------------------------
    // Each of these is the exclusive-or of a rising-edge and a falling-edge
    // flip-flop. Only one of the pair is clocked at any edge, so the output
    // makes one clean transition and needs no gated clock or latch.
    logic       xrst_rise,  xrst_fall;
    logic       ramp_rise,  ramp_fall;
    logic       sa_rise,    sa_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            xrst_rise <= 1'b0;
            ramp_rise <= 1'b0;
            sa_rise   <= 1'b0;
        end else begin
            xrst_rise <= (edge_index <= 5'd2)             ^ xrst_fall;
            ramp_rise <= (edge_index >= EDGE_SAMPLE + 1)  ^ ramp_fall;
            sa_rise   <= sa_fall;
        end
    end

    // A reset released just after a rising edge leaves one falling edge
    // before edge 0, where the pair must keep its reset level.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            xrst_fall <= 1'b1;
            ramp_fall <= 1'b0;
            sa_fall   <= 1'b0;
        end else if (running) begin
            xrst_fall <= (cycle <= 5'd1)                          ^ xrst_rise;
            ramp_fall <= (cycle >= EDGE_SAMPLE)                   ^ ramp_rise;
            sa_fall   <= (cycle >= EDGE_WINDOW && cycle <= 5'd27) ^ sa_rise;
        end
    end

    assign s_xrst   = xrst_rise ^ xrst_fall;
    assign sel_ramp = ramp_rise ^ ramp_fall;
    assign sa_clk   = sa_rise   ^ sa_fall;

endmodule
