// ============================================================================
// spidra_ctrl.sv  -  Frame, step and trial sequencer of the SAR
// ============================================================================

`timescale 1ns/1ps

module spidra_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        dout,
    output logic        track,
    output logic        share,
    output logic        clear,
    output logic        cmp_en,
    output logic        bias_en,
    output logic        boost,
    output logic [4:0]  w,
    output logic [11:0] data,
    output logic        valid
);

    // ------------------------------------------------------------------------
    // Frame kinds, track clocks and last trials
    // ------------------------------------------------------------------------
    // The reserved mode 11 converts as 10-bit. A frame ends with the share
    // clock of its last trial's last step, after 16, 64 or 96 clocks.
    localparam logic [1:0] MODE_5  = 2'b00;
    localparam logic [1:0] MODE_10 = 2'b01;
    localparam logic [1:0] MODE_12 = 2'b10;

    localparam logic [6:0] TRACK_5  = 7'd5;
    localparam logic [6:0] TRACK_10 = 7'd23;
    localparam logic [6:0] TRACK_12 = 7'd17;
    localparam logic [3:0] LAST_5   = 4'd4;
    localparam logic [3:0] LAST_10  = 4'd9;
    localparam logic [3:0] LAST_12  = 4'd12;

    logic [1:0]  reset_sync;
    logic        run;
    logic [1:0]  mode_sample;
    logic [1:0]  mode_previous;
    logic        started;
    logic [1:0]  kind;
    logic        phase;
    logic [5:0]  pair;
    logic [6:0]  count;
    logic [1:0]  steps_left;
    logic [3:0]  trial;
    logic [12:0] partial;

    logic        mode_agreed;
    logic [1:0]  mode_wanted;
    logic        frame_end;
    logic [1:0]  kind_next;
    logic [6:0]  track_now;
    logic [3:0]  last_trial;
    logic [1:0]  first_now;
    logic        stepping;
    logic        last_step;
    logic        before_last;
    logic [6:0]  count_next;
    logic [6:0]  track_next;
    logic [6:0]  step_clock;
    logic        in_steps;
    logic        sample_next;
    logic [1:0]  first_step;
    logic [1:0]  steps_left_next;
    logic        trial_start;
    logic [3:0]  shift;
    logic [11:0] weight;
    logic [12:0] raised;
    logic [12:0] lift;
    logic [12:0] compared;
    logic [11:0] level;
    logic        kept;
    logic [12:0] decided;
    logic        tail_next;
    logic        result_enable;

    logic        even_clk;
    logic        pair_clk;
    logic        sar_clk;
    logic        event_clk;

    // ------------------------------------------------------------------------
    // Reset synchronizer and mode samples
    // ------------------------------------------------------------------------
    // Both are clocked at frame events only (event_clk), which run every clock
    // until the first frame after a reset has started. The two mode bits can
    // arrive a clock apart, so a new mode is taken only when the samples at
    // the starts of a frame's last two clocks agree. The mode samples have no
    // reset, so the first frame after a reset already has a settled mode.
    always_ff @(posedge event_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    always_ff @(posedge event_clk) begin
        mode_sample   <= mode;
        mode_previous <= mode_sample;
    end

    assign mode_agreed = mode_sample == mode_previous;
    assign mode_wanted = (mode_sample == 2'b11) ? MODE_10 : mode_sample;

    // ------------------------------------------------------------------------
    // Next clock decode
    // ------------------------------------------------------------------------
    always_comb
        case (kind)
            MODE_5: begin
                track_now  = TRACK_5;
                last_trial = LAST_5;
                first_now  = 2'd0;
            end
            MODE_12: begin
                track_now  = TRACK_12;
                last_trial = LAST_12;
                first_now  = 2'd2;
            end
            default: begin
                track_now  = TRACK_10;
                last_trial = LAST_10;
                first_now  = 2'd1;
            end
        endcase

    // count holds the clock of the frame up to the first reset clock. The
    // pairs then stop, so count alternates between the first reset clock and
    // the share clock after it, and the steps are followed by steps_left,
    // share and the trial number.
    assign count       = {pair, phase};
    assign stepping    = count > track_now;
    assign last_step   = stepping && trial == last_trial && steps_left == 2'd0;
    assign before_last = stepping && share &&
                         ((first_now == 2'd0) ? trial == last_trial - 4'd1 && steps_left == 2'd0
                                              : trial == last_trial && steps_left == 2'd1);

    assign frame_end  = !started || (last_step && share);
    assign kind_next  = (frame_end && mode_agreed) ? mode_wanted : kind;
    assign count_next = frame_end ? 7'd0 : stepping ? {pair, !phase} : count + 7'd1;

    always_comb
        case (kind_next)
            MODE_5: begin
                track_next = TRACK_5;
                first_step = 2'd0;
            end
            MODE_12: begin
                track_next = TRACK_12;
                first_step = 2'd2;
            end
            default: begin
                track_next = TRACK_10;
                first_step = 2'd1;
            end
        endcase

    assign sample_next = count_next == track_next;
    assign in_steps    = count_next > track_next;
    assign step_clock  = count_next - track_next - 7'd1;

    // steps_left counts the steps of a trial still to come, so it is zero in
    // the compared step, which applies the upper word. The sample clock reads
    // as zero too, so that the first reset clock starts a trial.
    assign steps_left_next = !in_steps            ? 2'd0 :
                             step_clock[0]        ? steps_left :
                             steps_left == 2'd0   ? first_step :
                                                    steps_left - 2'd1;

    assign trial_start = in_steps && !step_clock[0] && steps_left == 2'd0;

    // The comparator tail is on in the last track clock and the sample clock,
    // and in the reset and share clocks of every compared step, so the input
    // pair is in its decision state at the sampling edge and at each strobe.
    assign tail_next = count_next == track_next - 7'd1 || sample_next ||
                       (in_steps && steps_left_next == 2'd0);

    // ------------------------------------------------------------------------
    // Trial weights and levels, in 12-bit LSB
    // ------------------------------------------------------------------------
    // The 12-bit search takes the weight-4 trial twice, so trials 10 to 12
    // weigh 4, 2 and 1. Trial 15 stands before the first trial and weighs 0.
    // Trials 0 to 9 compare 2 LSB above their level and add only their
    // weight, so the three trials after them can correct a hold node that
    // rises or falls by up to 2 LSB before them. Without the lift a weight
    // kept early stays kept when the held value later falls.
    assign shift    = (kind == MODE_12 && trial >= 4'd10) ? trial - 4'd1 : trial;
    assign weight   = 12'h800 >> shift;
    assign lift     = (kind == MODE_12 && trial <= 4'd9) ? 13'd2 : 13'd0;
    assign raised   = partial + {1'b0, weight};
    assign compared = raised + lift;
    assign level    = compared[12] ? 12'hfff : compared[11:0];

    assign kept    = cmp_en && dout;
    assign decided = kept ? raised : partial;

    // ------------------------------------------------------------------------
    // Clock gates
    // ------------------------------------------------------------------------
    // Most registers change only at the start of an even clock of the frame,
    // where every step's reset clock and the frame itself begin, so they run
    // on even_clk, and the pairs of count run on pair_clk until the steps
    // begin. The SAR register changes at a trial start and at a frame end,
    // and the result, track, valid and the mode samples at a few frame
    // events. Only phase, share, cmp_en and clear see every clock.
    assign result_enable = started && frame_end;

    spidra_clock_gate even_gate (
        .clk       (clk),
        .enable    (phase),
        .gated_clk (even_clk)
    );

    spidra_clock_gate pair_gate (
        .clk       (clk),
        .enable    ((phase && !stepping) || frame_end),
        .gated_clk (pair_clk)
    );

    spidra_clock_gate sar_gate (
        .clk       (clk),
        .enable    (frame_end || trial_start),
        .gated_clk (sar_clk)
    );

    spidra_clock_gate event_gate (
        .clk       (clk),
        .enable    (frame_end || valid || sample_next || before_last ||
                    (last_step && !share)),
        .gated_clk (event_clk)
    );

    // ------------------------------------------------------------------------
    // Every rising edge: phase, share, cmp_en
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            phase  <= 1'b0;
            share  <= 1'b1;
            cmp_en <= 1'b0;
        end else begin
            phase  <= count_next[0];
            share  <= !in_steps || step_clock[0];
            cmp_en <= in_steps && step_clock[0] && steps_left_next == 2'd0;
        end
    end

    // ------------------------------------------------------------------------
    // Even clocks: step count, tail and the pairs of count
    // ------------------------------------------------------------------------
    always_ff @(posedge even_clk or negedge run) begin
        if (!run) begin
            steps_left <= 2'd0;
            bias_en    <= 1'b0;
            boost      <= 1'b0;
        end else begin
            steps_left <= steps_left_next;
            bias_en    <= tail_next;
            boost      <= tail_next && kind_next == MODE_12;
        end
    end

    always_ff @(posedge pair_clk or negedge run)
        if (!run) pair <= 6'd0;
        else      pair <= count_next[6:1];

    // ------------------------------------------------------------------------
    // Trial starts: SAR register and frame kind
    // ------------------------------------------------------------------------
    // The sum of kept weights never falls below zero, so only the top of the
    // range is clipped.
    always_ff @(posedge sar_clk or negedge run) begin
        if (!run) begin
            started <= 1'b0;
            kind    <= MODE_10;
            trial   <= 4'd15;
            partial <= 13'd0;
        end else if (frame_end) begin
            started <= 1'b1;
            kind    <= kind_next;
            trial   <= 4'd15;
            partial <= 13'd0;
        end else begin
            trial   <= trial + 4'd1;
            partial <= decided;
        end
    end

    // ------------------------------------------------------------------------
    // Frame events: track, valid, result
    // ------------------------------------------------------------------------
    always_ff @(posedge event_clk or negedge run) begin
        if (!run) begin
            track <= 1'b1;
            valid <= 1'b0;
            data  <= 12'd0;
        end else begin
            track <= count_next < track_next;
            valid <= result_enable;
            if (result_enable)
                data <= decided[12] ? 12'hfff : decided[11:0];
        end
    end

    // ------------------------------------------------------------------------
    // Falling edge: word and clear
    // ------------------------------------------------------------------------
    // The word is loaded in the middle of the reset clock while the drivers
    // are disabled, and clear for the next step in the middle of the share
    // clock, so neither moves with share. No reset clock follows the last
    // step, so the word returns to zero in the first track clock instead.
    // Reset clocks and the first track clock are even, so w is loaded at
    // the falling edges of even_clk.
    always_ff @(negedge even_clk or negedge run) begin
        if (!run) begin
            w <= 5'd0;
        end else if (track) begin
            w <= 5'd0;
        end else if (!share) begin
            case (steps_left)
                2'd0:    w <= level[11:7];
                2'd1:    w <= level[6:2];
                default: w <= {level[1:0], 3'b000};
            endcase
        end
    end

    always_ff @(negedge clk or negedge run) begin
        if (!run)       clear <= 1'b1;
        else if (track) clear <= 1'b1;
        else if (share) clear <= steps_left == 2'd0;
    end

endmodule

// ----------------------------------------------------------------------------
// Clock gate, the library's latch-based cell or its behaviour in simulation
// ----------------------------------------------------------------------------
module spidra_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );
`else
    logic enable_held;

    always_latch
        if (!clk) enable_held <= enable;

    assign gated_clk = clk && enable_held;
`endif

endmodule
