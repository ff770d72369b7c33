Weyra closed loop, gain of 100, tone near f_ch + f_sh/2 for intermodulation
.include $ROOT/spice/weyra.spice

.param vdd=1.8 vicm=0.1
.param half=312.5n tone=63.5k

* supply, bias, control
Vdd vdd 0 {vdd}
Ibias ibias 0 1u

* sine clock with the triangle marker of benches/closed.sp, so each chopper phase lasts 32 h
Vclk clk_src clk_mark sin({vdd/2} {vdd/2} {0.5/half})
Vmark clk_mark 0 pwl(0 0.1m {half} -0.1m {2*half} 0.1m) r=0
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 5u 0 5.002u {vdd})
Rrst rst_src rst_n 1k
Vrr rr_src 0 {vdd}
Rrr rr_src rr_en 1k

* input through the source resistance, gain network in res_high_po
Vref ref 0 {vicm}
Vsig sig ref sin(5m 1m {tone})
Rsource sig inp 1k
XRf out inn 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg inn ref 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Cload out 0 10p

Xdut vdd 0 inp inn out ibias clk rst_n rr_en weyra

.options reltol=1e-4 klu
.save v(out) v(ref)
.control

* xtrtol as in benches/closed.sp
set xtrtol=7
tran 10n 2.5m 0 100n
rusage time accept rejected traniter
let vout = v(out)-v(ref)
set wr_singlescale
set wr_vecnames
wrdata intermod.dat vout
.endc
.end
