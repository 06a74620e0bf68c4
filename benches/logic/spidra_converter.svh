// ============================================================================
// spidra_converter.svh  -  Behavioural hold, DAC and comparator of Spidra
// ============================================================================
// Included in the body of a bench module that declares clk, track, share,
// clear, cmp_en, w and dout.

    // ------------------------------------------------------------------------
    // Hold node
    // ------------------------------------------------------------------------
    // Levels are in units of Vref. drift moves the held value linearly from
    // the sampling edge on, in Vref per ns.
    real vin         = 0.0;
    real vhold       = 0.0;
    real drift       = 0.0;
    real sample_time = 0.0;

    always @(negedge track) begin
        vhold       = vin;
        sample_time = $realtime;
    end

    function automatic real held_now();
        return vhold + drift * ($realtime - sample_time);
    endfunction

    // ------------------------------------------------------------------------
    // Multi-step DAC
    // ------------------------------------------------------------------------
    // A step grounds vdac, and Ct too when clear is high, then shares the
    // word and Ct's charge over the 32 units.
    real vdac = 0.0;
    real vct  = 0.0;

    function automatic real step_level(input int word, input real held);
        return (word + held) / 32.0;
    endfunction

    always @(negedge share) begin
        vdac = 0.0;
        if (clear) vct = 0.0;
    end

    // The plates move after the non-overlap delay, so the word is read 2 ns
    // after share rises and never races the logic's own update of w.
    always @(posedge share)
        if (!track) begin
            #2;
            vdac = step_level(w, vct);
            vct  = vdac;
        end

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // A trial is kept when the held input is at or above its level. Every
    // strobe records the level and the input it compared, until the bench
    // clears strobes at the start of a frame.
    localparam int STROBE_LIMIT = 16;

    real strobe_levels [STROBE_LIMIT];
    real strobe_inputs [STROBE_LIMIT];
    int  strobes = 0;

    always @(negedge clk)
        if (cmp_en === 1'b1) begin
            if (strobes < STROBE_LIMIT) begin
                strobe_levels[strobes] = vdac;
                strobe_inputs[strobes] = held_now();
            end
            strobes++;
            dout <= #20 (held_now() >= vdac);
        end

    // ------------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------------
    // Mode 00 is 5-bit, 01 and 11 are 10-bit and 10 is 12-bit. Codes and
    // levels are 12-bit and MSB-justified. The 12-bit search takes the
    // weight-4 trial twice, its trials 0 to 9 compare 2 LSB above their
    // level, and its code is the sum of the kept weights, clipped to 4095.
    real reference_levels [STROBE_LIMIT];

    function automatic int trial_count(input logic [1:0] mode);
        case (mode)
            2'b00:   return 5;
            2'b10:   return 13;
            default: return 10;
        endcase
    endfunction

    function automatic int trial_weight(input logic [1:0] mode, input int trial);
        if (mode == 2'b10 && trial >= 10) return 4096 >> trial;
        return 2048 >> trial;
    endfunction

    function automatic real trial_level(input logic [11:0] level, input logic [1:0] mode);
        case (mode)
            2'b00:
                return step_level(level[11:7], 0.0);
            2'b10:
                return step_level(level[11:7],
                                  step_level(level[6:2], step_level({level[1:0], 3'b000}, 0.0)));
            default:
                return step_level(level[11:7], step_level(level[6:2], 0.0));
        endcase
    endfunction

    // Each trial compares the input that its strobe saw, or the held value
    // where no strobe was recorded.
    function automatic logic [11:0] reference_code(input logic [1:0] mode);
        int  sum;
        int  level;
        real v;
        sum = 0;
        for (int j = 0; j < trial_count(mode); j++) begin
            level               = sum + trial_weight(mode, j) + ((mode == 2'b10 && j <= 9) ? 2 : 0);
            level               = (level > 4095) ? 4095 : level;
            reference_levels[j] = trial_level(12'(level), mode);
            v                   = (j < strobes) ? strobe_inputs[j] : vhold;
            if (v >= reference_levels[j]) sum += trial_weight(mode, j);
        end
        return (sum > 4095) ? 12'd4095 : 12'(sum);
    endfunction
