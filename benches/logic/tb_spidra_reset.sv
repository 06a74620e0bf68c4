// ============================================================================
// tb_spidra_reset.sv  -  Unknown outputs of the SAR control logic after reset
// ============================================================================

`timescale 1ns/1ps

module tb_spidra_reset;

    localparam real PERIOD = 250.0;

    logic       clk  = 1'b0;
    logic       rst_n;
    logic       mode = 1'b1;
    logic       dout = 1'b0;
    logic       track, share, clear, cmp_en, bias_en, boost, valid;
    logic [4:0] w;
    logic [9:0] data;

    spidra_ctrl dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Comparator stand-in
    // ------------------------------------------------------------------------
    integer seed = 23;

    always @(negedge clk)
        if (cmp_en === 1'b1) dout <= #20 $random(seed) & 1;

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

    // ------------------------------------------------------------------------
    // Test sequence
    // ------------------------------------------------------------------------
    // rst_n starts unknown and every register of the logic with it, and the
    // clock runs for three edges before the first reset.
    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-on reset
        #(1.5 * PERIOD + 60);
        rst_n = 1'b0;
        #(4 * PERIOD);
        rst_n = 1'b1;

        // 10-bit frames, then 5-bit frames
        #(140 * PERIOD);
        mode = 1'b0;
        #(70 * PERIOD);

        // reset inside a 5-bit frame
        #(9 * PERIOD + 30);
        rst_n = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b1;
        #(40 * PERIOD);

        // reset inside a 10-bit frame
        mode = 1'b1;
        #(100 * PERIOD + 170);
        rst_n = 1'b0;
        #(2 * PERIOD);
        rst_n = 1'b1;
        #(140 * PERIOD);

        // short pulse between two edges
        #(20 * PERIOD + 140);
        rst_n = 1'b0;
        #50;
        rst_n = 1'b1;
        #(140 * PERIOD + 100);

        close_clock();
        $display("reset test: %0d clocks after the first reset, %0d results, %0d unknown",
                 clocks, results, unknown_outputs);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
