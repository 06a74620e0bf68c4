// ============================================================================
// spidra_ctrl.sv  -  Frame, step and trial sequencer of the SAR
// ============================================================================

`timescale 1ns/1ps

module spidra_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       dout,
    output logic       track,
    output logic       share,
    output logic       clear,
    output logic       cmp_en,
    output logic       bias_en,
    output logic       boost,
    output logic [4:0] w,
    output logic [9:0] data,
    output logic       valid
);

    // ------------------------------------------------------------------------
    // Frame lengths in clocks
    // ------------------------------------------------------------------------
    localparam logic [5:0] TRACK_WIDE   = 6'd23;
    localparam logic [5:0] TRACK_NARROW = 6'd5;
    localparam logic [5:0] LAST_WIDE    = 6'd63;
    localparam logic [5:0] LAST_NARROW  = 6'd15;

    logic [1:0] reset_sync;
    logic       run;
    logic       started;
    logic       wide;
    logic [5:0] count;
    logic [9:0] code;
    logic [9:0] trial;

    logic       frame_end;
    logic       wide_next;
    logic [5:0] count_next;
    logic [5:0] track_next;
    logic [5:0] step_clock;
    logic       in_steps;
    logic       trial_start;
    logic [9:0] decided;
    logic [9:0] trial_next;
    logic [5:0] track_now;
    logic [5:0] step_now;
    logic       tail_next;
    logic       boost_next;

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run = reset_sync[1];

    // ------------------------------------------------------------------------
    // Next clock decode
    // ------------------------------------------------------------------------
    assign frame_end  = !started || count == (wide ? LAST_WIDE : LAST_NARROW);
    assign wide_next  = frame_end ? mode : wide;
    assign count_next = frame_end ? 6'd0 : count + 6'd1;
    assign track_next = wide_next ? TRACK_WIDE : TRACK_NARROW;
    assign in_steps   = count_next > track_next;
    assign step_clock = count_next - track_next - 6'd1;

    // A trial begins with the reset clock of its first step, which is every
    // second step in the wide frame and every step in the narrow one.
    assign trial_start = in_steps && !step_clock[0] && (!wide_next || !step_clock[1]);

    assign decided    = (cmp_en && !dout) ? (code & ~trial) : code;
    assign trial_next = (trial == 10'd0) ? 10'b10_0000_0000 : (trial >> 1);

    // The comparator tail is on in the last track clock and the sample clock,
    // and in the reset and share clocks of every compared step, so the input
    // pair is in its decision state at the sampling edge and at each strobe.
    assign tail_next  = count_next == track_next - 6'd1 || count_next == track_next ||
                        (in_steps && (!wide_next || step_clock[1]));

    // Only the 12-bit mode raises the tail current, so boost stays low in the
    // 10-bit and 5-bit modes.
    assign boost_next = 1'b0;

    // ------------------------------------------------------------------------
    // Rising edge: frame counter, SAR register, share, track, cmp_en, tail
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            started <= 1'b0;
            wide    <= 1'b1;
            count   <= 6'd0;
            code    <= 10'd0;
            trial   <= 10'd0;
            track   <= 1'b1;
            share   <= 1'b1;
            cmp_en  <= 1'b0;
            bias_en <= 1'b0;
            boost   <= 1'b0;
            data    <= 10'd0;
            valid   <= 1'b0;
        end else begin
            started <= 1'b1;
            wide    <= wide_next;
            count   <= count_next;
            track   <= count_next < track_next;
            share   <= !in_steps || step_clock[0];
            cmp_en  <= in_steps && step_clock[0] && (!wide_next || step_clock[1]);
            bias_en <= tail_next;
            boost   <= boost_next;
            valid   <= started && frame_end;

            if (started && frame_end)
                data <= decided;

            if (frame_end) begin
                code  <= 10'd0;
                trial <= 10'd0;
            end else if (trial_start) begin
                code  <= decided | trial_next;
                trial <= trial_next;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Falling edge: word and clear
    // ------------------------------------------------------------------------
    // The word is loaded in the middle of the reset clock while the drivers
    // are disabled, and clear for the next step in the middle of the share
    // clock, so neither moves with share. No reset clock follows the last
    // step, so the word returns to zero in the first track clock instead.
    assign track_now = wide ? TRACK_WIDE : TRACK_NARROW;
    assign step_now  = count - track_now - 6'd1;

    always_ff @(negedge clk or negedge run) begin
        if (!run) begin
            w     <= 5'd0;
            clear <= 1'b1;
        end else if (count < track_now) begin
            w     <= 5'd0;
            clear <= 1'b1;
        end else if (count == track_now) begin
            clear <= 1'b1;
        end else if (!step_now[0]) begin
            w     <= (wide && !step_now[1]) ? code[4:0] : code[9:5];
        end else begin
            clear <= !wide || step_now[1];
        end
    end

endmodule
