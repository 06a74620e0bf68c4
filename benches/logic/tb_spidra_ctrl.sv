// ============================================================================
// tb_spidra_ctrl.sv  -  Self-checking bench of the SAR control logic
// ============================================================================

`timescale 1ns/1ps

module tb_spidra_ctrl;

    localparam real PERIOD        = 250.0;
    localparam int  RESULT_CLOCKS = 140;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       mode  = 1'b1;
    logic       dout  = 1'b0;
    logic       track, share, clear, cmp_en, valid;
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

    always @(share or track or cmp_en or valid or data)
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
        if (reset_seen && (^{track, share, clear, cmp_en, w, data, valid}) === 1'bx) begin
            if (unknown_clocks == 0)
                $display("FAIL %0t: unknown output (%b %b %b %b %b %b %b)", $realtime,
                         track, share, clear, cmp_en, w, data, valid);
            unknown_clocks++;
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
    int         steps;
    int         strobes;
    bit         first_step_ok;
    bit         step_clear [20];
    real        strobe_levels [10];

    // last finished frame, for the stimulus
    bit         last_mode;
    int         last_track_clocks;
    int         last_steps;

    task automatic clear_frame();
        track_clocks  = 0;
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
            if (!track && previous_track) track_fall = clock_index;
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
        #(hold);
        expect_tracking($sformatf("at the end of a reset at clock %0d", clock));
        rst_n = 1'b1;
        convert(v);
        check(frames == frames_before + 1,
              $sformatf("no result from a frame reset at clock %0d", clock));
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
