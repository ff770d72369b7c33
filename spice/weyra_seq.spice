* weyra_seq co-simulated in icarus through d_cosim

.subckt weyra_seq_cosim vdd vss clk rst_n rr_en chop1 chop2 integrate shuffle clear

* input bridges
* icarus sets every input to 0 before its processes start, so a reset held low
* from time zero would never be seen as an edge. the series pulse lifts rst_n
* for the first nanosecond to give the rtl that falling edge.
vstart rst_start rst_n pwl(0 {vdd} 1n {vdd} 2n 0)
ain [%vd(clk vss) %vd(rst_start vss) %vd(rr_en vss)] [dclk drst_n drr_en] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n

* sequencer
aseq [dclk drst_n drr_en] [dchop1 dchop2 dintegrate dshuffle dclear] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/weyra_seq.vvp"]

* output bridges
aout [dchop1 dchop2 dintegrate dshuffle dclear]
+ [%vd(chop1 vss) %vd(chop2 vss) %vd(integrate vss) %vd(shuffle vss) %vd(clear vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends weyra_seq_cosim
