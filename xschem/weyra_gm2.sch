v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cm1, 20 pF sets the unity-gain frequency with gm1} -190 -70 0 0 0.25 0.25 {layer=8}
T {matches Cm1 on the other side} -1440 -110 0 0 0.25 0.25 {layer=8}
T {2 uA, gm2 high against the fold noise} 850 -395 0 0 0.25 0.25 {layer=8}
T {lvt for tail room at vcm, 400 um2 for V1} 620 -150 0 0 0.25 0.25 {layer=8}
T {fold sinks 1.5 uA, long for flicker, 1 um fingers as in vbn} 1260 30 0 0 0.25 0.25 {layer=8}
T {fold cascodes} 1260 -150 0 0 0.25 0.25 {layer=8}
T {long mirror, low gm for V1 and little channel-length modulation} 290 -420 0 1 0.25 0.25 {layer=8}
T {refresh drives} -4220 -240 0 0 0.25 0.25 {layer=8}
T {refresh, charge on chop1} -2240 -170 0 0 0.25 0.25 {layer=8}
T {share on chop2} -1605 -220 0 0 0.25 0.25 {layer=8}
T {50 fF, 2.5 nS leak per side} -2040 -110 0 0 0.25 0.25 {layer=8}
T {reset clamp} -1790 -355 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 1815 -50 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 2015 -50 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 2215 -50 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 2415 -50 0 0 0.25 0.25 {layer=8}
T {estimated wire load} 2615 -50 0 0 0.25 0.25 {layer=8}
T {weyra_gm2} -4500 -700 0 0 0.6 0.6 {}
C {devices/iopin.sym} -4500 -560 0 1 {name=p1 lab=vdd sim_pinnumber=1}
C {devices/iopin.sym} -4500 200 0 1 {name=p2 lab=vss sim_pinnumber=2}
C {devices/opin.sym} -1390 -380 0 0 {name=p3 lab=n1_p sim_pinnumber=3}
C {devices/opin.sym} -140 -380 0 0 {name=p4 lab=n1_n sim_pinnumber=4}
C {devices/iopin.sym} 1050 -20 1 0 {name=p5 lab=f_p sim_pinnumber=5}
C {devices/iopin.sym} 450 -20 1 0 {name=p6 lab=f_n sim_pinnumber=6}
C {devices/opin.sym} 1400 -300 0 0 {name=p7 lab=x sim_pinnumber=7}
C {devices/iopin.sym} -140 -90 0 0 {name=p8 lab=out sim_pinnumber=8}
C {devices/ipin.sym} -4400 -150 0 0 {name=p9 lab=chop1 sim_pinnumber=9}
C {devices/ipin.sym} -3800 -150 0 0 {name=p10 lab=chop2 sim_pinnumber=10}
C {devices/ipin.sym} -3200 -150 0 0 {name=p11 lab=clear sim_pinnumber=11}
C {devices/ipin.sym} 640 -380 0 0 {name=p12 lab=vbp sim_pinnumber=12}
C {devices/ipin.sym} 750 80 3 0 {name=p13 lab=vbn sim_pinnumber=13}
C {devices/ipin.sym} 1120 -140 0 0 {name=p14 lab=vcn sim_pinnumber=14}
C {devices/opin.sym} -2410 -480 0 1 {name=p15 lab=vcm sim_pinnumber=15}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -160 0 0 {name=C1
model=cap_mim_m3_1
W=100
L=100
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1450 -160 0 0 {name=C2
model=cap_mim_m3_1
W=100
L=100
MF=1
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 730 -380 0 0 {name=M1
W=16
L=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 -220 0 1 {name=M2
W=40
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -220 0 0 {name=M3
W=40
L=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 40 0 0 {name=M4
W=3
L=16
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 1 {name=M5
W=3
L=16
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -140 0 0 {name=M6
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 -140 0 1 {name=M7
W=4
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -460 0 1 {name=M8
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -460 0 0 {name=M9
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -4280 -300 0 0 {name=M10
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -4280 0 0 0 {name=M11
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -4040 -300 0 0 {name=M12
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -4040 0 0 0 {name=M13
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -3680 -300 0 0 {name=M14
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3680 0 0 0 {name=M15
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -3440 -300 0 0 {name=M16
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3440 0 0 0 {name=M17
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -3080 -300 0 0 {name=M18
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -3080 0 0 0 {name=M19
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -2840 -300 0 0 {name=M20
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2840 0 0 0 {name=M21
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -2250 -280 1 0 {name=M22
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -280 1 0 {name=M23
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1650 -280 3 1 {name=M24
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 -280 3 1 {name=M25
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2050 -160 0 0 {name=C3
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 -160 0 0 {name=C4
model=cap_mim_m3_1
W=5
L=5
MF=1
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1850 -400 1 0 {name=M26
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -400 1 0 {name=M27
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0
sb=0
sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/capa.sym} 1800 -100 0 0 {name=Cwire_n1_p
value=20f
m=1}
C {devices/capa.sym} 2000 -100 0 0 {name=Cwire_n1_n
value=20f
m=1}
C {devices/capa.sym} 2200 -100 0 0 {name=Cwire_f_p
value=5f
m=1}
C {devices/capa.sym} 2400 -100 0 0 {name=Cwire_f_n
value=5f
m=1}
C {devices/capa.sym} 2600 -100 0 0 {name=Cwire_x
value=5f
m=1}
N -4500 -560 2700 -560 {lab=vdd}
N -4500 200 2700 200 {lab=vss}
N 300 -490 300 -560 {lab=vdd}
N 1200 -490 1200 -560 {lab=vdd}
N 300 70 300 200 {lab=vss}
N 1200 70 1200 200 {lab=vss}
N 300 -460 270 -460 {lab=vdd}
N 270 -460 270 -560 {lab=vdd}
N 1200 -460 1230 -460 {lab=vdd}
N 1230 -460 1230 -560 {lab=vdd}
N 300 -140 270 -140 {lab=vss}
N 270 -140 270 200 {lab=vss}
N 300 40 270 40 {lab=vss}
N 1200 -140 1230 -140 {lab=vss}
N 1230 -140 1230 200 {lab=vss}
N 1200 40 1230 40 {lab=vss}
N 340 -460 1160 -460 {lab=y}
N 360 -460 360 -400 {lab=y}
N 360 -400 300 -400 {lab=y}
N 750 -410 750 -560 {lab=vdd}
N 750 -380 780 -380 {lab=vdd}
N 780 -380 780 -430 {lab=vdd}
N 780 -430 750 -430 {lab=vdd}
N 640 -380 710 -380 {lab=vbp}
N 750 -350 750 -300 {lab=tail}
N 600 -300 900 -300 {lab=tail}
N 600 -250 600 -300 {lab=tail}
N 900 -250 900 -300 {lab=tail}
N 600 -220 630 -220 {lab=tail}
N 630 -220 630 -300 {lab=tail}
N 900 -220 870 -220 {lab=tail}
N 870 -220 870 -300 {lab=tail}
N 560 -220 520 -220 {lab=n1_n}
N 940 -220 980 -220 {lab=n1_p}
N 600 -190 600 -60 {lab=f_n}
N 600 -60 300 -60 {lab=f_n}
N 900 -190 900 -60 {lab=f_p}
N 900 -60 1200 -60 {lab=f_p}
N 300 -430 300 -170 {lab=y}
N 300 -110 300 10 {lab=f_n}
N 1200 -430 1200 -170 {lab=x}
N 1200 -110 1200 10 {lab=f_p}
N 340 -140 380 -140 {lab=vcn}
N 1160 -140 1120 -140 {lab=vcn}
N 340 40 1160 40 {lab=vbn}
N 750 40 750 80 {lab=vbn}
N 450 -60 450 -20 {lab=f_n}
N 1050 -60 1050 -20 {lab=f_p}
N 1200 -300 1400 -300 {lab=x}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l1 lab=y}
C {devices/lab_pin.sym} 750 -300 0 1 {name=l2 lab=tail}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l3 lab=n1_n}
C {devices/lab_pin.sym} 980 -220 0 1 {name=l4 lab=n1_p}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l5 lab=vcn}
N 1800 -200 1800 -130 {lab=n1_p}
N 1800 -70 1800 200 {lab=vss}
C {devices/lab_pin.sym} 1800 -200 0 0 {name=l6 lab=n1_p}
N 2000 -200 2000 -130 {lab=n1_n}
N 2000 -70 2000 200 {lab=vss}
C {devices/lab_pin.sym} 2000 -200 0 0 {name=l7 lab=n1_n}
N 2200 -200 2200 -130 {lab=f_p}
N 2200 -70 2200 200 {lab=vss}
C {devices/lab_pin.sym} 2200 -200 0 0 {name=l8 lab=f_p}
N 2400 -200 2400 -130 {lab=f_n}
N 2400 -70 2400 200 {lab=vss}
C {devices/lab_pin.sym} 2400 -200 0 0 {name=l9 lab=f_n}
N 2600 -200 2600 -130 {lab=x}
N 2600 -70 2600 200 {lab=vss}
C {devices/lab_pin.sym} 2600 -200 0 0 {name=l10 lab=x}
N -2350 -260 -2280 -260 {lab=vcm}
N -2350 -380 -1880 -380 {lab=vcm}
N -2350 -480 -2350 -260 {lab=vcm}
N -2220 -260 -1680 -260 {lab=r_p}
N -1620 -260 -1450 -260 {lab=n1_p}
N -1820 -380 -1450 -380 {lab=n1_p}
N -1450 -380 -1450 -260 {lab=n1_p}
N -1450 -380 -1390 -380 {lab=n1_p}
N -1450 -260 -1450 -190 {lab=n1_p}
N -2250 -260 -2250 200 {lab=vss}
N -1650 -260 -1650 200 {lab=vss}
N -1850 -380 -1850 200 {lab=vss}
N -2050 -260 -2050 -220 {lab=r_p}
N -2050 -220 -2050 -190 {lab=r_p}
N -2050 -130 -2050 200 {lab=vss}
N -2250 -300 -2250 -330 {lab=c1_on}
N -1650 -300 -1650 -330 {lab=c2_on}
N -1850 -420 -1850 -450 {lab=cl_on}
C {devices/lab_pin.sym} -2250 -330 0 0 {name=l11 lab=c1_on}
C {devices/lab_pin.sym} -1650 -330 0 0 {name=l12 lab=c2_on}
C {devices/lab_pin.sym} -1850 -450 0 0 {name=l13 lab=cl_on}
C {devices/lab_pin.sym} -2050 -220 0 0 {name=l14 lab=r_p}
N -1100 -260 -1030 -260 {lab=vcm}
N -1100 -380 -630 -380 {lab=vcm}
N -1100 -480 -1100 -260 {lab=vcm}
N -970 -260 -430 -260 {lab=r_n}
N -370 -260 -200 -260 {lab=n1_n}
N -570 -380 -200 -380 {lab=n1_n}
N -200 -380 -200 -260 {lab=n1_n}
N -200 -380 -140 -380 {lab=n1_n}
N -200 -260 -200 -190 {lab=n1_n}
N -1000 -260 -1000 200 {lab=vss}
N -400 -260 -400 200 {lab=vss}
N -600 -380 -600 200 {lab=vss}
N -800 -260 -800 -220 {lab=r_n}
N -800 -220 -800 -190 {lab=r_n}
N -800 -130 -800 200 {lab=vss}
N -1000 -300 -1000 -330 {lab=c1_on}
N -400 -300 -400 -330 {lab=c2_on}
N -600 -420 -600 -450 {lab=cl_on}
C {devices/lab_pin.sym} -1000 -330 0 0 {name=l15 lab=c1_on}
C {devices/lab_pin.sym} -400 -330 0 0 {name=l16 lab=c2_on}
C {devices/lab_pin.sym} -600 -450 0 0 {name=l17 lab=cl_on}
C {devices/lab_pin.sym} -800 -220 0 0 {name=l18 lab=r_n}
N -2350 -480 -1100 -480 {lab=vcm}
N -2410 -480 -2350 -480 {lab=vcm}
N -1450 -130 -1450 200 {lab=vss}
N -200 -130 -200 -90 {lab=out}
N -200 -90 -140 -90 {lab=out}
N -4260 -330 -4260 -560 {lab=vdd}
N -4260 -300 -4230 -300 {lab=vdd}
N -4230 -300 -4230 -560 {lab=vdd}
N -4260 30 -4260 200 {lab=vss}
N -4260 0 -4230 0 {lab=vss}
N -4230 0 -4230 200 {lab=vss}
N -4300 -300 -4320 -300 {lab=chop1}
N -4320 -300 -4320 0 {lab=chop1}
N -4320 0 -4300 0 {lab=chop1}
N -4020 -330 -4020 -560 {lab=vdd}
N -4020 -300 -3990 -300 {lab=vdd}
N -3990 -300 -3990 -560 {lab=vdd}
N -4020 30 -4020 200 {lab=vss}
N -4020 0 -3990 0 {lab=vss}
N -3990 0 -3990 200 {lab=vss}
N -4060 -300 -4080 -300 {lab=c1_n}
N -4080 -300 -4080 0 {lab=c1_n}
N -4080 0 -4060 0 {lab=c1_n}
N -4260 -270 -4260 -30 {lab=c1_n}
N -4020 -270 -4020 -30 {lab=c1_on}
N -4400 -150 -4320 -150 {lab=chop1}
N -4260 -150 -4170 -150 {lab=c1_n}
N -4170 -150 -4080 -150 {lab=c1_n}
N -4020 -150 -3940 -150 {lab=c1_on}
C {devices/lab_pin.sym} -4170 -150 0 0 {name=l19 lab=c1_n}
C {devices/lab_pin.sym} -3940 -150 0 1 {name=l20 lab=c1_on}
N -3660 -330 -3660 -560 {lab=vdd}
N -3660 -300 -3630 -300 {lab=vdd}
N -3630 -300 -3630 -560 {lab=vdd}
N -3660 30 -3660 200 {lab=vss}
N -3660 0 -3630 0 {lab=vss}
N -3630 0 -3630 200 {lab=vss}
N -3700 -300 -3720 -300 {lab=chop2}
N -3720 -300 -3720 0 {lab=chop2}
N -3720 0 -3700 0 {lab=chop2}
N -3420 -330 -3420 -560 {lab=vdd}
N -3420 -300 -3390 -300 {lab=vdd}
N -3390 -300 -3390 -560 {lab=vdd}
N -3420 30 -3420 200 {lab=vss}
N -3420 0 -3390 0 {lab=vss}
N -3390 0 -3390 200 {lab=vss}
N -3460 -300 -3480 -300 {lab=c2_n}
N -3480 -300 -3480 0 {lab=c2_n}
N -3480 0 -3460 0 {lab=c2_n}
N -3660 -270 -3660 -30 {lab=c2_n}
N -3420 -270 -3420 -30 {lab=c2_on}
N -3800 -150 -3720 -150 {lab=chop2}
N -3660 -150 -3570 -150 {lab=c2_n}
N -3570 -150 -3480 -150 {lab=c2_n}
N -3420 -150 -3340 -150 {lab=c2_on}
C {devices/lab_pin.sym} -3570 -150 0 0 {name=l21 lab=c2_n}
C {devices/lab_pin.sym} -3340 -150 0 1 {name=l22 lab=c2_on}
N -3060 -330 -3060 -560 {lab=vdd}
N -3060 -300 -3030 -300 {lab=vdd}
N -3030 -300 -3030 -560 {lab=vdd}
N -3060 30 -3060 200 {lab=vss}
N -3060 0 -3030 0 {lab=vss}
N -3030 0 -3030 200 {lab=vss}
N -3100 -300 -3120 -300 {lab=clear}
N -3120 -300 -3120 0 {lab=clear}
N -3120 0 -3100 0 {lab=clear}
N -2820 -330 -2820 -560 {lab=vdd}
N -2820 -300 -2790 -300 {lab=vdd}
N -2790 -300 -2790 -560 {lab=vdd}
N -2820 30 -2820 200 {lab=vss}
N -2820 0 -2790 0 {lab=vss}
N -2790 0 -2790 200 {lab=vss}
N -2860 -300 -2880 -300 {lab=cl_n}
N -2880 -300 -2880 0 {lab=cl_n}
N -2880 0 -2860 0 {lab=cl_n}
N -3060 -270 -3060 -30 {lab=cl_n}
N -2820 -270 -2820 -30 {lab=cl_on}
N -3200 -150 -3120 -150 {lab=clear}
N -3060 -150 -2970 -150 {lab=cl_n}
N -2970 -150 -2880 -150 {lab=cl_n}
N -2820 -150 -2740 -150 {lab=cl_on}
C {devices/lab_pin.sym} -2970 -150 0 0 {name=l23 lab=cl_n}
C {devices/lab_pin.sym} -2740 -150 0 1 {name=l24 lab=cl_on}
