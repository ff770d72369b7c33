`timescale 1ns / 1ps

module weyra_seq_check #(
    parameter int SHOWN = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic rr_en,
    input  logic chop1,
    input  logic chop2,
    input  logic integrate,
    input  logic shuffle,
    input  logic clear,
    output int   failures,
    output int   frames,
    output int   gaps,
    output int   releases
);

    localparam int FRAME = 128;
    localparam int HALF = 64;

    int  h = 0;
    bit  reset_seen = 1'b1;
    int  release_h = 0;

    // chopper phase, locked at the first rising edge after release
    bit  chop_locked;
    int  chop_origin;
    bit  last_chop1, last_chop2, before_last_chop1, before_last_chop2;
    bit  start_late;

    // frame phase, locked at the first gap or at the fall of clear
    // the chopper phase leaves two candidate boundaries 64 h apart. until the lock, a
    // boundary without its gap is counted for each candidate and charged to the one
    // that the lock picks.
    bit  frame_locked;
    bit  frame_half;
    int  pending_misses [2];
    int  pending_frames [2];
    bit  gap_now;

    bit  clear_done, clear_late;

    // levels of rr_en within the frame that ends at each candidate boundary
    bit  seen_high [2];
    bit  seen_low [2];

    initial begin
        failures = 0;
        frames   = 0;
        gaps     = 0;
        releases = 0;
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("sequencer check: h %0d (%0.1f ns): %s", h, $realtime, what);
        if (failures == SHOWN + 1)
            $display("sequencer check: further failures are counted only");
    endtask

    task automatic expect_level(input string name, input logic value, input bit wanted, input int position);
        if (value !== wanted)
            fail($sformatf("%s is %b at h %0d of the chopping period, expected %b", name, value, position, wanted));
    endtask

    task automatic restart();
        chop_locked       = 1'b0;
        frame_locked      = 1'b0;
        pending_misses    = '{0, 0};
        pending_frames    = '{0, 0};
        gap_now           = 1'b0;
        clear_done        = 1'b0;
        clear_late        = 1'b0;
        start_late        = 1'b0;
        last_chop1        = 1'b1;
        last_chop2        = 1'b0;
        before_last_chop1 = 1'b1;
        before_last_chop2 = 1'b0;
        seen_high         = '{rr_en === 1'b1, rr_en === 1'b1};
        seen_low          = '{rr_en === 1'b0, rr_en === 1'b0};
    endtask

    task automatic lock_frame(input bit half);
        frame_locked = 1'b1;
        frame_half   = half;
        frames      += pending_frames[half];
        if (pending_misses[half] != 0)
            fail($sformatf("%0d frames before the first gap had rr_en high throughout and no gap", pending_misses[half]));
    endtask

    // reset state
    task automatic check_reset();
        if (chop1 !== 1'b1 || chop2 !== 1'b0 || integrate !== 1'b1 || shuffle !== 1'b0 || clear !== 1'b1)
            fail($sformatf("reset state is chop1 %b chop2 %b integrate %b shuffle %b clear %b",
                           chop1, chop2, integrate, shuffle, clear));
    endtask

    task automatic check_running();
        int  since, position, half;
        bit  rising1, rising2, clear_falls, boundary;

        since       = h - release_h;
        rising1     = chop1 === 1'b1 && !last_chop1;
        rising2     = chop2 === 1'b1 && !last_chop2;
        clear_falls = clear === 1'b0 && !clear_done;

        // chopper phase
        if (!chop_locked) begin
            if (rising1 || rising2) begin
                chop_locked = 1'b1;
                chop_origin = h - (rising1 ? 2 : HALF / 2 + 2);
                if (rising1 ? (last_chop2 || before_last_chop2) : (last_chop1 || before_last_chop1))
                    fail("a chopper rises less than 2 h after the other one falls");
            end else begin
                if (chop2 !== 1'b0)
                    fail("chop2 is not low before the choppers start");
                if (integrate !== 1'b1 || shuffle !== 1'b0)
                    fail("a gap comes before the choppers start");
                if (clear !== 1'b1)
                    fail("clear falls before the choppers start");
                if (since > FRAME && !start_late) begin
                    start_late = 1'b1;
                    fail("no chopper rises within a frame of release");
                end
            end
        end

        if (chop_locked) begin
            position = (h - chop_origin) % HALF;
            half     = ((h - chop_origin) / HALF) % 2;
            expect_level("chop1", chop1, position >= 2 && position <= 31, position);
            expect_level("chop2", chop2, position >= 34 && position <= 63, position);

            // integrate gap and shuffle
            if (position == 0) begin
                gap_now = integrate === 1'b0;
                if (!frame_locked && (gap_now || clear_falls))
                    lock_frame(half);
                boundary = frame_locked && half == frame_half;

                if (frame_locked && !boundary) begin
                    if (gap_now)
                        fail("integrate falls in the middle of a frame");
                    gap_now = 1'b0;
                end else begin
                    if (gap_now ? !seen_high[half] : !seen_low[half]) begin
                        if (frame_locked)
                            fail($sformatf("the gap is %s although rr_en stayed %s over the frame before",
                                           gap_now ? "taken" : "missing", gap_now ? "low" : "high"));
                        else
                            pending_misses[half]++;
                    end
                    if (frame_locked) begin
                        frames++;
                        if (gap_now)
                            gaps++;
                    end else begin
                        pending_frames[half]++;
                    end
                end

                seen_high[half] = rr_en === 1'b1;
                seen_low[half]  = rr_en === 1'b0;
            end

            expect_level("integrate", integrate, !(gap_now && position <= 2), position);
            expect_level("shuffle", shuffle, gap_now && position == 1, position);

            // end of clear
            if (clear_falls) begin
                clear_done = 1'b1;
                if (position != 0 || !(frame_locked && half == frame_half))
                    fail("clear falls away from a frame boundary");
                if (since <= 2 * FRAME || since > 3 * FRAME)
                    fail($sformatf("clear falls %0d h after release, not two whole frames after the first boundary", since));
            end
        end

        if (clear_done && clear !== 1'b0)
            fail("clear rises outside reset");
        if (!clear_done && since > 3 * FRAME && !clear_late) begin
            clear_late = 1'b1;
            fail("clear is still high three frames after release");
        end

        before_last_chop1 = last_chop1;
        before_last_chop2 = last_chop2;
        last_chop1        = chop1 === 1'b1;
        last_chop2        = chop2 === 1'b1;
    endtask

    // one half period ends
    // every clock edge closes a half period h, and the outputs read at the edge, before
    // the flops update, are the values that h held.
    always @(posedge clk or negedge clk) begin
        if (^{chop1, chop2, integrate, shuffle, clear} === 1'bx)
            fail($sformatf("unknown output: chop1 %b chop2 %b integrate %b shuffle %b clear %b",
                           chop1, chop2, integrate, shuffle, clear));

        seen_high[0] |= rr_en === 1'b1;
        seen_high[1] |= rr_en === 1'b1;
        seen_low[0]  |= rr_en === 1'b0;
        seen_low[1]  |= rr_en === 1'b0;

        if (reset_seen) begin
            check_reset();
            restart();
        end else begin
            check_running();
        end

        reset_seen = rst_n !== 1'b1;
        h++;
    end

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(posedge rst_n) begin
        release_h = h;
        releases++;
    end

    always @(rr_en) begin
        seen_high[0] |= rr_en === 1'b1;
        seen_high[1] |= rr_en === 1'b1;
        seen_low[0]  |= rr_en === 1'b0;
        seen_low[1]  |= rr_en === 1'b0;
    end

    // the choppers never overlap, also between clock edges. the check waits 1 ps so
    // that outputs which change in the same time step are not caught half updated.
    always @(chop1 or chop2)
        #0.001 if (chop1 === 1'b1 && chop2 === 1'b1)
            fail("chop1 and chop2 are high together");

endmodule
