// ============================================================================
// tb_spidra_reset.sv  -  Unknown outputs of the SAR control logic after reset
// ============================================================================

`timescale 1ns/1ps

module tb_spidra_reset;

    localparam real PERIOD = 250.0;

    logic        clk  = 1'b0;
    logic        rst_n;
    logic [1:0]  mode = 2'b01;
    logic        dout = 1'b0;
    logic        track, share, clear, cmp_en, bias_en, boost, valid;
    logic [4:0]  w;
    logic [11:0] data;

    spidra_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    `include "spidra_converter.svh"

    // ------------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------------
    // Every result brings a new input drawn from below zero to above full
    // scale, so the codes reach both clipped ends.
    integer seed = 23;

    always @(posedge valid) vin = ($unsigned($random(seed)) % 1400) / 1000.0 - 0.2;

    // ------------------------------------------------------------------------
    // Unknown outputs, counted by clock
    // ------------------------------------------------------------------------
    // A clock runs from one rising edge to the next. It is counted when an
    // output is x or z 1 ns after either edge or takes such a value at any
    // time within it. $isunknown is not used, because Icarus 13 reads it as
    // true in a condition whenever its argument is a concatenation.
    bit applied         = 1'b0;
    bit unknown_now     = 1'b0;
    int clocks          = 0;
    int unknown_outputs = 0;
    int results         = 0;

    function automatic bit outputs_unknown();
        return (^{track, share, clear, cmp_en, bias_en, boost, w, data, valid}) === 1'bx;
    endfunction

    function automatic void report_unknown(input string when);
        if (!unknown_now && unknown_outputs == 0)
            $display({"UNKNOWN %0t, %s: track %b share %b clear %b cmp_en %b bias_en %b ",
                      "boost %b w %b data %b valid %b"}, $realtime, when, track, share, clear,
                     cmp_en, bias_en, boost, w, data, valid);
        unknown_now = 1'b1;
    endfunction

    always @(negedge rst_n) applied = 1'b1;

    always @(track or share or clear or cmp_en or bias_en or boost or w or data or valid)
        if (applied && outputs_unknown()) report_unknown("on a change");

    always @(clk) begin
        #1;
        if (applied && outputs_unknown()) report_unknown("1 ns after a clock edge");
    end

    task automatic close_clock();
        if (applied) begin
            clocks++;
            if (unknown_now) unknown_outputs++;
        end
        unknown_now = 1'b0;
    endtask

    always @(posedge clk) close_clock();

    always @(posedge valid) results++;

    logic [1:0] codes [4] = '{2'b00, 2'b01, 2'b10, 2'b11};

    task automatic pulse_reset(input real hold);
        rst_n = 1'b0;
        #(hold);
        rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    // rst_n starts unknown and every register of the logic with it, and the
    // clock runs for three edges before the first reset.
    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-on reset
        #(1.5 * PERIOD + 60);
        pulse_reset(4 * PERIOD);

        // 10-bit, 5-bit, 12-bit and reserved-code frames, with the hold node
        // drifting by 1.3 LSB through each 12-bit conversion
        #(140 * PERIOD);
        mode = 2'b00;
        #(70 * PERIOD);
        mode = 2'b10;
        drift = 1.3 / 4096.0 / 18000.0;
        #(300 * PERIOD);
        drift = 0.0;
        mode = 2'b11;
        #(140 * PERIOD);

        // every change between two mode codes, each held for a frame or more
        foreach (codes[i])
            foreach (codes[j])
                if (i != j) begin
                    mode = codes[i];
                    #(110 * PERIOD + 13 * i + 29 * j);
                    mode = codes[j];
                    #(110 * PERIOD);
                end

        // 01 to 10 through 00 and back through 11, each bit a clock apart
        mode = 2'b01;
        #(140 * PERIOD + 30);
        mode = 2'b00;
        #(PERIOD);
        mode = 2'b10;
        #(200 * PERIOD);
        mode = 2'b11;
        #(PERIOD);
        mode = 2'b01;
        #(140 * PERIOD);

        // reset inside a 5-bit frame
        mode = 2'b00;
        #(40 * PERIOD + 30);
        pulse_reset(3 * PERIOD);
        #(40 * PERIOD);

        // reset inside a 10-bit frame
        mode = 2'b01;
        #(100 * PERIOD + 170);
        pulse_reset(2 * PERIOD);
        #(140 * PERIOD);

        // reset inside a 12-bit frame, a mode change within it
        mode = 2'b10;
        #(150 * PERIOD + 90);
        pulse_reset(PERIOD);
        #(60 * PERIOD + 20);
        rst_n = 1'b0;
        #(PERIOD);
        mode = 2'b00;
        #(PERIOD);
        mode = 2'b10;
        #(PERIOD);
        rst_n = 1'b1;
        #(200 * PERIOD);

        // short pulse between two edges
        #(20 * PERIOD + 140);
        pulse_reset(50);
        #(200 * PERIOD + 100);

        close_clock();
        $display("reset test: %0d clocks after the first reset, %0d results, %0d unknown",
                 clocks, results, unknown_outputs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
