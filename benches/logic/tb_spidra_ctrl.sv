// ============================================================================
// tb_spidra_ctrl.sv  -  Self-checking bench of the SAR control logic
// ============================================================================

`timescale 1ns/1ps

module tb_spidra_ctrl;

    localparam real PERIOD        = 250.0;
    localparam int  RESULT_CLOCKS = 140;
    localparam int  FRAME_LIMIT   = 128;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode  = 1'b1;
    logic       dout  = 1'b0;
    logic       track, share, clear, cmp_en, bias_en, boost, valid;
    logic [4:0] w;
    logic [9:0] data;

    spidra_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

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
    // Behavioural DAC, hold and comparator
    // ------------------------------------------------------------------------
    // Levels are in units of Vref. A step grounds vdac, and Ct too when clear
    // is high, then shares the word and Ct's charge over the 32 units.
    function automatic real step_level(input int word, input real held);
        return (word + held) / 32.0;
    endfunction

    real vin   = 0.0;
    real vhold = 0.0;
    real vdac  = 0.0;
    real vct   = 0.0;

    always @(negedge track) vhold = vin;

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

    always @(negedge clk)
        if (cmp_en) dout <= #20 (vhold > vdac);

    // ------------------------------------------------------------------------
    // Reference search on the same levels
    // ------------------------------------------------------------------------
    real reference_levels [10];

    function automatic real trial_level(input logic [9:0] trial, input bit wide);
        if (wide) return step_level(trial[9:5], step_level(trial[4:0], 0.0));
        return step_level(trial[9:5], 0.0);
    endfunction

    function automatic logic [9:0] reference_code(input real v, input bit wide);
        logic [9:0] code;
        logic [9:0] trial;
        int         index;
        code  = 10'd0;
        index = 0;
        for (int b = 9; b >= (wide ? 0 : 5); b--) begin
            trial = code | (10'd1 << b);
            reference_levels[index] = trial_level(trial, wide);
            if (v > reference_levels[index]) code = trial;
            index++;
        end
        return code;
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
    // track between edges.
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
            if (boost !== 1'b0) begin
                if (boost_errors == 0)
                    $display("FAIL %0t: boost %b in the 10-bit or 5-bit mode", $realtime, boost);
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
    // Frame monitor
    // ------------------------------------------------------------------------
    int         clock_index     = 0;
    int         track_fall      = -10;
    bit         previous_track  = 1'b1;
    bit         previous_share  = 1'b1;
    bit         previous_valid  = 1'b0;
    bit         frame_mode      = 1'b1;
    bit         after_reset     = 1'b1;
    int         frames          = 0;

    int         track_clocks;
    int         frame_clocks;
    int         sample_clock;
    bit         tail_bits [FRAME_LIMIT];
    int         tail_frames [2] = '{0, 0};
    int         steps;
    int         strobes;
    bit         first_step_ok;
    bit         step_clear [20];
    real        strobe_levels [10];

    // last finished frame, for the stimulus
    bit         last_mode;
    int         last_track_clocks;
    int         last_tail_clocks;
    int         last_steps;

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
        clear_frame();
    end

    always @(posedge rst_n) frame_mode = mode;

    always @(negedge clk)
        if (rst_n && cmp_en) begin
            if (strobes < 10) strobe_levels[strobes] = vdac;
            strobes++;
        end

    function automatic void check_frame();
        logic [9:0] expected;
        int         bits;
        int         track_wanted;
        bit         levels_ok;
        bit         clears_ok;
        bit         tail_wanted;
        int         tail_wrong;
        int         tail_clocks;
        int         first_wrong;
        int         offset;
        string      name;

        bits         = frame_mode ? 10 : 5;
        track_wanted = frame_mode ? 23 : 5;
        name         = frame_mode ? "10-bit" : "5-bit";
        expected     = reference_code(vhold, frame_mode);

        check(data === expected,
              $sformatf("%s code %0d, expected %0d (vhold %.6f Vref)", name,
                        frame_mode ? data : data >> 5,
                        frame_mode ? expected : expected >> 5, vhold));
        if (!frame_mode)
            check(data[4:0] === 5'd0, $sformatf("5-bit result with data[4:0] %b", data[4:0]));

        check(steps == (frame_mode ? 20 : 5),
              $sformatf("%0d steps in a %s frame", steps, name));
        check(strobes == bits, $sformatf("%0d strobes in a %s frame", strobes, name));

        // Every compared level is the trial level of the reference search.
        levels_ok = (strobes == bits);
        for (int i = 0; i < bits && i < strobes && i < 10; i++)
            if (strobe_levels[i] != reference_levels[i]) begin
                if (levels_ok)
                    $display("FAIL %0t: trial %0d compared %.6f Vref, reference %.6f Vref",
                             $realtime, i, strobe_levels[i], reference_levels[i]);
                levels_ok = 1'b0;
            end
        check(levels_ok, $sformatf("trial levels of a %s frame", name));

        // Ct is cleared in the first step of a 10-bit trial and shared in the
        // second, and cleared in every 5-bit step.
        clears_ok = 1'b1;
        for (int i = 0; i < steps && i < 20; i++)
            if (step_clear[i] !== (frame_mode ? !i[0] : 1'b1)) clears_ok = 1'b0;
        check(clears_ok, $sformatf("clear pattern of a %s frame", name));

        check(first_step_ok, "track falls one clock before the first reset clock");

        // The tail is on in the clock before the sample and in the sample
        // clock, then in clocks 3 and 4 of every four after the sample in a
        // 10-bit frame (the second step of each trial) and in every step clock
        // of a 5-bit frame.
        tail_wrong  = 0;
        tail_clocks = 0;
        first_wrong = -1;
        for (int i = 0; i < frame_clocks && i < FRAME_LIMIT; i++) begin
            offset = i - sample_clock;
            if (offset == -1 || offset == 0)
                tail_wanted = 1'b1;
            else if (offset > 0 && offset <= (frame_mode ? 40 : 10))
                tail_wanted = !frame_mode || offset % 4 == 3 || offset % 4 == 0;
            else
                tail_wanted = 1'b0;
            if (tail_bits[i]) tail_clocks++;
            if (tail_bits[i] != tail_wanted) begin
                if (first_wrong < 0) first_wrong = offset;
                tail_wrong++;
            end
        end
        if (tail_wrong != 0)
            $display("FAIL %0t: bias_en wrong in %0d clocks of a %s frame, first at sample %+0d",
                     $realtime, tail_wrong, name, first_wrong);
        check(sample_clock > 0 && frame_clocks <= FRAME_LIMIT && tail_wrong == 0,
              $sformatf("bias_en timing of a %s frame", name));
        check(tail_clocks == (frame_mode ? 22 : 12),
              $sformatf("%0d tail clocks in a %s frame", tail_clocks, name));
        tail_frames[frame_mode]++;

        // The release passes a two-stage synchronizer ahead of the frame.
        if (after_reset)
            check(track_clocks >= track_wanted && track_clocks <= track_wanted + 2,
                  $sformatf("%0d track clocks in the first %s frame after reset",
                            track_clocks, name));
        else
            check(track_clocks == track_wanted,
                  $sformatf("%0d track clocks in a %s frame", track_clocks, name));

        last_mode         = frame_mode;
        last_track_clocks = track_clocks;
        last_tail_clocks  = tail_clocks;
        last_steps        = steps;
    endfunction

    always @(posedge clk) begin
        #1;
        clock_index++;
        if (rst_n) begin
            if (previous_valid)
                check(!valid, "valid lasts one clock");

            if (valid) begin
                frames++;
                check_frame();
                clear_frame();
            end

            if (track && !previous_track) begin
                frame_mode  = mode;
                after_reset = 1'b0;
            end
            if (track) track_clocks++;
            if (!track && previous_track) begin
                track_fall   = clock_index;
                sample_clock = frame_clocks;
            end
            if (frame_clocks < FRAME_LIMIT) tail_bits[frame_clocks] = bias_en;
            frame_clocks++;
            if (!share && previous_share) begin
                if (steps == 0) first_step_ok = (clock_index == track_fall + 1);
                if (steps < 20) step_clear[steps] = clear;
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
    // applied there, early in the frame's tracking.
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

    task automatic convert_to(input real v, input logic [9:0] code);
        convert(v);
        check(data === code, $sformatf("input %.6f Vref gave %0d, expected %0d", v, data, code));
    endtask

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
        check(last_tail_clocks == (mode ? 22 : 12),
              $sformatf("%0d tail clocks in the first frame after a reset at clock %0d",
                        last_tail_clocks, clock));
    endtask

    int centres [16] = '{0, 1, 15, 16, 31, 32, 33, 63, 64, 255, 511, 512, 513, 992, 1022, 1023};
    int wide_resets [12] = '{0, 5, 21, 22, 23, 24, 25, 26, 27, 40, 62, 63};
    integer seed = 11;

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
        foreach (centres[i]) convert_to((centres[i] + 0.5) / 1024.0, 10'(centres[i]));
        for (int i = 0; i < 16; i++) convert(($unsigned($random(seed)) % 1024 + 0.5) / 1024.0);
        convert(1.0 / 1024.0);
        convert(512.0 / 1024.0);
        convert(1023.0 / 1024.0);

        // 5-bit codes, the first frame after the change still 10-bit
        mode = 1'b0;
        convert_to(0.3, 10'd307);
        check(last_mode == 1'b1 && last_track_clocks == 23,
              "a mode change at the start of a frame waits for the next frame");
        for (int k = 0; k < 32; k++) convert_to((k + 0.5) / 32.0, 10'(k << 5));
        for (int k = 0; k < 16; k++) convert((k[0] ? 31 - k / 2 : k / 2) / 32.0 + 0.01);
        convert(16.0 / 32.0);

        // mode change inside a 5-bit frame
        vin = 0.7;
        #(7 * PERIOD);
        mode = 1'b1;
        await_result("after a change to 10-bit mode");
        check(last_mode == 1'b0 && data === 10'(22 << 5),
              "a 5-bit frame finishes in 5-bit mode after a change to 10-bit mode");
        convert_to((700 + 0.5) / 1024.0, 10'd700);
        check(last_mode == 1'b1 && last_track_clocks == 23 && last_steps == 20,
              $sformatf("%0d track clocks and %0d steps after a change to 10-bit mode",
                        last_track_clocks, last_steps));
        check(last_tail_clocks == 22,
              $sformatf("%0d tail clocks after a change to 10-bit mode", last_tail_clocks));

        // mode change inside a 10-bit frame
        vin = (300 + 0.5) / 1024.0;
        #(30 * PERIOD);
        mode = 1'b0;
        await_result("after a change to 5-bit mode");
        check(last_mode == 1'b1 && data === 10'd300,
              "a 10-bit frame finishes in 10-bit mode after a change to 5-bit mode");
        convert_to((9 + 0.5) / 32.0, 10'(9 << 5));
        check(last_mode == 1'b0 && last_track_clocks == 5 && last_steps == 5,
              $sformatf("%0d track clocks and %0d steps after a change to 5-bit mode",
                        last_track_clocks, last_steps));
        check(last_tail_clocks == 12,
              $sformatf("%0d tail clocks after a change to 5-bit mode", last_tail_clocks));

        // mode change in the last clock of a frame, both ways
        vin = 0.4;
        #(15 * PERIOD + PERIOD - 12.0);
        mode = 1'b1;
        await_result("after a change in the last clock of a 5-bit frame");
        check(last_mode == 1'b0, "a 5-bit frame keeps its mode through its last clock");
        convert(0.6);
        check(last_mode == 1'b1 && last_track_clocks == 23,
              "a change in the last clock of a 5-bit frame sets the next frame");
        vin = 0.45;
        #(63 * PERIOD + PERIOD - 12.0);
        mode = 1'b0;
        await_result("after a change in the last clock of a 10-bit frame");
        check(last_mode == 1'b1, "a 10-bit frame keeps its mode through its last clock");
        convert(0.55);
        check(last_mode == 1'b0 && last_track_clocks == 5,
              "a change in the last clock of a 10-bit frame sets the next frame");

        // over-range, both modes
        convert_to(-0.2, 10'd0);
        convert_to(1.3, 10'(31 << 5));
        convert_to(0.0, 10'd0);
        convert_to(1.0, 10'(31 << 5));
        mode = 1'b1;
        convert(0.2);
        convert_to(-0.2, 10'd0);
        convert_to(1.3, 10'd1023);
        convert_to(-1.0e-6, 10'd0);
        convert_to(1.0, 10'd1023);

        // reset at every clock of a 5-bit frame
        mode = 1'b0;
        convert(0.5);
        convert(0.5);
        for (int clock = 0; clock < 16; clock++)
            reset_in_frame(clock, clock[0] ? 190.0 : 60.0, 2 * PERIOD, (clock + 8.5) / 32.0);

        // reset at chosen clocks of a 10-bit frame
        mode = 1'b1;
        convert(0.5);
        convert(0.5);
        foreach (wide_resets[i])
            reset_in_frame(wide_resets[i], i[0] ? 190.0 : 60.0, 3 * PERIOD,
                           (wide_resets[i] * 13 + 100.5) / 1024.0);

        // short reset pulses, and a mode change inside a reset
        reset_in_frame(30, 140.0, 50.0, 0.33);
        mode = 1'b0;
        convert(0.5);
        reset_in_frame(7, 10.0, 50.0, 0.66);
        mode = 1'b1;
        convert(0.5);
        vin = 0.125;
        #(40 * PERIOD);
        rst_n = 1'b0;
        #(2 * PERIOD);
        mode = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        convert_to(0.8, 10'(25 << 5));
        check(last_mode == 1'b0, "a mode change during reset sets the first frame");
        check(last_tail_clocks == 12,
              $sformatf("%0d tail clocks in the first 5-bit frame after reset", last_tail_clocks));
        convert_to(0.8, 10'(25 << 5));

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
        check(boost_errors == 0, $sformatf("%0d clocks with boost high", boost_errors));
        check(tail_frames[0] > 0 && tail_frames[1] > 0,
              $sformatf("tail timing judged in %0d 5-bit and %0d 10-bit frames",
                        tail_frames[0], tail_frames[1]));
        check(unknown_clocks == 0,
              $sformatf("%0d clock edges with an unknown output after reset", unknown_clocks));

        $display("logic bench: %0d results, %0d checks, %0d failed", frames, checks, failures);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // hang guard
    initial begin
        #(50.0e6);
        $fatal(1, "logic bench: time-out in simulated time after %0d checks", checks);
    end

endmodule
