Weyra model gm_c and its reach, Cs voltage swept over +-0.2 V in integrate
.include $ROOT/build/netlist/weyra_bias.spice

.param vdd=1.8

* supply, bias, sequencer outputs held as in integrate, chop1 phase
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
* the gain network resistors and the blocks stand in the order of benches/closed.sp and
* weyra_core, so the seed draws the same mismatch for every device as in the closed run
XRf spare_f 0 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg spare_g 0 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Xbias vdd 0 ibias vbp vbn vcp vcn vcm vsh weyra_bias
Vref ref 0 0.1
Rsource ref inp 1k
Rnetwork ref inn 5k
Xgm1 vdd 0 inp inn a_p a_n chop1 chop2 integrate vbp vcp vcn vcm weyra_gm1
Xrrn vdd 0 a_p a_n n1_p n1_n chop1 chop2 integrate shuffle clear rr_en vbp vcm vsh weyra_rrn
Vchop1 chop1_src 0 {vdd}
Rchop1 chop1_src chop1 1k
Rchop2 chop2 0 1k
Vint int_src 0 {vdd}
Rint int_src integrate 1k
Rshuffle shuffle 0 1k
Rclear clear 0 1k
Vrr rr_src 0 {vdd}
Rrr rr_src rr_en 1k

* nodes a on vcm through sources that take the correction current
Ea hold 0 vol={v(vcm)}
Va_p a_p hold 0
Va_n a_n hold 0
Rn1_p n1_p vcm 1g
Rn1_n n1_n vcm 1g

* gm2, the feedforward pair and the output stage as loads only
Vn1rest g2_p 0 0.5
Rn1rest g2_p g2_n 1k
Vxrest x 0 0.6
Rclear2 clear2 0 1k
Xgm2 vdd 0 g2_p g2_n f_p f_n x out chop1 chop2 clear2 vbp vbn vcn vcm weyra_gm2
Xgmff vdd 0 inp inn f_p f_n vbp weyra_gmff
Xout vdd 0 x out vbp weyra_out
Cload out 0 10p

* gm_c gates on vsh plus half the Cs voltage each, as the shuffle leaves them
Vcs cs 0 0
Bgc_p xrrn.gc_p 0 V=v(vsh)+v(cs)/2
Bgc_n xrrn.gc_n 0 V=v(vsh)-v(cs)/2

.control
dc vcs -0.2 0.2 0.01
let icorr = i(va_p)-i(va_n)
let last = length(icorr)-1
let mid = last/2
let gmc_slope = (icorr[mid+1]-icorr[mid-1])/(v(cs)[mid+1]-v(cs)[mid-1])
let gmc_high = icorr[last]-icorr[mid]
let gmc_low = icorr[mid]-icorr[0]
let gmc_zero = icorr[mid]
echo gmc_slope = $&gmc_slope
echo gmc_high = $&gmc_high
echo gmc_low = $&gmc_low
echo gmc_zero = $&gmc_zero
.endc
.end
