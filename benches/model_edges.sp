Weyra model charges at the switch edges, nodes a and n1 held on vcm
.include $ROOT/build/netlist/weyra_bias.spice

.param vdd=1.8 vicm=0.1 h=312.5n frame={128*h} tr=2n

* supply, bias, sequencer phases in half periods h, each through 1 kOhm
* the operating point is taken in the reset state, and clear is high for two frames
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
* the gain network resistors and the blocks stand in the order of benches/closed.sp and
* weyra_core, so the seed draws the same mismatch for every device as in the closed run
XRf spare_f 0 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg spare_g 0 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Xbias vdd 0 ibias vbp vbn vcp vcn vcm vsh weyra_bias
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

* inputs on vicm through the closed loop's source and network resistances
Vref ref 0 {vicm}
Rsource ref inp 1k
Rnetwork ref inn 5k

Xgm1 vdd 0 inp inn a_p a_n chop1 chop2 integrate vbp vcp vcn vcm weyra_gm1
Xrrn vdd 0 a_p a_n n1_p n1_n chop1 chop2 integrate shuffle clear rr_en vbp vcm vsh weyra_rrn

* nodes a and n1 on vcm through sources that take the charge of each edge
Ecm hold 0 vol={v(vcm)}
Va_p a_p hold 0
Va_n a_n hold 0
Vn1_p n1_p hold 0
Vn1_n n1_n hold 0

* gm2, the feedforward pair and the output stage as loads only
Vn1rest g2_p 0 0.5
Rn1rest g2_p g2_n 1k
Vxrest x 0 0.6
Rclear2 clear2 0 1k
Xgm2 vdd 0 g2_p g2_n f_p f_n x out chop1 chop2 clear2 vbp vbn vcn vcm weyra_gm2
Xgmff vdd 0 inp inn f_p f_n vbp weyra_gmff
Xout vdd 0 x out vbp weyra_out
Cload out 0 10p

.options reltol=1e-4 klu
.control
save i(va_p) i(va_n) i(vn1_p) i(vn1_n) v(xrrn.gc_p) v(xrrn.gc_n)
tran 2n 203u 0 20n
let ia = i(va_p)-i(va_n)
let in1 = i(vn1_p)-i(vn1_n)
let gcd = v(xrrn.gc_p)-v(xrrn.gc_n)
set wr_singlescale
set wr_vecnames
wrdata model_edges.dat ia in1 gcd
.endc
.end
