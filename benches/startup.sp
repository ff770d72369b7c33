Weyra start-up, supply ramp with clock and ripple reduction running
.include $ROOT/spice/weyra.spice

.param vdd=1.8 vicm=0.1 half=312.5n

* supply and bench current ramp together from zero, reset after the supply is up
Vdd vdd 0 pwl(0 0 10u {vdd})
Ibias ibias 0 pwl(0 0 10u 1u)
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n {half-2n} {2*half})
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 15u 0 15.002u {vdd})
Rrst rst_src rst_n 1k
Vrr rr_src 0 pwl(0 0 10u {vdd})
Rrr rr_src rr_en 1k

* dc input through the source resistance, gain network in res_high_po
Vref ref 0 {vicm}
Vsig sig ref 5m
Rsource sig inp 1k
XRf out inn 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg inn ref 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Cload out 0 10p

Xdut vdd 0 inp inn out ibias clk rst_n rr_en weyra

.options reltol=1e-4
.save v(out) v(ref)
.control
tran 10n 1.6m 0 100n
let vout = v(out)-v(ref)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vout
.endc
.end
