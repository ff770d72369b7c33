Weyra gm1 common-mode loop gain, Blackman impedance ratio at nodes a
.include $ROOT/build/netlist/weyra_bias.spice

.param vdd=1.8 vicm=0.1 cs=22p cn1=20p

* supply, bias, chop1 and integrate held high, chop2 low
Vdd vdd 0 {vdd}
Ibias ibias 0 1u
Vchop1 chop1_src 0 {vdd}
Rchop1 chop1_src chop1 1k
Rchop2 chop2 0 1k
Vint int_src 0 {vdd}
Rint int_src integrate 1k
Vin in 0 {vicm}
Rinp in inp 1k
Rinn in inn 1k

Xbias vdd 0 ibias vbp vbn vcp vcn vcm vsh weyra_bias
Xdut vdd 0 inp inn a_p a_n chop1 chop2 integrate vbp vcp vcn vcm weyra_gm1

* nodes a as the core loads them while integrate is high: Cs in series with n1
Cs_p a_p n1_p {cs}
Cs_n a_n n1_n {cs}
Cn1_p n1_p 0 {cn1}
Cn1_n n1_n 0 {cn1}
Rn1_p n1_p vcm 1g
Rn1_n n1_n vcm 1g

* common-mode test current into both nodes a
Itest_p 0 a_p dc 0 ac 1
Itest_n 0 a_n dc 0 ac 1

* the second run grounds the load gates for ac, which opens the loop there
Cbreak xdut.hold 0 1e-18

.control
ac dec 50 1 1g
let z_closed = (v(a_p)+v(a_n))/2
alter cbreak 1
ac dec 50 1 1g
let z_open = (v(a_p)+v(a_n))/2

* grounded gates cut the loop, so Blackman's relation gives T = z_open/z_closed - 1
let loop = z_open/ac1.z_closed - 1
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
let cm_dc_gain = loop_mag[0]
meas ac ugf when loop_mag=1 fall=1
meas ac ugf_deg find loop_deg at=ugf
if ugf > 0
  let cm_ugf_khz = ugf/1e3
  let cm_pm_deg = 180 + ugf_deg
  echo cm_pm_deg = $&cm_pm_deg
  echo cm_ugf_khz = $&cm_ugf_khz
  echo cm_dc_gain = $&cm_dc_gain
else
  echo cm loop gain never crosses one
end
.endc
.end
