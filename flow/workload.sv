// ============================================================================
// workload.sv  -  10-bit conversion workload of the routed netlist
// ============================================================================

`timescale 1ns/1ps

module workload;

    localparam real PERIOD = 250.0;
    localparam int  FRAMES = 32;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [1:0]  mode  = 2'b01;
    logic        dout  = 1'b0;
    logic        track, share, clear, cmp_en, bias_en, boost, valid;
    logic [4:0]  w;
    logic [11:0] data;

    spidra_ctrl dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .mode    (mode),
        .dout    (dout),
        .track   (track),
        .share   (share),
        .clear   (clear),
        .cmp_en  (cmp_en),
        .bias_en (bias_en),
        .boost   (boost),
        .w       (w),
        .data    (data),
        .valid   (valid)
    );

    always #(PERIOD / 2) clk = !clk;

    `include "spidra_converter.svh"

    // ------------------------------------------------------------------------
    // Conversions at code centres
    // ------------------------------------------------------------------------
    // The input is set at valid, held through the next frame's track phase
    // and converted in that frame. A 10-bit code reads on data[11:2].
    integer seed = 7;
    int     code_in;
    int     frames = 0;
    int     wrong = 0;
    string  vcd_file;

    task automatic next_input();
        code_in = $random(seed) & 10'h3ff;
        vin     = (code_in + 0.5) / 1024.0;
    endtask

    always @(posedge clk)
        if (valid) begin
            #1;
            frames++;
            if (data !== {10'(code_in), 2'b00}) begin
                wrong++;
                $display("wrong code %0d, expected %0d", data >> 2, code_in);
            end
            next_input();
        end

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_file)) begin
            $display("no +vcd= file given");
            $fatal(1);
        end

        next_input();
        #(10 * PERIOD) rst_n = 1'b1;

        // The dump starts with the first full frame after reset.
        @(posedge valid);
        @(negedge clk);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);

        wait (frames == FRAMES + 1);
        @(negedge clk);
        $dumpoff;
        $display("%0d conversions, %0d wrong", frames, wrong);
        if (wrong != 0) $fatal(1);
        $finish;
    end

endmodule
