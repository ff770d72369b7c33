Weyra gm_c reach, Cs voltage swept over +-0.2 V in normal integrate
.include $ROOT/build/netlist/weyra_bias.spice

.param vdd=1.8 aoffset=0

* supply, bias, sequencer outputs held as in integrate, chop1 phase
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
Xbias vdd 0 ibias vbp vbn vcp vcn vcm vsh weyra_bias
Xdut vdd 0 a_p a_n n1_p n1_n chop1 chop2 integrate shuffle clear rr_en vbp vcm vsh weyra_rrn
Vchop1 chop1_src 0 {vdd}
Rchop1 chop1_src chop1 1k
Rchop2 chop2 0 1k
Vint int_src 0 {vdd}
Rint int_src integrate 1k
Rshuffle shuffle 0 1k
Rclear clear 0 1k
Vrr rr_src 0 {vdd}
Rrr rr_src rr_en 1k

* nodes a held near vcm by buffers that take the correction current
Ea_p a_p 0 vol={v(vcm)+aoffset}
Ea_n a_n 0 vol={v(vcm)+aoffset}
Rn1_p n1_p vcm 1g
Rn1_n n1_n vcm 1g

* gm_c gates on vsh plus half the Cs voltage each, as the shuffle leaves them
Vcs cs 0 0
Bgc_p xdut.gc_p 0 V=v(vsh)+v(cs)/2
Bgc_n xdut.gc_n 0 V=v(vsh)-v(cs)/2

.control
* nodes a on vcm, then 30 mV above it, the edge of their window
foreach offset 0 0.03
  alterparam aoffset = $offset
  reset
  save all @m.xdut.xm57.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xm57.msky130_fd_pr__pfet_01v8[id]
  save @m.xdut.xm58.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xm59.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  dc vcs -0.2 0.2 0.01
end

* dc1 on vcm: reach, slope at zero, tail
setplot dc1
let icorr = i(ea_n)-i(ea_p)
let last = length(icorr)-1
let mid = last/2
let gmc_reach_pos_na = 1e9*icorr[last]
let gmc_reach_neg_na = -1e9*icorr[0]
let gmc_reach_na = min(gmc_reach_pos_na, gmc_reach_neg_na)
let gmc_gm_us = 1e6*(icorr[mid+1]-icorr[mid-1])/(v(cs)[mid+1]-v(cs)[mid-1])
let tail_id = @m.xdut.xm57.msky130_fd_pr__pfet_01v8[id]
let gmc_tail_na = 1e9*tail_id[mid]
let tail_vsd = v(vdd)-v(xdut.ctail)
let gmc_tail_vsd = vecmin(tail_vsd)
let tail_margin = tail_vsd-@m.xdut.xm57.msky130_fd_pr__pfet_01v8[vdsat]
let gmc_tail_margin_v = vecmin(tail_margin)
let vsh_mv = 1000*v(vsh)[mid]
let vcm_mv = 1000*v(vcm)[mid]
print gmc_reach_pos_na gmc_reach_neg_na gmc_reach_na gmc_gm_us gmc_tail_na
print gmc_tail_vsd gmc_tail_margin_v vsh_mv vcm_mv

* drains over both passes, each device against its own vdsat
let pair_margin_low = vecmin(min(v(xdut.ctail)-v(a_p)-@m.xdut.xm58.msky130_fd_pr__pfet_01v8_lvt[vdsat], v(xdut.ctail)-v(a_n)-@m.xdut.xm59.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
setplot dc2
let pair_margin_high = vecmin(min(v(xdut.ctail)-v(a_p)-@m.xdut.xm58.msky130_fd_pr__pfet_01v8_lvt[vdsat], v(xdut.ctail)-v(a_n)-@m.xdut.xm59.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let icorr = i(ea_n)-i(ea_p)
let gmc_reach_high_na = 1e9*min(icorr[length(icorr)-1], -icorr[0])
let gmc_pair_margin_v = min(pair_margin_high, dc1.pair_margin_low)
print gmc_pair_margin_v gmc_reach_high_na

* the whole sweep on vcm, for the record
setplot dc1
let pair_p_vsd = v(xdut.ctail)-v(a_p)
let pair_margin_p = pair_p_vsd-@m.xdut.xm58.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_margin_n = v(xdut.ctail)-v(a_n)-@m.xdut.xm59.msky130_fd_pr__pfet_01v8_lvt[vdsat]
set wr_singlescale
set wr_vecnames
wrdata gmc_reach.dat icorr tail_vsd tail_margin pair_margin_p pair_margin_n
.endc
.end
