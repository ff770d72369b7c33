Weyra model parameters at the operating point, choppers held
.include $ROOT/build/netlist/weyra_bias.spice

.param vdd=1.8 vicm=0.1 state=1 xrest=0.6

* supply, bias, sequencer lines held with chop1 or chop2 high (state)
* the rrn clear line is high so the gm_c gates sit on vsh, while gm2 keeps its own low
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
* the gain network resistors and the blocks stand in the order of benches/closed.sp and
* weyra_core, so the seed draws the same mismatch for every device as in the closed run
XRf spare_f 0 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg spare_g 0 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Xbias vdd 0 ibias vbp vbn vcp vcn vcm vsh weyra_bias
Vchop1 chop1_src 0 {vdd*state}
Rchop1 chop1_src chop1 1k
Vchop2 chop2_src 0 {vdd*(1-state)}
Rchop2 chop2_src chop2 1k
Vint int_src 0 {vdd}
Rint int_src integrate 1k
Rshuffle shuffle 0 1k
Vclear clear_src 0 {vdd}
Rclear clear_src clear 1k
Rclear2 clear2 0 1k
Vrr rr_src 0 {vdd}
Rrr rr_src rr_en 1k

* gm1 and rrn, nodes a held on vcm by sources that take their current
Vref ref 0 {vicm}
Vinp inp ref 0
Rinn ref inn 5k
Xgm1 vdd 0 inp inn a_p a_n chop1 chop2 integrate vbp vcp vcn vcm weyra_gm1
Xrrn vdd 0 a_p a_n n1_p n1_n chop1 chop2 integrate shuffle clear rr_en vbp vcm vsh weyra_rrn
* a_n mirrors a_p about vcm, so a difference leaves the common-mode loop of gm1 alone
* and its unit mismatch out of R_a
Ea acm 0 vol={v(vcm)}
Va_p a_p acm 0
Ea_n a_n acm vol={-v(a_p, acm)}
Rn1_p n1_p vcm 1g
Rn1_n n1_n vcm 1g

* gm2 with the feedforward pair and the output stage, n1 and x held
En1 n1cm 0 vol={v(vcm)}
Vn1_p g2_p n1cm 0
Vn1_n g2_n n1cm 0
Xgm2 vdd 0 g2_p g2_n f_p f_n x out chop1 chop2 clear2 vbp vbn vcn vcm weyra_gm2
Xgmff vdd 0 inp inn f_p f_n vbp weyra_gmff
Xout vdd 0 x out vbp weyra_out
Vx x xrest 0
Vxrest xrest 0 {xrest}
Cload out 0 10p
Rload out ref 500k

.options reltol=1e-5 abstol=1e-15
.control
op
let vcm_v = v(vcm)
let vsh_v = v(vsh)
echo vcm_v = $&vcm_v
echo vsh_v = $&vsh_v

* currents the blocks push into nodes a and x
foreach state 1 0
  alterparam state = $state
  reset
  dc vinp -1m 1m 1m
  let ia = i(va_p)-i(ea_n)
  let gm1_slope = (ia[2]-ia[0])/2m
  let gm1_zero = ia[1]
  let ix = i(vx)
  let gmff_slope = (ix[2]-ix[0])/2m
  echo gm1_slope_s{$state} = $&gm1_slope
  echo gm1_zero_s{$state} = $&gm1_zero
  echo gmff_slope_s{$state} = $&gmff_slope
  dc va_p -10m 10m 10m
  let ia = i(va_p)-i(ea_n)
  let ga = (ia[2]-ia[0])/40m
  echo ga_s{$state} = $&ga
  dc vn1_p -1m 1m 1m
  let ix = i(vx)
  let gm2_slope = (ix[2]-ix[0])/2m
  echo gm2_slope_s{$state} = $&gm2_slope
  dc vx -10m 10m 10m
  let ix = i(vx)
  let gx = (ix[2]-ix[0])/20m
  echo gx_s{$state} = $&gx
end
.endc
.end
