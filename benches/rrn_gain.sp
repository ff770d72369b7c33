Weyra rrn correction gain per frame, 95 nA differential step into nodes a
.include $ROOT/build/netlist/weyra_bias.spice

.param vdd=1.8 h=312.5n frame={128*h} tr=2n
.param ioff=95n tstep={5*frame} ra=1g ca=0.1p gcm=10u cn1=20p

* supply and bias
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
Xbias vdd 0 ibias vbp vbn vcp vcn vcm vsh weyra_bias
Xdut vdd 0 a_p a_n n1_p n1_n chop1 chop2 integrate shuffle clear rr_en vbp vcm vsh weyra_rrn

* sequencer phases in half periods h, each through 1 kOhm
* the operating point is taken in the reset state (chop1 and integrate high, clear
* high for two frames), so Cs sits on nodes a and n1; the first gap is in frame 1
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

* nodes a as gm1 drives them: output resistance, output capacitance, and a
* common-mode hold to vcm that leaves the difference alone
Ia_p 0 a_p PWL(0 0 {tstep} 0 {tstep+tr} {ioff/2})
Ia_n a_n 0 PWL(0 0 {tstep} 0 {tstep+tr} {ioff/2})
Ra_p a_p vcm {ra}
Ra_n a_n vcm {ra}
Ca_p a_p 0 {ca}
Ca_n a_n 0 {ca}
Bcm_p a_p 0 I={gcm*((v(a_p)+v(a_n))/2-v(vcm))}
Bcm_n a_n 0 I={gcm*((v(a_p)+v(a_n))/2-v(vcm))}

* n1 as the gm2 input loads it, with a slow DC path for the operating point
Cn1_p n1_p 0 {cn1}
Cn1_n n1_n 0 {cn1}
Rn1_p n1_p vcm 1g
Rn1_n n1_n vcm 1g

.control
save v(xdut.gc_p) v(xdut.gc_n)
tran 10n 304u 0 100n
let fr = 128*312.5e-9
let gcd = v(xdut.gc_p) - v(xdut.gc_n)

* gm_c gate difference in the middle of frames 5 to 7; the step comes at the
* start of frame 5, and the first shuffle that carries it is in frame 6
let s5 = 1e99
let s6 = 1e99
let s7 = 1e99
let t5 = 5.5*fr
let t6 = 6.5*fr
let t7 = 7.5*fr
meas tran s5 find gcd at=$&t5
meas tran s6 find gcd at=$&t6
meas tran s7 find gcd at=$&t7
if s5 < 1e90 and s6 < 1e90 and s7 < 1e90
  let step_mv = 1e3*(s6 - s5)
  let rrn_gain = 1 - (s7 - s6)/(s6 - s5)
  echo rrn_gain = $&rrn_gain
  echo gc_step_mv = $&step_mv
else
  echo gm_c gate difference not measured
end
.endc
.end
