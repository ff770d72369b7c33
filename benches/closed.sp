Weyra closed loop, gain of 100
.include $ROOT/spice/weyra.spice

.param vdd=1.8 vicm=0.1
.param half=312.5n toff=2.6m

* supply, bias, control
Vdd vdd 0 {vdd}
Ibias ibias 0 1u

* the clock is a sine, which sets no breakpoints. the 0.1 mV triangle in series has its
* corners on the sine's crossings, so the sequencer's input bridge meets every edge at a
* time point of its own, already past the threshold, and each chopper phase lasts 32 h.
Vclk clk_src clk_mark sin({vdd/2} {vdd/2} {0.5/half})
Vmark clk_mark 0 pwl(0 0.1m {half} -0.1m {2*half} 0.1m) r=0
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 5u 0 5.002u {vdd})
Rrst rst_src rst_n 1k
Vrr rr_src 0 pwl(0 {vdd} {toff-0.1m} {vdd} {toff-0.1m+2n} 0)
Rrr rr_src rr_en 1k

* input through the source resistance, gain network in res_high_po
Vref ref 0 {vicm}
Vsig sig ref sin(5m 1m 1k)
Rsource sig inp 1k
XRf out inn 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg inn ref 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Cload out 0 10p

Xdut vdd 0 inp inn out ibias clk rst_n rr_en weyra

.options reltol=1e-4 klu
.save v(inp) v(inn) v(out) v(ref) i(vdd)
.save v(xdut.xcore.n1_p) v(xdut.xcore.n1_n) v(xdut.xcore.xrrn.gc_p) v(xdut.xcore.xrrn.gc_n)
.save v(xdut.chop1) v(xdut.chop2)
.save v(xdut.xcore.vcm) v(xdut.integrate)
.control

* the sequencer's xspice devices would cut trtol to 1 for the whole circuit, which
* costs a third more time points. at the default of 7 the closed figures agree
* within 1%.
set xtrtol=7
tran 10n 4.6m 0 100n
rusage time accept rejected traniter
let vdiff = v(inp)-v(inn)
let vout = v(out)-v(ref)
let n1d = v(xdut.xcore.n1_p)-v(xdut.xcore.n1_n)
let n1cm = (v(xdut.xcore.n1_p)+v(xdut.xcore.n1_n))/2
let gccm = (v(xdut.xcore.xrrn.gc_p)+v(xdut.xcore.xrrn.gc_n))/2
let idd = -i(vdd)
let chop1 = v(xdut.chop1)
let chop2 = v(xdut.chop2)
let vcm = v(xdut.xcore.vcm)
let integrate = v(xdut.integrate)
set wr_singlescale
set wr_vecnames
wrdata closed.dat vdiff vout n1d n1cm gccm idd chop1 chop2 vcm integrate
.endc
.end
