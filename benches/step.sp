Weyra input step of 10 mV, gain of 100
.include $ROOT/spice/weyra.spice

.param vdd=1.8 vicm=0.1
.param half=312.5n tstep=500u

* supply, bias, control
Vdd vdd 0 {vdd}
Ibias ibias 0 1u

* sine clock with the crossing marks of the closed bench
Vclk clk_src clk_mark sin({vdd/2} {vdd/2} {0.5/half})
Vmark clk_mark 0 pwl(0 0.1m {half} -0.1m {2*half} 0.1m) r=0
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 5u 0 5.002u {vdd})
Rrst rst_src rst_n 1k
Vrr rr_src 0 {vdd}
Rrr rr_src rr_en 1k

* dc input stepping through the source resistance, gain network in res_high_po
Vref ref 0 {vicm}
Vsig sig ref pwl(0 0 {tstep-100n} 0 {tstep} 10m)
Rsource sig inp 1k
XRf out inn 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg inn ref 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Cload out 0 10p

Xdut vdd 0 inp inn out ibias clk rst_n rr_en weyra

.options reltol=1e-4 klu
.save v(sig) v(ref) v(out) v(xdut.integrate)
.save v(xdut.xcore.n1_p) v(xdut.xcore.n1_n) v(xdut.xcore.vcm)
.control

* the sequencer's xspice devices would cut trtol to 1 for the whole circuit, which
* costs a third more time points. at the default of 7 the closed figures agree
* within 1%.
set xtrtol=7
tran 10n 2.9m 0 100n
rusage time accept rejected traniter
let vin = v(sig)-v(ref)
let vout = v(out)-v(ref)
let n1cm = (v(xdut.xcore.n1_p)+v(xdut.xcore.n1_n))/2
let vcm = v(xdut.xcore.vcm)
let integrate = v(xdut.integrate)
set wr_singlescale
set wr_vecnames
wrdata step.dat vin vout n1cm vcm integrate
.endc
.end
