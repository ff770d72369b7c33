.include weyra_core.spice
.include weyra_seq.spice

.subckt weyra vdd vss inp inn out ibias clk rst_n rr_en
Xcore vdd vss inp inn out ibias chop1 chop2 integrate shuffle clear rr_en weyra_core
Xseq vdd vss clk rst_n rr_en chop1 chop2 integrate shuffle clear weyra_seq_cosim
.ends
