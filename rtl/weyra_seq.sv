`timescale 1ns / 1ps

module weyra_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic rr_en,
    output logic chop1,
    output logic chop2,
    output logic integrate,
    output logic shuffle,
    output logic clear
);

    logic chop1_flop, chop2_flop, clear_flop;

    // reset release and enable synchronizers
    logic run_meta, run;
    logic rr_meta, rr_sync, rr_frame;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_meta <= 1'b0;
            run      <= 1'b0;
            rr_meta  <= 1'b0;
            rr_sync  <= 1'b0;
        end else begin
            run_meta <= 1'b1;
            run      <= run_meta;
            rr_meta  <= rr_en;
            rr_sync  <= rr_meta;
        end
    end

    // clock count within the frame
    // the count idles at 47 (h 94 and 95), where every output has its reset value.
    // after release the sequence resumes at h 96, so chop1 and chop2 give whole
    // pulses and the first whole frame starts 16 clocks later.
    localparam logic [5:0] IDLE = 6'd47;

    logic [5:0] count, count_next;
    logic [1:0] frames;

    assign count_next = run ? count + 6'd1 : IDLE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count      <= IDLE;
            rr_frame   <= 1'b0;
            frames     <= 2'd0;
            clear_flop <= 1'b1;
            chop1_flop <= 1'b1;
            chop2_flop <= 1'b0;
        end else begin
            count <= count_next;
            // enable changes take effect at the next frame only
            if (count_next == 6'd63)
                rr_frame <= rr_sync;
            if (count_next == 6'd0 && clear_flop) begin
                if (frames == 2'd2)
                    clear_flop <= 1'b0;
                else
                    frames <= frames + 2'd1;
            end
            chop1_flop <= !count_next[4] && count_next[3:0] != 4'd0;
            chop2_flop <=  count_next[4] && count_next[3:0] != 4'd0;
        end
    end

    // integration gap
    // integrate and shuffle each change on both clock edges, which no single flop
    // can do. gap_rise (h 0 to 1) and gap_fall (h 1 to 2) are combined instead,
    // and because they are clocked on opposite edges they never switch together.
    logic gap_rise, gap_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gap_rise <= 1'b0;
        else
            gap_rise <= rr_frame && count_next == 6'd0;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            gap_fall <= 1'b0;
        else
            gap_fall <= rr_frame && count == 6'd0;
    end

    // outputs
    // a reset held low from time zero gives the flops no falling edge in icarus, which
    // sets every input before its processes start, so they stay unknown until the first
    // rising clock edge. the outputs take their reset values from rst_n directly, which
    // changes no cycle, since the flops hold the same values once the reset reaches them.
    assign chop1     = chop1_flop || !rst_n;
    assign chop2     = chop2_flop && rst_n;
    assign integrate = !(gap_rise || gap_fall) || !rst_n;
    assign shuffle   = gap_rise && gap_fall && rst_n;
    assign clear     = clear_flop || !rst_n;

endmodule
