Weyra open loop and headroom, choppers held, loop closed at dc only
.include $ROOT/spice/weyra_core.spice

.param vdd=1.8 vicm=0.1 state=1

.include held.spice

* input and the gain network as load, inn held for ac
Vref ref 0 {vicm}
Vsig sig ref dc 5m ac 1
Rsource sig inp 1k
XRf out tap 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg tap ref 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Rdc tap inn 1meg
Cdc inn ref 1
Cload out 0 10p

Xdut vdd 0 inp inn out ibias chop1 chop2 integrate shuffle clear rr_en weyra_core

.control

* headroom of every tail, mirror and cascode
op
let gm1_tail_vsd = v(vdd)-v(xdut.xgm1.tail)
let gm1_pair_vsd = v(xdut.xgm1.tail)-max(v(xdut.xgm1.d_p),v(xdut.xgm1.d_n))
let gm1_cascode_vsd = min(v(xdut.xgm1.d_p)-v(xdut.a_p),v(xdut.xgm1.d_n)-v(xdut.a_n))
let gm1_load_cascode_vds = min(v(xdut.a_p)-v(xdut.xgm1.s_p),v(xdut.a_n)-v(xdut.xgm1.s_n))
let gm1_load_vds = min(v(xdut.xgm1.s_p),v(xdut.xgm1.s_n))
let gm1_cmfb_tail_vsd = v(vdd)-v(xdut.xgm1.ct)
let gmc_tail_vsd = v(vdd)-v(xdut.xrrn.ctail)
let gmc_pair_vsd = v(xdut.xrrn.ctail)-max(v(xdut.a_p),v(xdut.a_n))
let gm2_tail_vsd = v(vdd)-v(xdut.xgm2.tail)
let gm2_pair_vsd = v(xdut.xgm2.tail)-max(v(xdut.f_p),v(xdut.f_n))
let gm2_sink_vds = min(v(xdut.f_p),v(xdut.f_n))
let gm2_cascode_vds = min(v(xdut.x)-v(xdut.f_p),v(xdut.xgm2.y)-v(xdut.f_n))
let gm2_mirror_vsd = v(vdd)-v(xdut.x)
let gmff_tail_vsd = v(vdd)-v(xdut.xgmff.tail)
let gmff_pair_vsd = v(xdut.xgmff.tail)-max(v(xdut.f_p),v(xdut.f_n))
let out_source_vsd = v(vdd)-v(out)
let out_sink_vds = v(out)
let nodes_a_mv = 1000*(v(xdut.a_p)+v(xdut.a_n))/2
let vcm_mv = 1000*v(xdut.vcm)
print gm1_tail_vsd gm1_pair_vsd gm1_cascode_vsd gm1_load_cascode_vds gm1_load_vds gm1_cmfb_tail_vsd
print gmc_tail_vsd gmc_pair_vsd gm2_tail_vsd gm2_pair_vsd gm2_sink_vds gm2_cascode_vds gm2_mirror_vsd
print gmff_tail_vsd gmff_pair_vsd out_source_vsd out_sink_vds nodes_a_mv vcm_mv

* the same at both ends of the input common mode, for meas/openloop.tcl
let vicm_run = v(ref)
set vicm_run = "$&vicm_run"
foreach end 0 200
  alterparam vicm = $end/1000
  reset
  op
  let gm1_tail_vsd = v(vdd)-v(xdut.xgm1.tail)
  let gm1_pair_vsd = v(xdut.xgm1.tail)-max(v(xdut.xgm1.d_p),v(xdut.xgm1.d_n))
  let gm1_cascode_vsd = min(v(xdut.xgm1.d_p)-v(xdut.a_p),v(xdut.xgm1.d_n)-v(xdut.a_n))
  let gm1_load_cascode_vds = min(v(xdut.a_p)-v(xdut.xgm1.s_p),v(xdut.a_n)-v(xdut.xgm1.s_n))
  let gm1_load_vds = min(v(xdut.xgm1.s_p),v(xdut.xgm1.s_n))
  let gm1_cmfb_tail_vsd = v(vdd)-v(xdut.xgm1.ct)
  let gmc_tail_vsd = v(vdd)-v(xdut.xrrn.ctail)
  let gmc_pair_vsd = v(xdut.xrrn.ctail)-max(v(xdut.a_p),v(xdut.a_n))
  let gm2_tail_vsd = v(vdd)-v(xdut.xgm2.tail)
  let gm2_pair_vsd = v(xdut.xgm2.tail)-max(v(xdut.f_p),v(xdut.f_n))
  let gm2_sink_vds = min(v(xdut.f_p),v(xdut.f_n))
  let gm2_cascode_vds = min(v(xdut.x)-v(xdut.f_p),v(xdut.xgm2.y)-v(xdut.f_n))
  let gm2_mirror_vsd = v(vdd)-v(xdut.x)
  let gmff_tail_vsd = v(vdd)-v(xdut.xgmff.tail)
  let gmff_pair_vsd = v(xdut.xgmff.tail)-max(v(xdut.f_p),v(xdut.f_n))
  let out_source_vsd = v(vdd)-v(out)
  let out_sink_vds = v(out)
  let nodes_a_mv = 1000*(v(xdut.a_p)+v(xdut.a_n))/2
  let vcm_mv = 1000*v(xdut.vcm)
  print gm1_tail_vsd gm1_pair_vsd gm1_cascode_vsd gm1_load_cascode_vds gm1_load_vds gm1_cmfb_tail_vsd gmc_tail_vsd gmc_pair_vsd gm2_tail_vsd gm2_pair_vsd gm2_sink_vds gm2_cascode_vds gm2_mirror_vsd gmff_tail_vsd gmff_pair_vsd out_source_vsd out_sink_vds nodes_a_mv vcm_mv > headroom_vicm{$end}.txt
end
alterparam vicm = $vicm_run

set wr_singlescale
set wr_vecnames
foreach state 1 0
  alterparam state = $state
  reset
  ac dec 20 0.01 100meg
  * the dc loop feeds part of out back to inn below about 0.1 Hz, so gain is
  * taken against the difference at the pins
  let gain_db = vdb(out)-vdb(inp, inn)
  let phase_deg = 180/pi*(cph(v(out))-cph(v(inp)-v(inn)))
  let a1_db = vdb(xdut.n1_p, xdut.n1_n)-vdb(inp, inn)
  if $state = 1
    wrdata openloop_s1.dat gain_db phase_deg a1_db
  else
    wrdata openloop_s2.dat gain_db phase_deg a1_db
  end
end
.endc
.end
