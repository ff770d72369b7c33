Weyra input noise, choppers held, gain of 100
.include $ROOT/spice/weyra_core.spice

.param vdd=1.8 vicm=0.1 state=1

.include held.spice

* input through the source resistance, gain network in res_high_po
Vref ref 0 {vicm}
Vsig sig ref dc 5m ac 1
Rsource sig inp 1k
XRf out inn 0 sky130_fd_pr__res_high_po_0p35 L=496.56 mult=1 m=1
XRg inn ref 0 sky130_fd_pr__res_high_po_0p35 L=4.054 mult=1 m=1
Cload out 0 10p

Xdut vdd 0 inp inn out ibias chop1 chop2 integrate shuffle clear rr_en weyra_core

* klu breaks .noise
.options sparse
.control
set wr_singlescale
set wr_vecnames

* chop1 held
noise v(out) vsig dec 20 1k 1meg
setplot noise1
let inoise = inoise_spectrum
wrdata noise_s1.dat inoise
noise v(out) vsig lin 1 50k 50k 1
setplot noise3
print all > noise_contrib_s1.txt

* chop2 held
alterparam state = 0
reset
noise v(out) vsig dec 20 1k 1meg
setplot noise4
let inoise = inoise_spectrum
wrdata noise_s2.dat inoise
noise v(out) vsig lin 1 50k 50k 1
setplot noise6
print all > noise_contrib_s2.txt
.endc
.end
