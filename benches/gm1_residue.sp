Weyra gm1 gate residue with the input chopper running
.include $ROOT/build/netlist/weyra_bias.spice

.param vdd=1.8 vicm=0.1 h=312.5n frame={128*h} tr=2n cs=22p cn1=20p
.param rsp=1k rsn=5k

* supply, bias, sequencer phases in half periods h, starting from the reset state
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
Xbias vdd 0 ibias vbp vbn vcp vcn vcm vsh weyra_bias
Xdut vdd 0 inp inn a_p a_n chop1 chop2 integrate vbp vcp vcn vcm weyra_gm1
Vchop1 chop1_src 0 PULSE({vdd} 0 {32*h} {tr} {tr} {34*h-tr} {64*h})
Vchop2 chop2_src 0 PULSE(0 {vdd} {34*h} {tr} {tr} {30*h-tr} {64*h})
Vint int_src 0 PULSE({vdd} 0 {frame} {tr} {tr} {3*h-tr} {frame})
Rchop1 chop1_src chop1 1k
Rchop2 chop2_src chop2 1k
Rint int_src integrate 1k

* both inputs on vicm through their own source resistance
Vin in 0 {vicm}
Rsp in inp {rsp}
Rsn in inn {rsn}

* nodes a loaded by Cs in series with n1
Cs_p a_p n1_p {cs}
Cs_n a_n n1_n {cs}
Cn1_p n1_p 0 {cn1}
Cn1_n n1_n 0 {cn1}
Rn1_p n1_p vcm 1g
Rn1_n n1_n vcm 1g

.options reltol=1e-5 vntol=1e-9
.save v(inp) v(inn) v(xdut.g_p) v(xdut.g_n) v(xdut.pa_d)

.control
let fr = 128*312.5e-9
let ph = 32*312.5e-9
let first = 2*fr + 2*312.5e-9
let count = 8
let tstop = first + 2*count*ph + 1u

* every pairing of 1 kOhm and 5 kOhm, the amplifier's own first
foreach rp 1k 5k
 foreach rn 5k 1k
  alterparam rsp = $rp
  alterparam rsn = $rn
  reset
  tran 10n $&tstop 0 50n
  let vg = v(xdut.g_p)-v(xdut.g_n)
  let vpin = v(inp)-v(inn)

  * phase a starts at the rise of chop1, phase b at the rise of chop2
  let sum_a = 0
  let sum_b = 0
  let pin_a = 0
  let pin_b = 0
  let k = 0
  while k < count
    let ta = first + 2*k*ph
    let tb = ta + ph
    let tc = tb + ph
    meas tran gate_area_a integ vg from=$&ta to=$&tb
    meas tran gate_area_b integ vg from=$&tb to=$&tc
    meas tran pin_area_a integ vpin from=$&ta to=$&tb
    meas tran pin_area_b integ vpin from=$&tb to=$&tc
    let sum_a = sum_a + gate_area_a/ph
    let sum_b = sum_b + gate_area_b/ph
    let pin_a = pin_a + pin_area_a/ph
    let pin_b = pin_b + pin_area_b/ph
    let k = k + 1
  end
  let tmid = first + ph/2
  meas tran pa_d_in_a find v(xdut.pa_d) at=$&tmid
  let gate_a = 1e6*sum_a/count
  let gate_b = 1e6*sum_b/count
  let pins = 1e6*(pin_a + pin_b)/(2*count)

  * inp reaches g_p while pa_d is high, and half the demodulated difference is the input offset
  if pa_d_in_a > 0.9
    let offset = (gate_a - gate_b)/2
  else
    let offset = (gate_b - gate_a)/2
  end
  let ts = first
  let te = first + 2*count*ph
  meas tran gate_max max vg from=$&ts to=$&te
  meas tran gate_min min vg from=$&ts to=$&te
  let peak = 1e6*max(gate_max, -gate_min)
  echo gate_a_uv_$rp$rn = $&gate_a
  echo gate_b_uv_$rp$rn = $&gate_b
  echo pin_mean_uv_$rp$rn = $&pins
  echo offset_uv_$rp$rn = $&offset
  echo gate_peak_uv_$rp$rn = $&peak
 end
end
.endc
.end
