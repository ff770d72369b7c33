`timescale 1ns / 1ps

module weyra_seq_reset_tb;

    localparam realtime HALF_PERIOD = 312.5;
    localparam realtime STEP = 10.0;
    localparam int FRAME = 128;
    localparam int SAMPLES = 32_000;

    // every input low from time zero, as d_cosim starts its icarus run
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic rr_en = 1'b0;
    logic chop1, chop2, integrate, shuffle, clear;
    int   failures, frames, gaps, releases;

    weyra_seq sequencer (.*);
    weyra_seq_check check (.*);

    always #(HALF_PERIOD) clk = ~clk;

    int unknowns = 0;
    int samples = 0;

    task automatic sample(input string when);
        if (^{chop1, chop2, integrate, shuffle, clear} === 1'bx) begin
            unknowns++;
            if (unknowns <= 10)
                $display("reset test: %0.3f ns, %s: chop1 %b chop2 %b integrate %b shuffle %b clear %b",
                         $realtime, when, chop1, chop2, integrate, shuffle, clear);
        end
    endtask

    // every 10 ns from time zero, and at every output change
    initial begin
        #0;
        forever begin
            sample("sampled");
            samples++;
            #(STEP);
        end
    end

    always @(chop1 or chop2 or integrate or shuffle or clear)
        sample("changed");

    // reset with rr_en moving, release inside an h, reset again and release at the other phase
    initial begin
        repeat (7) @(clk);
        #40.0;
        rr_en = 1'b1;
        repeat (9) @(clk);
        #100.0;
        rst_n = 1'b1;
        repeat (4 * FRAME) @(clk);
        #200.0;
        rst_n = 1'b0;
        repeat (5) @(clk);
        #150.0;
        rst_n = 1'b1;
        repeat (4 * FRAME) @(clk);

        if (samples < SAMPLES)
            unknowns++;
        $display("weyra_seq_reset_tb: %0d samples, %0d frames, %0d releases checked", samples, frames, releases);
        $display("weyra_seq_reset_tb: failures %0d", unknowns + failures);
        $finish;
    end

endmodule
