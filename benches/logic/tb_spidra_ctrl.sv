// ============================================================================
// tb_spidra_ctrl.sv  -  Self-checking bench of the SAR control logic
// ============================================================================

`timescale 1ns/1ps

module tb_spidra_ctrl;

    localparam real PERIOD        = 250.0;
    localparam int  RESULT_CLOCKS = 140;
    localparam int  FRAME_LIMIT   = 128;
    localparam int  STEP_LIMIT    = 48;

    localparam logic [1:0] MODE_5        = 2'b00;
    localparam logic [1:0] MODE_10       = 2'b01;
    localparam logic [1:0] MODE_12       = 2'b10;
    localparam logic [1:0] MODE_RESERVED = 2'b11;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [1:0]  mode  = MODE_10;
    logic        dout  = 1'b0;
    logic        track, share, clear, cmp_en, bias_en, boost, valid;
    logic [4:0]  w;
    logic [11:0] data;

    spidra_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    `include "spidra_converter.svh"

    int checks   = 0;
    int failures = 0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t: %s", $realtime, what);
        end
    endfunction

    // ------------------------------------------------------------------------
    // Frame shapes by mode
    // ------------------------------------------------------------------------
    function automatic logic [1:0] kind_of(input logic [1:0] code);
        return (code == MODE_RESERVED) ? MODE_10 : code;
    endfunction

    function automatic string name_of(input logic [1:0] kind);
        case (kind)
            MODE_5:  return "5-bit";
            MODE_12: return "12-bit";
            default: return "10-bit";
        endcase
    endfunction

    function automatic int track_clocks_of(input logic [1:0] kind);
        case (kind)
            MODE_5:  return 5;
            MODE_12: return 17;
            default: return 23;
        endcase
    endfunction

    function automatic int steps_per_trial(input logic [1:0] kind);
        case (kind)
            MODE_5:  return 1;
            MODE_12: return 3;
            default: return 2;
        endcase
    endfunction

    // two clocks around the sample, and both clocks of every compared step
    function automatic int tail_clocks_of(input logic [1:0] kind);
        return 2 + 2 * trial_count(kind);
    endfunction

    function automatic real centre(input int code, input int bits);
        return (code + 0.5) / real'(1 << bits);
    endfunction

    function automatic logic [11:0] justified(input int code, input int bits);
        return 12'(code << (12 - bits));
    endfunction

    // ------------------------------------------------------------------------
    // Edge rules
    // ------------------------------------------------------------------------
    // A rule is watched from the first reset on and judged once at the end,
    // with its first breach printed.
    bit  reset_seen     = 1'b0;
    real track_rise     = -1.0e9;
    int  word_errors    = 0;
    int  clear_errors   = 0;
    int  rise_errors    = 0;
    int  strobe_errors  = 0;
    int  unknown_clocks = 0;

    always @(posedge track) track_rise = $realtime;

    // The one exception: no reset clock follows the last step, so w returns
    // to zero at the falling edge of the first track clock, with share high.
    always @(w)
        if (reset_seen && rst_n) begin
            if (clk !== 1'b0 ||
                (share !== 1'b0 && !(track && w == 5'd0 && $realtime - track_rise < PERIOD))) begin
                if (word_errors == 0)
                    $display("FAIL %0t: w changed to %0d with clk %b, share %b, track %b",
                             $realtime, w, clk, share, track);
                word_errors++;
            end
        end

    always @(clear)
        if (reset_seen && rst_n && (clk !== 1'b0 || share !== 1'b1)) begin
            if (clear_errors == 0)
                $display("FAIL %0t: clear changed with clk %b, share %b", $realtime, clk, share);
            clear_errors++;
        end

    always @(share or track or cmp_en or bias_en or boost or valid or data)
        if (reset_seen && rst_n && clk !== 1'b1) begin
            if (rise_errors == 0)
                $display("FAIL %0t: a rising-edge output changed with clk %b", $realtime, clk);
            rise_errors++;
        end

    always @(posedge clk)
        if (reset_seen && rst_n && cmp_en && !share) begin
            if (strobe_errors == 0)
                $display("FAIL %0t: cmp_en high in a reset clock", $realtime);
            strobe_errors++;
        end

    always @(clk)
        if (reset_seen &&
            (^{track, share, clear, cmp_en, bias_en, boost, w, data, valid}) === 1'bx) begin
            if (unknown_clocks == 0)
                $display("FAIL %0t: unknown output (%b %b %b %b %b %b %b %b %b)", $realtime,
                         track, share, clear, cmp_en, bias_en, boost, w, data, valid);
            unknown_clocks++;
        end

    // ------------------------------------------------------------------------
    // Comparator tail, clock by clock
    // ------------------------------------------------------------------------
    // bias_en is wanted in the last track clock, in the sample clock, and in
    // every share clock with cmp_en and the reset clock before it. A clock is
    // judged one clock later, once its successor is known, and clocks next to
    // a reset assertion are left to the reset checks because the reset moves
    // track between edges. boost may be high only with bias_en.
    int tail_errors    = 0;
    int boost_errors   = 0;
    int tail_history   = 0;
    int tail_judged    = 0;
    bit reset_recent   = 1'b0;
    bit reset_previous = 1'b0;
    bit track_before   = 1'b1;
    bit track_then     = 1'b1;
    bit cmp_en_then    = 1'b0;
    bit bias_en_then   = 1'b0;

    always @(negedge rst_n) begin
        reset_recent = 1'b1;
        #1;
        if (bias_en !== 1'b0 || boost !== 1'b0) begin
            if (tail_errors == 0)
                $display("FAIL %0t: bias_en %b and boost %b 1 ns into a reset",
                         $realtime, bias_en, boost);
            tail_errors++;
        end
    end

    always @(posedge clk) begin
        bit wanted;
        #1;
        if (reset_seen) begin
            if (boost !== 1'b0 && bias_en !== 1'b1) begin
                if (boost_errors == 0)
                    $display("FAIL %0t: boost %b with bias_en %b", $realtime, boost, bias_en);
                boost_errors++;
            end

            wanted = (track_then && !track) || (!track_then && track_before) ||
                     cmp_en_then || cmp_en;
            if (tail_history >= 2 && !reset_recent && !reset_previous) begin
                tail_judged++;
                if (bias_en_then !== wanted) begin
                    if (tail_errors == 0)
                        $display("FAIL %0t: bias_en %b in the clock before, expected %b",
                                 $realtime, bias_en_then, wanted);
                    tail_errors++;
                end
            end

            tail_history++;
            reset_previous = reset_recent;
            reset_recent   = 1'b0;
            track_before   = track_then;
            track_then     = track;
            cmp_en_then    = cmp_en;
            bias_en_then   = bias_en;
        end
    end

    // ------------------------------------------------------------------------
    // Mode taken at each frame start
    // ------------------------------------------------------------------------
    // A frame starting at a rising edge takes the mode sampled at the two
    // edges before it when both samples agree, and otherwise keeps the mode
    // of the frame before. The frame after a reset falls back to 10-bit.
    logic [1:0] mode_seen [2] = '{MODE_10, MODE_10};
    logic [1:0] frame_mode    = MODE_10;
    logic [1:0] kind_at_edge  = MODE_10;

    always @(posedge clk) begin
        if (mode_seen[0] === mode_seen[1])
            kind_at_edge = kind_of(mode_seen[0]);
        else
            kind_at_edge = frame_mode;
        mode_seen[1] = mode_seen[0];
        mode_seen[0] = mode;
    end

    // ------------------------------------------------------------------------
    // Frame monitor
    // ------------------------------------------------------------------------
    int  clock_index     = 0;
    int  track_fall      = -10;
    bit  previous_track  = 1'b1;
    bit  previous_share  = 1'b1;
    bit  previous_valid  = 1'b0;
    bit  after_reset     = 1'b1;
    int  release_edges   = 0;
    int  frames          = 0;
    int  frames_of [4]   = '{0, 0, 0, 0};

    int  track_clocks;
    int  frame_clocks;
    int  sample_clock;
    bit  tail_bits [FRAME_LIMIT];
    bit  boost_bits [FRAME_LIMIT];
    int  tail_frames [4] = '{0, 0, 0, 0};
    int  steps;
    bit  first_step_ok;
    bit  step_clear [STEP_LIMIT];

    // last finished frame, for the stimulus
    logic [1:0] last_mode;
    int         last_track_clocks;
    int         last_tail_clocks;
    int         last_steps;
    int         last_strobes;
    real        last_input;

    task automatic clear_frame();
        track_clocks  = 0;
        frame_clocks  = 0;
        sample_clock  = -1;
        steps         = 0;
        strobes       = 0;
        first_step_ok = 1'b0;
    endtask

    initial clear_frame();

    // The reset forces the tracking state at once, so a pulse between two
    // rising edges must not read as the start of a frame.
    always @(negedge rst_n) begin
        reset_seen     = 1'b1;
        after_reset    = 1'b1;
        previous_track = 1'b1;
        previous_share = 1'b1;
        previous_valid = 1'b0;
        frame_mode     = MODE_10;
        clear_frame();
    end

    always @(posedge rst_n) release_edges = 0;

    function automatic void check_frame();
        logic [11:0] expected;
        int          trials;
        int          per_trial;
        int          track_wanted;
        int          steps_wanted;
        bit          levels_ok;
        bit          clears_ok;
        bit          tail_wanted;
        int          tail_wrong;
        int          boost_wrong;
        int          tail_clocks;
        int          first_wrong;
        int          offset;
        string       name;

        trials       = trial_count(frame_mode);
        per_trial    = steps_per_trial(frame_mode);
        track_wanted = track_clocks_of(frame_mode);
        steps_wanted = trials * per_trial;
        name         = name_of(frame_mode);
        expected     = reference_code(frame_mode);

        check(data === expected,
              $sformatf("%s result %0d, expected %0d (vhold %.6f Vref)", name, data, expected,
                        vhold));
        check(steps == steps_wanted, $sformatf("%0d steps in a %s frame", steps, name));
        check(strobes == trials, $sformatf("%0d strobes in a %s frame", strobes, name));

        // Every compared level is the trial level of the reference search.
        levels_ok = (strobes == trials);
        for (int i = 0; i < trials && i < strobes && i < STROBE_LIMIT; i++)
            if (strobe_levels[i] != reference_levels[i]) begin
                if (levels_ok)
                    $display("FAIL %0t: trial %0d compared %.6f Vref, reference %.6f Vref",
                             $realtime, i, strobe_levels[i], reference_levels[i]);
                levels_ok = 1'b0;
            end
        check(levels_ok, $sformatf("trial levels of a %s frame", name));

        // Ct is cleared in the first step of every trial and shared in the
        // others.
        clears_ok = 1'b1;
        for (int i = 0; i < steps && i < STEP_LIMIT; i++)
            if (step_clear[i] !== (i % per_trial == 0)) clears_ok = 1'b0;
        check(clears_ok, $sformatf("clear pattern of a %s frame", name));

        check(first_step_ok, "track falls one clock before the first reset clock");

        // The tail is on in the clock before the sample and in the sample
        // clock, then in both clocks of the last step of every trial. boost
        // follows it in a 12-bit frame and is low otherwise.
        tail_wrong  = 0;
        boost_wrong = 0;
        tail_clocks = 0;
        first_wrong = -1;
        for (int i = 0; i < frame_clocks && i < FRAME_LIMIT; i++) begin
            offset = i - sample_clock;
            if (offset == -1 || offset == 0)
                tail_wanted = 1'b1;
            else if (offset > 0 && offset <= 2 * steps_wanted)
                tail_wanted = ((offset - 1) / 2) % per_trial == per_trial - 1;
            else
                tail_wanted = 1'b0;
            if (tail_bits[i]) tail_clocks++;
            if (tail_bits[i] != tail_wanted) begin
                if (first_wrong < 0) first_wrong = offset;
                tail_wrong++;
            end
            if (boost_bits[i] != (tail_wanted && frame_mode == MODE_12)) boost_wrong++;
        end
        if (tail_wrong != 0)
            $display("FAIL %0t: bias_en wrong in %0d clocks of a %s frame, first at sample %+0d",
                     $realtime, tail_wrong, name, first_wrong);
        check(sample_clock > 0 && frame_clocks <= FRAME_LIMIT && tail_wrong == 0,
              $sformatf("bias_en timing of a %s frame", name));
        check(tail_clocks == tail_clocks_of(frame_mode),
              $sformatf("%0d tail clocks in a %s frame", tail_clocks, name));
        check(boost_wrong == 0,
              $sformatf("boost wrong in %0d clocks of a %s frame", boost_wrong, name));
        tail_frames[frame_mode]++;

        // The release passes a two-stage synchronizer ahead of the frame.
        if (after_reset)
            check(track_clocks >= track_wanted && track_clocks <= track_wanted + 2,
                  $sformatf("%0d track clocks in the first %s frame after reset",
                            track_clocks, name));
        else
            check(track_clocks == track_wanted,
                  $sformatf("%0d track clocks in a %s frame", track_clocks, name));

        frames_of[frame_mode]++;
        last_mode         = frame_mode;
        last_track_clocks = track_clocks;
        last_tail_clocks  = tail_clocks;
        last_steps        = steps;
        last_strobes      = strobes;
        last_input        = strobe_inputs[trials - 1];
    endfunction

    always @(posedge clk) begin
        #1;
        clock_index++;
        if (rst_n) begin
            release_edges++;
            if (previous_valid)
                check(!valid, "valid lasts one clock");

            if (valid) begin
                frames++;
                check_frame();
                clear_frame();
            end

            // The first frame after a release starts at the third rising edge.
            if ((track && !previous_track) || (after_reset && release_edges == 3)) begin
                frame_mode = kind_at_edge;
                if (track && !previous_track) after_reset = 1'b0;
            end
            if (track) track_clocks++;
            if (!track && previous_track) begin
                track_fall   = clock_index;
                sample_clock = frame_clocks;
            end
            if (frame_clocks < FRAME_LIMIT) begin
                tail_bits[frame_clocks]  = bias_en;
                boost_bits[frame_clocks] = boost;
            end
            frame_clocks++;
            if (!share && previous_share) begin
                if (steps == 0) first_step_ok = (clock_index == track_fall + 1);
                if (steps < STEP_LIMIT) step_clear[steps] = clear;
                steps++;
            end
        end
        previous_track = track;
        previous_share = share;
        previous_valid = valid;
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    // Every helper returns 2 ns after a rising edge, and a new input is
    // applied there, early in the frame's tracking. Rising edge k of the
    // frame then comes k clocks minus 2 ns later.
    task automatic await_result(input string when);
        bit seen;
        seen = 1'b0;
        for (int i = 0; i < RESULT_CLOCKS && !seen; i++) begin
            @(posedge clk);
            #2;
            seen = valid;
        end
        check(seen, $sformatf("a result within %0d clocks %s", RESULT_CLOCKS, when));
    endtask

    task automatic convert(input real v);
        vin = v;
        await_result($sformatf("of input %.6f Vref", v));
    endtask

    task automatic convert_to(input real v, input logic [11:0] code);
        convert(v);
        check(data === code, $sformatf("input %.6f Vref gave %0d, expected %0d", v, data, code));
    endtask

    // waits from a helper's return until the given time around rising edge k
    task automatic to_edge(input int k, input real offset);
        #(k * PERIOD - 2.0 + offset);
    endtask

    function automatic int last_clock_of(input logic [1:0] kind);
        case (kind)
            MODE_5:  return 15;
            MODE_12: return 95;
            default: return 63;
        endcase
    endfunction

    task automatic expect_tail_off(input string when);
        check(bias_en === 1'b0 && boost === 1'b0,
              $sformatf("bias_en %b and boost %b %s", bias_en, boost, when));
    endtask

    task automatic expect_tracking(input string when);
        check(track === 1'b1 && share === 1'b1 && clear === 1'b1 && cmp_en === 1'b0 &&
              w === 5'd0 && valid === 1'b0,
              $sformatf("tracking state %s", when));
    endtask

    // Asserts reset at a clock and phase of the frame that starts at the
    // last result, holds it for the given time and checks that the
    // interrupted frame gives no result.
    task automatic reset_in_frame(input int clock, input real phase, input real hold,
                                  input real v);
        int frames_before;
        vin = v;
        #(clock * PERIOD + phase - 2.0);
        frames_before = frames;
        rst_n = 1'b0;
        #1;
        expect_tracking($sformatf("1 ns into a reset at clock %0d", clock));
        expect_tail_off($sformatf("1 ns into a reset at clock %0d", clock));
        #(hold);
        expect_tracking($sformatf("at the end of a reset at clock %0d", clock));
        expect_tail_off($sformatf("at the end of a reset at clock %0d", clock));
        rst_n = 1'b1;
        convert(v);
        check(frames == frames_before + 1,
              $sformatf("no result from a frame reset at clock %0d", clock));
        check(last_mode == kind_of(mode) &&
              last_tail_clocks == tail_clocks_of(kind_of(mode)),
              $sformatf("%s frame with %0d tail clocks after a reset at clock %0d",
                        name_of(last_mode), last_tail_clocks, clock));
    endtask

    // Changes the mode inside a frame: that frame keeps its mode and the
    // next one takes the new mode.
    task automatic change_inside(input logic [1:0] from, input logic [1:0] to, input real v);
        string change;
        change = $sformatf("%b to %b", from, to);
        mode = from;
        convert(0.5);
        convert(0.5);
        vin = v;
        #(9 * PERIOD);
        mode = to;
        await_result($sformatf("after a change from %s", change));
        check(last_mode == kind_of(from),
              $sformatf("a frame finishes as %s after a change from %s inside it",
                        name_of(last_mode), change));
        convert(1.0 - v);
        check(last_mode == kind_of(to) &&
              last_track_clocks == track_clocks_of(kind_of(to)) &&
              last_steps == trial_count(kind_of(to)) * steps_per_trial(kind_of(to)) &&
              last_tail_clocks == tail_clocks_of(kind_of(to)),
              $sformatf("%s frame with %0d track clocks, %0d steps and %0d tail clocks after %s",
                        name_of(last_mode), last_track_clocks, last_steps, last_tail_clocks,
                        change));
    endtask

    // Changes the mode at the given time around rising edge k of a frame
    // and checks which of the next two frames takes it.
    task automatic change_near_end(input logic [1:0] from, input logic [1:0] to, input int k,
                                   input real offset, input bit taken);
        string change;
        change = $sformatf("%b to %b at edge %0d%+.0f ns", from, to, k, offset);
        mode = from;
        convert(0.3);
        convert(0.3);
        to_edge(k, offset);
        mode = to;
        await_result($sformatf("after a change from %s", change));
        check(last_mode == kind_of(from),
              $sformatf("a frame finishes as %s after a change from %s", name_of(last_mode),
                        change));
        convert(0.7);
        check(last_mode == (taken ? kind_of(to) : kind_of(from)),
              $sformatf("next frame %s after a change from %s", name_of(last_mode), change));
        convert(0.2);
        check(last_mode == kind_of(to),
              $sformatf("second frame %s after a change from %s", name_of(last_mode), change));
    endtask

    // Moves from one mode to another through a passing code, held from lead
    // ns before to lag ns after rising edge k of a frame, as when the two
    // bits change at different times.
    task automatic change_apart(input logic [1:0] from, input logic [1:0] between,
                                input logic [1:0] to, input int k, input real lead,
                                input real lag);
        string change;
        change = $sformatf("%b to %b through %b at edge %0d", from, to, between, k);
        mode = from;
        convert(0.4);
        convert(0.4);
        to_edge(k, -lead);
        mode = between;
        #(lead + lag);
        mode = to;
        await_result($sformatf("after a change from %s", change));
        check(last_mode == kind_of(from),
              $sformatf("a frame finishes as %s after a change from %s", name_of(last_mode),
                        change));
        convert(0.6);
        check(last_mode == kind_of(from) || last_mode == kind_of(to),
              $sformatf("next frame %s after a change from %s", name_of(last_mode), change));
        convert(0.35);
        check(last_mode == kind_of(to),
              $sformatf("second frame %s after a change from %s", name_of(last_mode), change));
    endtask

    // Converts with the hold node drifting by the given number of 12-bit LSB
    // over the 18 us from the first strobe to the last, and checks the code
    // against the input at the last strobe.
    task automatic convert_drifting(input real start, input real lsb_moved,
                                    input logic [11:0] code);
        drift = lsb_moved / 4096.0 / 18000.0;
        convert(start / 4096.0);
        check(data === code && last_strobes == 13 &&
              data === 12'(int'($floor(last_input * 4096.0))),
              $sformatf("input %.3f LSB drifting to %.3f LSB gave %0d, expected %0d",
                        start, last_input * 4096.0, data, code));
        drift = 0.0;
    endtask

    int     centres_10 [16] = '{0, 1, 15, 16, 31, 32, 33, 63, 64, 255, 511, 512, 513, 992,
                                1022, 1023};
    int     centres_12 [20] = '{0, 1, 2, 3, 4, 7, 8, 31, 127, 128, 1023, 1024, 2046, 2047,
                                2048, 2049, 4092, 4093, 4094, 4095};
    int     resets_10 [12]  = '{0, 5, 21, 22, 23, 24, 25, 26, 27, 40, 62, 63};
    int     resets_12 [16]  = '{0, 5, 15, 16, 17, 18, 19, 20, 22, 23, 24, 41, 60, 77, 94, 95};
    logic [1:0] codes [4]   = '{MODE_5, MODE_10, MODE_12, MODE_RESERVED};
    integer seed = 11;
    int     narrow_before;

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-on reset
        #40;
        rst_n = 1'b0;
        #(3 * PERIOD);
        expect_tracking("in the power-on reset");
        expect_tail_off("in the power-on reset");
        rst_n = 1'b1;

        // 10-bit codes
        foreach (centres_10[i]) convert_to(centre(centres_10[i], 10), justified(centres_10[i], 10));
        for (int i = 0; i < 16; i++) convert(centre($unsigned($random(seed)) % 1024, 10));
        convert(1.0 / 1024.0);
        convert(512.0 / 1024.0);
        convert(1023.0 / 1024.0);

        // 12-bit codes, the first frame after the change still 10-bit
        mode = MODE_12;
        convert_to(0.3, justified(307, 10));
        check(last_mode == MODE_10 && last_track_clocks == 23,
              "a mode change at the start of a frame waits for the next frame");
        foreach (centres_12[i]) convert_to(centre(centres_12[i], 12), justified(centres_12[i], 12));
        for (int i = 0; i < 16; i++) convert(centre($unsigned($random(seed)) % 4096, 12));
        convert(1.0 / 4096.0);
        convert(128.0 / 4096.0);
        convert(2048.0 / 4096.0);
        convert(4095.0 / 4096.0);

        // The hold node drifts up through the conversion, so the MSB is
        // rejected and the input ends above 2048 (or 1024), which only the
        // second weight-4 trial can reach.
        convert_drifting(2047.7, 1.3, 12'd2049);
        convert_drifting(1023.7, 1.3, 12'd1025);

        // The hold node drifts down, so the MSB's input is above 2048 (or
        // 1024) at its strobe and below it at the last. The lift of the
        // early trials rejects the MSB.
        convert_drifting(2048.6, -1.3, 12'd2047);
        convert_drifting(1024.6, -1.3, 12'd1023);

        // over-range, 12-bit
        convert_to(-0.2, 12'd0);
        convert_to(1.3, 12'd4095);
        convert_to(0.0, 12'd0);
        convert_to(1.0, 12'd4095);
        convert_to(-1.0e-6, 12'd0);
        convert_to(centre(4095, 12), 12'd4095);

        // 5-bit codes
        mode = MODE_5;
        convert(0.5);
        for (int k = 0; k < 32; k++) convert_to(centre(k, 5), justified(k, 5));
        for (int k = 0; k < 16; k++) convert((k[0] ? 31 - k / 2 : k / 2) / 32.0 + 0.01);
        convert(16.0 / 32.0);

        // over-range, 5-bit and 10-bit
        convert_to(-0.2, 12'd0);
        convert_to(1.3, justified(31, 5));
        convert_to(0.0, 12'd0);
        convert_to(1.0, justified(31, 5));
        mode = MODE_10;
        convert(0.2);
        convert_to(-0.2, 12'd0);
        convert_to(1.3, justified(1023, 10));
        convert_to(-1.0e-6, 12'd0);
        convert_to(1.0, justified(1023, 10));

        // The reserved code converts as 10-bit, and a change between it and
        // 01 leaves the frames as they are.
        mode = MODE_RESERVED;
        convert(0.5);
        foreach (centres_10[i])
            if (i % 4 == 1) convert_to(centre(centres_10[i], 10), justified(centres_10[i], 10));
        check(last_mode == MODE_10 && last_track_clocks == 23 && last_steps == 20,
              "the reserved mode converts as 10-bit");

        // every mode change inside a frame
        foreach (codes[i])
            foreach (codes[j])
                if (i != j) change_inside(codes[i], codes[j], 0.1 + 0.05 * (4 * i + j));

        // Changes near the end of a frame: a new mode needs the samples at
        // the two edges before the frame start.
        foreach (codes[i])
            foreach (codes[j])
                if (kind_of(codes[i]) != kind_of(codes[j])) begin
                    change_near_end(codes[i], codes[j], last_clock_of(kind_of(codes[i])) - 1,
                                    -10.0, 1'b1);
                    change_near_end(codes[i], codes[j], last_clock_of(kind_of(codes[i])) - 1,
                                    10.0, 1'b0);
                    change_near_end(codes[i], codes[j], last_clock_of(kind_of(codes[i])) + 1,
                                    -10.0, 1'b0);
                end

        // 01 to 10 and back with the bits a little apart, through 00 and
        // through 11, at every edge near the frame start: no 5-bit frame.
        narrow_before = frames_of[MODE_5];
        for (int k = 60; k <= 65; k++) begin
            change_apart(MODE_10, MODE_5, MODE_12, k, 60.0, 60.0);
            change_apart(MODE_10, MODE_RESERVED, MODE_12, k, 60.0, 60.0);
            change_apart(MODE_10, MODE_5, MODE_12, k, 200.0, 40.0);
        end
        for (int k = 92; k <= 97; k++) begin
            change_apart(MODE_12, MODE_5, MODE_10, k, 60.0, 60.0);
            change_apart(MODE_12, MODE_RESERVED, MODE_10, k, 60.0, 60.0);
            change_apart(MODE_12, MODE_5, MODE_10, k, 40.0, 200.0);
        end
        check(frames_of[MODE_5] == narrow_before,
              $sformatf("%0d 5-bit frames in changes between 01 and 10",
                        frames_of[MODE_5] - narrow_before));

        // reset at every clock of a 5-bit frame
        mode = MODE_5;
        convert(0.5);
        convert(0.5);
        for (int clock = 0; clock < 16; clock++)
            reset_in_frame(clock, clock[0] ? 190.0 : 60.0, 2 * PERIOD, (clock + 8.5) / 32.0);

        // reset at chosen clocks of a 10-bit frame
        mode = MODE_10;
        convert(0.5);
        convert(0.5);
        foreach (resets_10[i])
            reset_in_frame(resets_10[i], i[0] ? 190.0 : 60.0, 3 * PERIOD,
                           (resets_10[i] * 13 + 100.5) / 1024.0);

        // reset at chosen clocks of a 12-bit frame
        mode = MODE_12;
        convert(0.5);
        convert(0.5);
        foreach (resets_12[i])
            reset_in_frame(resets_12[i], i[0] ? 190.0 : 60.0, 3 * PERIOD,
                           (resets_12[i] * 41 + 200.5) / 4096.0);

        // short reset pulses, and a mode change inside a reset
        reset_in_frame(30, 140.0, 50.0, 0.33);
        mode = MODE_5;
        convert(0.5);
        reset_in_frame(7, 10.0, 50.0, 0.66);
        mode = MODE_10;
        convert(0.5);
        vin = 0.125;
        #(40 * PERIOD);
        rst_n = 1'b0;
        #(2 * PERIOD);
        mode = MODE_5;
        #(2 * PERIOD);
        rst_n = 1'b1;
        convert_to(0.8, justified(25, 5));
        check(last_mode == MODE_5, "a mode change during reset sets the first frame");
        check(last_tail_clocks == 12,
              $sformatf("%0d tail clocks in the first 5-bit frame after reset", last_tail_clocks));
        convert_to(0.8, justified(25, 5));
        vin = 0.125;
        #(5 * PERIOD);
        rst_n = 1'b0;
        #(2 * PERIOD);
        mode = MODE_12;
        #(2 * PERIOD);
        rst_n = 1'b1;
        convert_to(centre(3000, 12), 12'd3000);
        check(last_mode == MODE_12 && last_tail_clocks == 28,
              $sformatf("%s frame with %0d tail clocks first after a reset into 12-bit mode",
                        name_of(last_mode), last_tail_clocks));

        // rule summaries
        check(word_errors == 0,
              $sformatf("%0d changes of w off the falling edge of a reset clock", word_errors));
        check(clear_errors == 0,
              $sformatf("%0d changes of clear off the falling edge of a share clock",
                        clear_errors));
        check(rise_errors == 0,
              $sformatf("%0d changes of rising-edge outputs off the rising edge", rise_errors));
        check(strobe_errors == 0, $sformatf("%0d strobes in a reset clock", strobe_errors));
        check(tail_errors == 0 && tail_judged > clock_index / 2,
              $sformatf("%0d wrong clocks of bias_en in %0d judged", tail_errors, tail_judged));
        check(boost_errors == 0, $sformatf("%0d clocks with boost high and bias_en low",
                                           boost_errors));
        check(tail_frames[MODE_5] > 0 && tail_frames[MODE_10] > 0 && tail_frames[MODE_12] > 0,
              $sformatf("tail timing judged in %0d 5-bit, %0d 10-bit and %0d 12-bit frames",
                        tail_frames[MODE_5], tail_frames[MODE_10], tail_frames[MODE_12]));
        check(unknown_clocks == 0,
              $sformatf("%0d clock edges with an unknown output after reset", unknown_clocks));

        $display("logic bench: %0d results, %0d checks, %0d failed", frames, checks, failures);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // hang guard
    initial begin
        #(200.0e6);
        $fatal(1, "logic bench: time-out in simulated time after %0d checks", checks);
    end

endmodule
