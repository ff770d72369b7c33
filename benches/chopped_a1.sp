Weyra chopped first-stage gain, output held, choppers running
.include $ROOT/spice/weyra_core.spice

.param vdd=1.8 vicm=0.1 h=312.5n frame={128*h} tr=2n
.param dv=5u tstep={12*frame+2*h} vout=0.9

* supply, bias, sequencer phases in half periods h, each through 1 kOhm
* the operating point is taken in the reset state (chop1 and integrate high), where
* the load gates of gm1 and both chopper sides have a DC path
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
Vchop1 chop1_src 0 PULSE({vdd} 0 {32*h} {tr} {tr} {34*h-tr} {64*h})
Vchop2 chop2_src 0 PULSE(0 {vdd} {34*h} {tr} {tr} {30*h-tr} {64*h})
Vint int_src 0 PULSE({vdd} 0 {frame} {tr} {tr} {3*h-tr} {frame})
Vshuf shuf_src 0 PULSE(0 {vdd} {frame+h} {tr} {tr} {h-tr} {frame})
Vclear clear_src 0 PWL(0 {vdd} {2*frame} {vdd} {2*frame+tr} 0)
Vrr rr_src 0 {vdd}
Rchop1 chop1_src chop1 1k
Rchop2 chop2_src chop2 1k
Rint int_src integrate 1k
Rshuf shuf_src shuffle 1k
Rclear clear_src clear 1k
Rrr rr_src rr_en 1k

* the input steps by dv at a chop1 edge, so every frame after it holds whole phases
Vref ref 0 {vicm}
Vstep sig ref PWL(0 0 {tstep} 0 {tstep+tr} {dv})
Rsource sig inp 1k
Rnetwork ref inn 5k

* output held, so Cm1 ends on a fixed node as the closed loop keeps it
Vout out 0 {vout}

Xdut vdd 0 inp inn out ibias chop1 chop2 integrate shuffle clear rr_en weyra_core

.options reltol=1e-4
.save v(inp) v(inn) v(xdut.n1_p) v(xdut.n1_n)

.control
op
show m > op_devices.txt
tran 10n 3m 0 100n
rusage time accept rejected
let vpin = v(inp)-v(inn)
let n1d = v(xdut.n1_p)-v(xdut.n1_n)
set wr_singlescale
set wr_vecnames
wrdata chopped_a1.dat n1d vpin
.endc
.end
