// ------------------------------------------------------------------------
// elvs_model_params.sv   parameter file, noise switch and Gaussian draws
// ------------------------------------------------------------------------
// Every file that imports this package includes it, because Icarus
// needs a package parsed before its users and model/*.sv lists it late.
// The include path is taken from the repository root, where the
// compiles run (elsewhere, give -I with the root).
`ifndef ELVS_MODEL_PARAMS_SV
`define ELVS_MODEL_PARAMS_SV

`timescale 1ns / 1ps

package elvs_model_params;

    // ------------------------------------------------------------------------
    // parameter file
    // ------------------------------------------------------------------------
    string names  [$];
    real   values [$];
    string source = "";

    function automatic int find(input string name);
        for (int i = 0; i < names.size(); i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic void load();
        string line, name, extra;
        real   value;
        int    file, fields, number, mark;

        if (!$value$plusargs("params=%s", source))
            $fatal(1, "elvs model: no parameter file, give +params=FILE");
        file = $fopen(source, "r");
        if (file == 0)
            $fatal(1, "elvs model: cannot open parameter file %s", source);

        number = 0;
        while ($fgets(line, file)) begin
            number++;

            // drop the comment and line end
            mark = 0;
            while (mark < line.len() && line[mark] != "#" && line[mark] != "\n") mark++;
            if (mark == 0) line = "";
            else           line = line.substr(0, mark - 1);

            // name value
            name   = "";
            extra  = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0 || name == "") continue;
            if (fields != 2 || value != value)
                $fatal(1, "elvs model: %s line %0d is not 'name value': %s", source, number, line);
            if (find(name) >= 0)
                $fatal(1, "elvs model: %s line %0d repeats %s", source, number, name);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);

        if (names.size() == 0)
            $fatal(1, "elvs model: parameter file %s holds no parameter", source);
    endfunction

    function automatic real param(input string name);
        int index;
        if (names.size() == 0) load();
        index = find(name);
        if (index < 0)
            $fatal(1, "elvs model: parameter %s is missing from %s", name, source);
        return values[index];
    endfunction

    // ------------------------------------------------------------------------
    // noise switch
    // ------------------------------------------------------------------------
    int noise_setting = -1;

    function automatic bit noise_on();
        string text;
        if (noise_setting < 0) begin
            if (!$value$plusargs("noise=%s", text))
                $fatal(1, "elvs model: give +noise=0 or +noise=1");
            if (text == "0")      noise_setting = 0;
            else if (text == "1") noise_setting = 1;
            else $fatal(1, "elvs model: +noise=%s, expected 0 or 1", text);
        end
        return noise_setting == 1;
    endfunction

    // For a bench that fixes the switch itself; a contrary plusarg is refused.
    function automatic void set_noise(input bit on);
        string text;
        // Icarus 13 misreads a string compare against a ternary, so each
        // case is compared with its own literal.
        if ($value$plusargs("noise=%s", text)) begin
            if (on && text != "1")
                $fatal(1, "elvs model: +noise=%s, but this bench runs with noise 1", text);
            if (!on && text != "0")
                $fatal(1, "elvs model: +noise=%s, but this bench runs with noise 0", text);
        end
        noise_setting = on;
    endfunction

    // ------------------------------------------------------------------------
    // random streams
    // ------------------------------------------------------------------------
    localparam real TWO_PI = 6.283185307179586;

    bit [31:0] states [$];

    // murmur3 finaliser
    function automatic bit [31:0] scramble(input bit [31:0] word);
        word ^= word >> 16;
        word *= 32'h85eb_ca6b;
        word ^= word >> 13;
        word *= 32'hc2b2_ae35;
        word ^= word >> 16;
        return word;
    endfunction

    // Each stream starts from a hash of its owner's name and +seed, so a
    // stream is the same whatever order the instances start in. $random
    // gives close outputs for close states, hence the scramble.
    function automatic int new_stream(input string owner);
        int        seed;
        bit [31:0] hash;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        hash = 32'h811c_9dc5;
        for (int i = 0; i < owner.len(); i++)
            hash = (hash ^ owner[i]) * 32'h0100_0193;
        states.push_back(scramble(hash ^ scramble(seed)));
        return states.size() - 1;
    endfunction

    function automatic real uniform(input int stream);
        int        state;
        bit [31:0] word;
        state          = states[stream];
        word           = $random(state);
        states[stream] = state;
        return (real'(word) + 0.5) / 4294967296.0;
    endfunction

    // Box-Muller, cosine branch only
    function automatic real gauss(input int stream);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform(stream)));
        angle  = TWO_PI * uniform(stream);
        return radius * $cos(angle);
    endfunction

endpackage

`endif
