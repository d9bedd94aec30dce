// ------------------------------------------------------------------------
// elvs_column_drive.sv   stimulus-file driver of the column model
// ------------------------------------------------------------------------
`include "model/elvs_model_params.sv"
`timescale 1ns / 1fs

module elvs_column_drive;

    import elvs_model_params::*;

    // ------------------------------------------------------------------------
    // bench constants
    // ------------------------------------------------------------------------
    localparam real PERIOD           = 312.5;
    localparam int  SLICES_PER_CLOCK = 32;
    localparam real SLICE            = PERIOD / SLICES_PER_CLOCK;
    localparam real LEAD             = 0.001;
    localparam real RAMP_LOW         = 0.2;
    localparam real RAMP_STEP        = 0.05;
    localparam int  RAMP_FIRST       = 3;
    localparam int  RAMP_LAST        = 19;
    localparam int  RAMP_SLICES      = (RAMP_LAST - RAMP_FIRST) * SLICES_PER_CLOCK;
    localparam real TAP_FIRST        = 0.125;
    localparam real TAP_STEP         = 0.05;
    localparam real SUPPLY           = 1.2;
    localparam int  TRIM_DESIGN      = 3;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [2:0]  trim  = 3'(TRIM_DESIGN);
    real         vin   = RAMP_LOW;
    real         ramp  = RAMP_LOW;
    logic [10:0] code;
    logic        valid;

    always #(PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // column
    // ------------------------------------------------------------------------
    elvs_column column (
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
    // stimulus file
    // ------------------------------------------------------------------------
    string kinds  [$];
    real   levels [$];
    real   shifts [$];

    task automatic read_number(input string token, input string where, output real value);
        string rest;
        rest = "";
        if ($sscanf(token, "%f%s", value, rest) != 1 || value != value)
            $fatal(1, "elvs_column_drive: %s: '%s' is not a number", where, token);
    endtask

    task automatic read_stimulus;
        string path, line, where, word, first, second, extra;
        int    file, fields, number, mark;
        real   level, shift;

        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "elvs_column_drive: give +stimulus=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "elvs_column_drive: cannot open stimulus file %s", path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            where = $sformatf("%s line %0d", path, number);

            mark = 0;
            while (mark < line.len() && line[mark] != "#" && line[mark] != "\n") mark++;
            if (mark == 0) line = "";
            else           line = line.substr(0, mark - 1);

            word   = "";
            first  = "";
            second = "";
            extra  = "";
            fields = $sscanf(line, "%s %s %s %s", word, first, second, extra);
            if (fields <= 0 || word == "") continue;

            level = 0.0;
            shift = 0.0;
            if (word == "reset") begin
                if (fields != 1) $fatal(1, "elvs_column_drive: %s: reset takes nothing", where);
            end else if (word == "trim") begin
                if (fields != 2) $fatal(1, "elvs_column_drive: %s: trim takes one code", where);
                read_number(first, where, level);
                if (level < 0 || level > 7 || level != $floor(level))
                    $fatal(1, "elvs_column_drive: %s: trim code %s is not 0 to 7", where, first);
            end else if (word == "convert") begin
                if (fields < 2 || fields > 3)
                    $fatal(1, "elvs_column_drive: %s: convert takes volts and an optional ramp shift", where);
                read_number(first, where, level);
                if (fields == 3) read_number(second, where, shift);
            end else begin
                $fatal(1, "elvs_column_drive: %s: unknown line '%s'", where, word);
            end

            if (kinds.size() == 0 && word == "convert")
                $fatal(1, "elvs_column_drive: %s: the stimulus must start with reset or trim", where);
            kinds.push_back(word);
            levels.push_back(level);
            shifts.push_back(shift);
        end
        $fclose(file);

        if (kinds.size() == 0)
            $fatal(1, "elvs_column_drive: %s holds no stimulus", path);
    endtask

    // ------------------------------------------------------------------------
    // reset and frame
    // ------------------------------------------------------------------------
    // Asserted and released a quarter period into the low phase; returns at
    // edge 0 of the offset frame.
    task automatic reset_column;
        @(negedge clk);
        #(PERIOD / 4.0) rst_n = 1'b0;
        #(PERIOD)       rst_n = 1'b1;
        @(posedge clk);
    endtask

    // Each step lands LEAD before its point on the slice grid, so a clock
    // edge on the grid sees the ramp's exact value there and the coarse
    // trip is right to well under 1 mV. The logic samples the trip only at
    // rising edges, so the ramp is moved once a clock, to its value at the
    // next edge. The slices between edges took half the run time and changed
    // no code.
    task automatic ramp_rise(input real start);
        #(PERIOD - LEAD);
        for (int step = SLICES_PER_CLOCK; step <= RAMP_SLICES; step += SLICES_PER_CLOCK) begin
            ramp = start + RAMP_STEP * step / SLICES_PER_CLOCK;
            if (step < RAMP_SLICES) #(PERIOD);
        end
    endtask

    // Runs from edge 0 of the frame to edge 0 of the next. The next frame's
    // input and ramp start are applied in this frame's idle cycles.
    task automatic run_frame(input  real         shift,
                             input  int          next,
                             output logic [10:0] frame_code,
                             output logic        frame_valid);
        bit  next_convert;
        real next_shift;

        next_convert = next < kinds.size() && kinds[next] == "convert";
        next_shift   = next_convert ? shifts[next] : 0.0;

        repeat (RAMP_FIRST) @(posedge clk);
        ramp_rise(RAMP_LOW + shift);
        repeat (30 - RAMP_LAST) @(posedge clk);   // edges 19 to 29

        // code loaded at edge 29
        #(PERIOD / 2.0);
        frame_code  = code;
        frame_valid = valid;

        // idle cycle 30
        @(posedge clk);
        #(PERIOD / 2.0);
        if (next_convert) vin = levels[next];

        repeat (2) @(posedge clk);
        ramp = RAMP_LOW + next_shift;
    endtask

    // ------------------------------------------------------------------------
    // run
    // ------------------------------------------------------------------------
    initial begin
        string       path;
        int          out;
        logic [10:0] frame_code;
        logic        frame_valid;

        read_stimulus();
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "elvs_column_drive: give +out=FILE");
        out = $fopen(path, "w");
        if (out == 0)
            $fatal(1, "elvs_column_drive: cannot write %s", path);
        void'(noise_on());

        for (int line = 0; line < kinds.size(); line++) begin
            if (kinds[line] == "convert") begin
                run_frame(shifts[line], line + 1, frame_code, frame_valid);
                $fdisplay(out, "convert %0d %.9f %0d %0d",
                          trim, levels[line], frame_code, frame_valid);
            end else begin
                if (kinds[line] == "trim") trim = 3'(int'(levels[line]));
                reset_column();
                run_frame(0.0, line + 1, frame_code, frame_valid);
                $fdisplay(out, "offset %0d %0d", frame_code, frame_valid);
            end
        end

        $fclose(out);
        $finish;
    end

endmodule
