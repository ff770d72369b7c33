`timescale 1ns / 1fs

// input chopper
module weyra_model_chin #(
    // differential charge into nodes a at each edge (glitch budget, 0.3 uV at the input)
    parameter real charge_chop1 = 0.6e-15,
    parameter real charge_chop2 = -0.6e-15
) (
    input  logic tick,
    input  logic chop1,
    input  logic chop2,
    input  real  inp,
    input  real  inn,
    output real  vin,
    output real  charge
);
    real sign = 1.0;
    real pending = 0.0;

    // the driver switches on the rising edges only, so every phase lasts 32 h
    always @(posedge chop1) begin
        sign = 1.0;
        pending = pending + charge_chop1;
    end

    always @(posedge chop2) begin
        sign = -1.0;
        pending = pending + charge_chop2;
    end

    always @(posedge tick)
        pending <= 0.0;

    assign vin = sign * (inp - inn);
    assign charge = pending;
endmodule

// gm1 pair, cascoded loads and common-mode loop of nodes a
module weyra_model_gm1 #(
    parameter real gm = 58.9e-6,           // tt operating point
    parameter real tail = 7e-6,
    parameter real offset = 0.0,           // input-referred, a mismatch sample
    parameter real conductance = 12.7e-9,  // 1/R_a per side: load stack, pair, gm_c drains at tt
    parameter real cm_gain = 19.8e-6,      // 300 kHz on the 10.5 pF of common mode at nodes a
    parameter real cm_offset = -0.5e-3     // nodes a from vcm at tt after the trim
) (
    input  logic integrate,
    input  real  vin,
    input  real  a_p,
    input  real  a_n,
    input  real  vcm,
    output real  i_p,
    output real  i_n
);
    real live, held = 0.0, common, differential;

    // the load gates are sampled while integrate is low
    assign live = -cm_gain * (0.5 * (a_p + a_n) - vcm - cm_offset);

    always @(negedge integrate)
        held = live;

    assign common = integrate ? live : held;
    assign differential = tail * $tanh(gm * (vin + offset) / tail);
    assign i_p = 0.5 * differential + common - conductance * (a_p - vcm);
    assign i_n = -0.5 * differential + common - conductance * (a_n - vcm);
endmodule

// Cs pair with integrate, cross-join, shuffle and restore phases, bypass, gm_c
module weyra_model_rrn #(
    parameter real step = 19.53125e-9,
    parameter real cs = 22e-12,              // 105 x 105 um cap_mim_m3_1
    parameter real c_hold = 0.5e-12,         // 16 x 16 um cap_mim_m3_1 on each gm_c gate
    parameter real c_node = 0.1e-12,         // nodes a while Cs is away
    parameter real c_top = 27e-15,           // plate toward nodes a, extracted
    parameter real c_bottom = 182e-15,       // plate toward CHOUT, extracted
    parameter real gm_c = 0.77e-6,           // gmc_reach at tt
    parameter real reach = 144.2e-9,         // gmc_reach at tt, +-0.2 V
    // differential charge per edge
    parameter real charge_integrate_fall = 0.0,  // into nodes a
    parameter real charge_integrate_rise = 0.0,  // into n1
    parameter real charge_shuffle = 0.0          // onto the gm_c gates
) (
    input  logic tick,
    input  logic integrate,
    input  logic shuffle,
    input  logic clear,
    input  logic rr_en,
    input  real  vcm,
    input  real  vsh,
    input  real  i_p,
    input  real  i_n,
    input  real  charge_a,
    input  real  b_p,
    input  real  b_n,
    output real  a_p,
    output real  a_n,
    output real  gc_p,
    output real  gc_n,
    output real  charge_p,
    output real  charge_n
);
    localparam int INTEGRATE = 0, CROSS = 1, SHUFFLE = 2, RESTORE = 3, BYPASS = 4;

    // per side, 0 for p and 1 for n
    real a [0:1], top [0:1], bottom [0:1], q [0:1], gate [0:1], b [0:1];
    real current [0:1], delivered [0:1], sign [0:1];
    real held, correction, sum, difference, x1, x2;
    int phase = INTEGRATE, next;
    logic shuffled = 1'b0;

    initial begin
        sign[0] = 1.0;
        sign[1] = -1.0;
        for (int s = 0; s < 2; s++) begin
            a[s] = 0.5;
            top[s] = 0.5;
            bottom[s] = 0.5;
            q[s] = 0.0;
            gate[s] = 0.35;
        end
    end

    always @(posedge tick) begin
        b[0] = b_p;
        b[1] = b_n;

        // gm_c, linear within its reach
        correction = -reach * $tanh(gm_c * (gate[0] - gate[1]) / reach);
        current[0] = i_p + 0.5 * (correction + charge_a / step);
        current[1] = i_n - 0.5 * (correction + charge_a / step);

        // phase
        if (shuffle)
            shuffled = 1'b1;
        else if (integrate)
            shuffled = 1'b0;
        next = !rr_en ? BYPASS : integrate ? INTEGRATE : shuffle ? SHUFFLE :
               shuffled ? RESTORE : CROSS;

        for (int s = 0; s < 2; s++)
            delivered[s] = 0.0;

        if (next != phase) begin
            if (phase == INTEGRATE && next != BYPASS)
                for (int s = 0; s < 2; s++)
                    a[s] = a[s] + 0.5 * sign[s] * charge_integrate_fall / c_node;
            if (phase == SHUFFLE)
                for (int s = 0; s < 2; s++)
                    gate[s] = gate[s] + 0.5 * sign[s] * charge_shuffle / c_hold;

            case (next)
                // top of each capacitor to the bottom of the other: the difference
                // is kept and the sum is cleared
                CROSS: begin
                    x1 = c_top * top[0] + q[0] + c_bottom * bottom[1] - q[1];
                    x2 = c_top * top[1] + q[1] + c_bottom * bottom[0] - q[0];
                    sum = (x1 + x2) / (c_top + c_bottom);
                    difference = (x1 - x2) / (c_top + c_bottom + 4.0 * cs);
                    top[0] = 0.5 * (sum + difference);
                    top[1] = 0.5 * (sum - difference);
                    bottom[1] = top[0];
                    bottom[0] = top[1];
                    q[0] = cs * (top[0] - top[1]);
                    q[1] = -q[0];
                end

                // top plates share with the gm_c gates, bottom plates on vsh
                SHUFFLE:
                    for (int s = 0; s < 2; s++) begin
                        held = c_top * top[s] + q[s] + c_hold * gate[s];
                        top[s] = (held + cs * vsh) / (c_top + cs + c_hold);
                        q[s] = cs * (top[s] - vsh);
                        gate[s] = top[s];
                        bottom[s] = vsh;
                    end

                // bottom plates back on vcm, top plates floating
                RESTORE:
                    for (int s = 0; s < 2; s++) begin
                        held = c_top * top[s] + q[s];
                        top[s] = (held + cs * vcm) / (c_top + cs);
                        q[s] = cs * (top[s] - vcm);
                        bottom[s] = vcm;
                    end

                INTEGRATE:
                    if (phase != BYPASS)
                        for (int s = 0; s < 2; s++)
                            delivered[s] = 0.5 * sign[s] * charge_integrate_rise;

                // the shorted capacitor's plate charges cancel
                BYPASS:
                    for (int s = 0; s < 2; s++)
                        q[s] = 0.0;
            endcase
            phase = next;
        end

        // nodes a and the charge handed to CHOUT
        for (int s = 0; s < 2; s++) begin
            case (phase)
                INTEGRATE: begin
                    held = c_node * a[s] + c_top * top[s] + q[s] + current[s] * step;
                    a[s] = (held + cs * b[s]) / (c_node + c_top + cs);
                    delivered[s] = delivered[s] + cs * (a[s] - b[s]) - q[s]
                                   + c_bottom * (bottom[s] - b[s]);
                    q[s] = cs * (a[s] - b[s]);
                    top[s] = a[s];
                    bottom[s] = b[s];
                end
                BYPASS: begin
                    delivered[s] = current[s] * step + (c_node + c_top) * (a[s] - b[s])
                                   + c_bottom * (bottom[s] - b[s]);
                    a[s] = b[s];
                    top[s] = b[s];
                    bottom[s] = b[s];
                end
                default:
                    a[s] = a[s] + current[s] * step / c_node;
            endcase
        end

        // gates on vsh in reset and with rr_en low
        if (clear || phase == BYPASS)
            for (int s = 0; s < 2; s++)
                gate[s] = vsh;

        a_p <= a[0];
        a_n <= a[1];
        gc_p <= gate[0];
        gc_n <= gate[1];
        charge_p <= delivered[0];
        charge_n <= delivered[1];
    end
endmodule

// output chopper
module weyra_model_chout #(
    // differential charge into n1 at each edge (glitch budget, 0.3 uV at the input)
    parameter real charge_chop1 = 0.6e-15,
    parameter real charge_chop2 = -0.6e-15
) (
    input  logic tick,
    input  logic chop1,
    input  logic chop2,
    input  real  n1_p,
    input  real  n1_n,
    input  real  charge_p,
    input  real  charge_n,
    output real  b_p,
    output real  b_n,
    output real  charge_n1p,
    output real  charge_n1n
);
    logic straight = 1'b1;
    real pending = 0.0;

    always @(posedge chop1) begin
        straight = 1'b1;
        pending = pending + charge_chop1;
    end

    always @(posedge chop2) begin
        straight = 1'b0;
        pending = pending + charge_chop2;
    end

    always @(negedge tick)
        pending <= 0.0;

    assign b_p = straight ? n1_p : n1_n;
    assign b_n = straight ? n1_n : n1_p;
    assign charge_n1p = (straight ? charge_p : charge_n) + 0.5 * pending;
    assign charge_n1n = (straight ? charge_n : charge_p) - 0.5 * pending;
endmodule

// gm2 pair, fold and n1 refresh
module weyra_model_gm2 #(
    parameter real gm = 12.6e-6,          // gm2 / Cm2 at twice the UGF
    parameter real tail = 2e-6,
    parameter real offset = 0.0,          // V1, n1-referred, a mismatch sample
    parameter real conductance = 0.25e-6, // fold at x, fitted to dc_gain_db 137.3 dB at tt
    parameter real refresh = 2.5e-9,      // 50 fF at 50 kHz on each n1 node
    parameter real rest = 0.6             // x where the output stage is balanced
) (
    input  real n1_p,
    input  real n1_n,
    input  real x,
    input  real vcm,
    output real i_x,
    output real i_n1p,
    output real i_n1n
);
    assign i_x = -tail * $tanh(gm * (n1_p - n1_n - offset) / tail) - conductance * (x - rest);
    assign i_n1p = -refresh * (n1_p - vcm);
    assign i_n1n = -refresh * (n1_n - vcm);
endmodule

// feedforward pair into the fold
module weyra_model_gmff #(
    parameter real gm = 5.9e-6,    // gm1 Cm2 / Cm1
    parameter real tail = 0.5e-6
) (
    input  real inp,
    input  real inn,
    output real i_x
);
    assign i_x = -tail * $tanh(gm * (inp - inn) / tail);
endmodule

// common-source output stage
module weyra_model_out #(
    parameter real gm = 126e-6,         // gm_out / 10 pF at four times the UGF
    parameter real conductance = 1.5e-6, // 15 uA stage, estimate
    parameter real gate = 0.6,
    parameter real level = 0.9
) (
    input  real x,
    input  real out,
    output real i_out
);
    assign i_out = -gm * (x - gate) - conductance * (out - level);
endmodule

// n1, x and out with Cm1, the matching capacitor and Cm2
module weyra_model_nodes #(
    parameter real step = 19.53125e-9,
    parameter real cm1 = 20e-12,        // 100 x 100 um cap_mim_m3_1
    parameter real c_match = 20e-12,    // on n1_p
    parameter real c_n1 = 1.5e-12,      // gm2 gates, about 22 pF on each n1 node in all
    parameter real cm2 = 2.05e-12,      // 32 x 32 um cap_mim_m3_1
    parameter real c_x = 0.2e-12,       // output device gate, estimate
    parameter real c_out = 0.1e-12,
    parameter real c_load = 10e-12,
    parameter real vdd = 1.8
) (
    input  logic tick,
    input  logic clear,
    input  real  vcm,
    input  real  i_n1p,
    input  real  i_n1n,
    input  real  charge_n1p,
    input  real  charge_n1n,
    input  real  i_x,
    input  real  i_out,
    input  real  i_load,
    output real  n1_p,
    output real  n1_n,
    output real  x,
    output real  out
);
    // nodes n1_p, n1_n, x, out
    real c [0:3][0:3], inverse [0:3][0:3], clamped [0:1][0:1];
    real v [0:3], charge [0:3], change [0:3];
    real pivot, factor, determinant;

    initial begin
        for (int i = 0; i < 4; i++)
            for (int j = 0; j < 4; j++) begin
                c[i][j] = 0.0;
                inverse[i][j] = i == j ? 1.0 : 0.0;
            end
        c[0][0] = c_n1 + c_match;
        c[1][1] = c_n1 + cm1;
        c[1][3] = -cm1;
        c[3][1] = -cm1;
        c[2][2] = c_x + cm2;
        c[2][3] = -cm2;
        c[3][2] = -cm2;
        c[3][3] = c_load + cm1 + cm2 + c_out;

        // the matrix is symmetric and positive definite, so no pivoting is needed
        for (int k = 0; k < 4; k++) begin
            pivot = c[k][k];
            for (int j = 0; j < 4; j++) begin
                c[k][j] = c[k][j] / pivot;
                inverse[k][j] = inverse[k][j] / pivot;
            end
            for (int i = 0; i < 4; i++)
                if (i != k) begin
                    factor = c[i][k];
                    for (int j = 0; j < 4; j++) begin
                        c[i][j] = c[i][j] - factor * c[k][j];
                        inverse[i][j] = inverse[i][j] - factor * inverse[k][j];
                    end
                end
        end

        // clear holds n1, which leaves x and out
        determinant = (c_x + cm2) * (c_load + cm1 + cm2 + c_out) - cm2 * cm2;
        clamped[0][0] = (c_load + cm1 + cm2 + c_out) / determinant;
        clamped[0][1] = cm2 / determinant;
        clamped[1][0] = cm2 / determinant;
        clamped[1][1] = (c_x + cm2) / determinant;

        v[0] = 0.5;
        v[1] = 0.5;
        v[2] = 0.6;
        v[3] = 0.6;
    end

    always @(negedge tick) begin
        charge[0] = i_n1p * step + charge_n1p;
        charge[1] = i_n1n * step + charge_n1n;
        charge[2] = i_x * step;
        charge[3] = (i_out - i_load) * step;

        if (clear) begin
            v[0] = vcm;
            v[1] = vcm;
            v[2] = v[2] + clamped[0][0] * charge[2] + clamped[0][1] * charge[3];
            v[3] = v[3] + clamped[1][0] * charge[2] + clamped[1][1] * charge[3];
        end else begin
            for (int i = 0; i < 4; i++) begin
                change[i] = 0.0;
                for (int j = 0; j < 4; j++)
                    change[i] = change[i] + inverse[i][j] * charge[j];
            end
            for (int i = 0; i < 4; i++)
                v[i] = v[i] + change[i];
        end

        // supply rails
        v[2] = v[2] < 0.0 ? 0.0 : v[2] > vdd ? vdd : v[2];
        v[3] = v[3] < 0.0 ? 0.0 : v[3] > vdd ? vdd : v[3];

        n1_p <= v[0];
        n1_n <= v[1];
        x <= v[2];
        out <= v[3];
    end
endmodule

module weyra_model #(
    parameter real step = 312.5e-9 / 16,  // h / 16
    parameter real offset = 0.0,          // gm1, input-referred
    parameter real vcm = 0.5015,          // openloop operating point at tt
    parameter real vsh = 0.35,
    parameter real vdd = 1.8,
    parameter real c_load = 10e-12,
    parameter real supply = 30.1e-6       // closed bench at tt, carried as a constant
) (
    input  logic clk,
    input  logic rst_n,
    input  logic rr_en,
    input  real  inp,
    input  real  inn,
    input  real  i_load,
    output real  out,
    output logic tick
);
    logic chop1, chop2, integrate, shuffle, clear;
    real vin, charge_a, i_p, i_n, a_p, a_n, gc_p, gc_n;
    real b_p, b_n, charge_p, charge_n, charge_n1p, charge_n1n;
    real n1_p, n1_n, x, i_x_gm2, i_x_ff, i_x, i_n1p, i_n1n, i_out;
    real vcm_level = vcm, vsh_level = vsh;

    // step clock
    // nodes a and Cs move on the rising edge and n1, x and out on the falling edge,
    // so each half reads the newest values of the other. both edges sit between the
    // sequencer clock edges, which fall on whole steps.
    initial begin
        tick = 1'b0;
        forever begin
            #1.0 tick = 1'b1;
            #2.0 tick = 1'b0;
            #(step * 1e9 - 3.0);
        end
    end

    weyra_seq sequencer (
        .clk(clk), .rst_n(rst_n), .rr_en(rr_en), .chop1(chop1), .chop2(chop2),
        .integrate(integrate), .shuffle(shuffle), .clear(clear)
    );

    weyra_model_chin chin (
        .tick(tick), .chop1(chop1), .chop2(chop2), .inp(inp), .inn(inn),
        .vin(vin), .charge(charge_a)
    );

    weyra_model_gm1 #(.offset(offset)) gm1 (
        .integrate(integrate), .vin(vin), .a_p(a_p), .a_n(a_n), .vcm(vcm_level),
        .i_p(i_p), .i_n(i_n)
    );

    weyra_model_rrn #(.step(step)) rrn (
        .tick(tick), .integrate(integrate), .shuffle(shuffle), .clear(clear),
        .rr_en(rr_en), .vcm(vcm_level), .vsh(vsh_level), .i_p(i_p), .i_n(i_n),
        .charge_a(charge_a), .b_p(b_p), .b_n(b_n), .a_p(a_p), .a_n(a_n),
        .gc_p(gc_p), .gc_n(gc_n), .charge_p(charge_p), .charge_n(charge_n)
    );

    weyra_model_chout chout (
        .tick(tick), .chop1(chop1), .chop2(chop2), .n1_p(n1_p), .n1_n(n1_n),
        .charge_p(charge_p), .charge_n(charge_n), .b_p(b_p), .b_n(b_n),
        .charge_n1p(charge_n1p), .charge_n1n(charge_n1n)
    );

    weyra_model_gm2 gm2 (
        .n1_p(n1_p), .n1_n(n1_n), .x(x), .vcm(vcm_level), .i_x(i_x_gm2),
        .i_n1p(i_n1p), .i_n1n(i_n1n)
    );

    weyra_model_gmff gmff (.inp(inp), .inn(inn), .i_x(i_x_ff));

    weyra_model_out output_stage (.x(x), .out(out), .i_out(i_out));

    assign i_x = i_x_gm2 + i_x_ff;

    weyra_model_nodes #(.step(step), .c_load(c_load), .vdd(vdd)) nodes (
        .tick(tick), .clear(clear), .vcm(vcm_level), .i_n1p(i_n1p), .i_n1n(i_n1n),
        .charge_n1p(charge_n1p), .charge_n1n(charge_n1n), .i_x(i_x), .i_out(i_out),
        .i_load(i_load), .n1_p(n1_p), .n1_n(n1_n), .x(x), .out(out)
    );
endmodule
