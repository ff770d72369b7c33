* supply, bias, sequencer outputs held with chop1 or chop2 high (state), ripple reduction off
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
Vchop1 chop1_src 0 {vdd*state}
Rchop1 chop1_src chop1 1k
Vchop2 chop2_src 0 {vdd*(1-state)}
Rchop2 chop2_src chop2 1k
Vint int_src 0 {vdd}
Rint int_src integrate 1k
Rshuffle shuffle 0 1k
Rclear clear 0 1k
Rrr rr_en 0 1k
