.subckt weyra_core vdd vss inp inn out ibias chop1 chop2 integrate shuffle clear rr_en
Xbias vdd vss ibias vbp vbn vcp vcn vcm vsh weyra_bias
Xgm1 vdd vss inp inn a_p a_n chop1 chop2 integrate vbp vcp vcn vcm weyra_gm1
Xrrn vdd vss a_p a_n n1_p n1_n chop1 chop2 integrate shuffle clear rr_en vbp vcm vsh weyra_rrn
Xgm2 vdd vss n1_p n1_n f_p f_n x out chop1 chop2 clear vbp vbn vcn vcm weyra_gm2
Xgmff vdd vss inp inn f_p f_n vbp weyra_gmff
Xout vdd vss x out vbp weyra_out
.ends
