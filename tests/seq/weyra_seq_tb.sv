`timescale 1ns / 1ps

module weyra_seq_tb;

    localparam realtime HALF_PERIOD = 312.5;
    localparam int FRAME = 128;

    // expected coverage of the whole run
    localparam int MIN_FRAMES = 93;
    localparam int MIN_GAPS = 63;
    localparam int RELEASES = 6;

    // rst_n starts low without an edge, as in d_cosim
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic rr_en = 1'b1;
    logic chop1, chop2, integrate, shuffle, clear;
    int   failures, frames, gaps, releases;

    weyra_seq sequencer (.*);
    weyra_seq_check check (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // position within the frame, counted from the fall of clear
    int  position = -1;
    int  misses = 0;
    bit  done = 1'b0;

    always @(clk)
        if (position >= 0)
            position = (position + 1) % FRAME;

    task automatic miss(input string what);
        misses++;
        $display("sequencer bench: %s", what);
    endtask

    task automatic half_periods(input int count);
        repeat (count) @(clk);
    endtask

    // waits for the next h at the given frame position, then the given delay into it
    task automatic move_to(input int target, input realtime delay);
        @(position);
        while (position != target)
            @(position);
        #(delay);
    endtask

    task automatic skip_frames(input int count);
        repeat (count * FRAME) @(clk);
    endtask

    // the frame is found again from the fall of clear
    task automatic find_frame();
        position = -1;
        repeat (4 * FRAME) begin
            @(clk);
            #1.0;
            if (clear === 1'b0)
                break;
        end
        if (clear !== 1'b0)
            miss("clear did not fall within four frames of release");
        position = 0;
    endtask

    task automatic release_reset(input bit clock_high, input realtime delay);
        @(clk);
        while (clk !== clock_high)
            @(clk);
        #(delay);
        rst_n = 1'b1;
        find_frame();
    endtask

    task automatic assert_reset(input int target, input realtime delay, input int length);
        move_to(target, delay);
        rst_n = 1'b0;
        half_periods(length);
    endtask

    task automatic glitch_reset(input int target);
        move_to(target, 100.0);
        rst_n = 1'b0;
        #50.0;
        rst_n = 1'b1;
        find_frame();
        skip_frames(3);
    endtask

    task automatic finish();
        if (frames < MIN_FRAMES)
            miss($sformatf("only %0d frames were checked", frames));
        if (gaps < MIN_GAPS)
            miss($sformatf("only %0d gaps were checked", gaps));
        if (releases != RELEASES)
            miss($sformatf("%0d releases were seen, not %0d", releases, RELEASES));
        $display("weyra_seq_tb: %0d frames, %0d gaps, %0d releases checked", frames, gaps, releases);
        $display("weyra_seq_tb: failures %0d", failures + misses);
        $finish;
    endtask

    // rr_en changes across the frame
    int changes [] = '{5, 40, 64, 100, 118, 121, 122, 123, 124, 125, 126, 127, 0, 1, 2, 3};

    initial begin
        half_periods(10);
        release_reset(1'b1, 100.0);
        skip_frames(3);

        foreach (changes[index]) begin
            move_to(changes[index], index % 2 ? 250.0 : 60.0);
            rr_en = !rr_en;
            skip_frames(3);
        end

        // short pulses of rr_en, one taken at the next boundary and one too early
        move_to(120, 100.0);
        rr_en = !rr_en;
        half_periods(2);
        rr_en = !rr_en;
        skip_frames(2);
        move_to(30, 100.0);
        rr_en = !rr_en;
        half_periods(3);
        rr_en = !rr_en;
        skip_frames(2);

        // reset inside a frame with rr_en low, released while clk is low
        rr_en = 1'b0;
        skip_frames(1);
        assert_reset(70, 150.0, 7);
        release_reset(1'b0, 100.0);
        skip_frames(2);
        move_to(10, 200.0);
        rr_en = 1'b1;
        skip_frames(3);

        // reset during the shuffle, released while clk is high
        assert_reset(1, 100.0, 20);
        release_reset(1'b1, 200.0);
        skip_frames(3);

        // resets shorter than one h, in chop1 and in the shuffle
        glitch_reset(40);
        glitch_reset(1);

        // reset during chop2, released 5 ns after a rising edge
        assert_reset(50, 20.0, 3);
        release_reset(1'b1, 5.0);
        skip_frames(3);

        done = 1'b1;
        finish();
    end

    initial begin
        #(200 * FRAME * HALF_PERIOD);
        if (!done) begin
            miss("the stimulus did not finish");
            finish();
        end
    end

endmodule
