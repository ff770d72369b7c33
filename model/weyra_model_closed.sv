`timescale 1ns / 1fs

module weyra_model_closed #(
    parameter real offset = 0.0,
    parameter real step = 312.5e-9 / 16,
    parameter real vicm = 0.1,
    parameter real gain = 100.0,
    parameter real feedback = 500e3,  // Rf + Rg, Rg about 5 kOhm
    parameter real vdd = 1.8
);
    localparam real PI = 3.141592653589793;

    logic clk = 1'b0, rst_n = 1'b0, rr_en = 1'b1, tick;
    real inp = vicm, inn, out, i_load;
    real stop, toff, write_from, tone, amplitude, level;
    int decimate, steps = 0, file;
    string data;

    weyra_model #(.step(step), .offset(offset), .vdd(vdd)) dut (
        .clk(clk), .rst_n(rst_n), .rr_en(rr_en), .inp(inp), .inn(inn),
        .i_load(i_load), .out(out), .tick(tick)
    );

    // gain network
    assign inn = vicm + (out - vicm) / gain;
    assign i_load = (out - vicm) / feedback;

    always #312.5 clk = !clk;

    initial begin
        if (!$value$plusargs("data=%s", data))
            data = "closed.dat";
        if (!$value$plusargs("stop=%f", stop))
            stop = 4.6e-3;
        if (!$value$plusargs("toff=%f", toff))
            toff = 2.6e-3;
        if (!$value$plusargs("write_from=%f", write_from))
            write_from = 0.0;
        if (!$value$plusargs("decimate=%d", decimate))
            decimate = 2;
        if (!$value$plusargs("tone=%f", tone))
            tone = 1e3;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = 1e-3;
        if (!$value$plusargs("dc=%f", level))
            level = 5e-3;
        file = $fopen(data, "w");
        if (file == 0) begin
            $display("weyra_model_closed: error: cannot open %s", data);
            $fatal(1);
        end
        $fdisplay(file, "time vdiff vout n1d n1cm gccm idd chop1 chop2 vcm integrate");

        // reset at 5 us, rr_en low 0.1 ms ahead of the off-window, as in benches/closed.sp.
        // rr_en stays high when toff lies past the stop time.
        #5000 rst_n = 1'b1;
        if (toff < stop) begin
            #((toff - 0.1e-3) * 1e9 - 5000) rr_en = 1'b0;

            // one written step past the stop time, so the off-window ends inside the data
            #((stop - toff + 0.1e-3) * 1e9 + decimate * step * 1e9 + 5);
        end else
            #(stop * 1e9 - 5000 + decimate * step * 1e9 + 5);
        $fclose(file);
        $finish;
    end

    // the input moves between the two halves of a step, so both read one value
    always @(negedge tick)
        inp <= vicm + level + amplitude * $sin(2.0 * PI * tone * $realtime * 1e-9);

    always @(posedge tick) begin
        if (steps % decimate == 0 && $realtime * 1e-9 >= write_from)
            $fdisplay(file, "%.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e %.10e",
                $realtime * 1e-9, inp - inn, out - vicm,
                dut.n1_p - dut.n1_n, 0.5 * (dut.n1_p + dut.n1_n),
                0.5 * (dut.gc_p + dut.gc_n), dut.supply,
                dut.chop1 ? vdd : 0.0, dut.chop2 ? vdd : 0.0, dut.vcm_level,
                dut.integrate ? vdd : 0.0);
        steps = steps + 1;
    end
endmodule
